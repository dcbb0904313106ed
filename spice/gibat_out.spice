* gibat_out: the LC load of the steering outputs (output stage of the single gain stage)
*
* op, on  tank nodes, DC at vdd through the inductor halves
* vdd     centre tap of the inductor (AC ground)
* vss     return of the tuning capacitors
*
* The inductor is a lumped model (the drawn core excludes it): 4 nH a side, series
* loss for Q = 8 at 2.4 GHz, R = 2 pi f L / Q = 60.3 / 8 = 7.54 ohm. Its parallel
* equivalent at 2.4 GHz is R_s (1 + Q^2) = 490 ohm a side; the de-Q resistor brings the
* tank to R_tank of about 240 ohm a side (loaded Q about 4), which flattens the band
* (2.2 and 2.6 GHz about 1.6 dB down) and holds corner detuning under 0.5 dB.
* Tuning: about 1.1 pF a side in all with the steering drains, the follower gate and
* the wires; the MIM makes up the rest. Each side has its own capacitor to vss, so that
* common mode sees the same tank as the differential signal.
.subckt gibat_out op on vdd vss
* lumped centre-tapped inductor model, 4 nH a side, written as two uncoupled halves
Lp  op  lpm 4n
Rlp lpm vdd 7.54
Ln  on  lnm 4n
Rln lnm vdd 7.54
* tuning MIM, one per side, 22 x 22 um: set on the whole channel (bench ac, code 15)
* so that the gain peaks at 2.4 GHz with the steering drains, the follower's gate
* and well, and the wire on each tank node (2.2 and 2.6 GHz then 1.6 and 1.7 dB down)
XCtp op vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCtn on vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* de-Q resistor to the AC ground at vdd (no DC current: op sits at vdd); res_high_po,
* the same poly type as the bias core's resistor, so that gm x R_tank partly tracks
* W = 2.85 (a standard width): 470 ohm = the contact head (~115 ohm) + 2.86 um of body
XRqp op vdd vss sky130_fd_pr__res_high_po W=2.85 L=2.86
XRqn on vdd vss sky130_fd_pr__res_high_po W=2.85 L=2.86
.ends gibat_out

* gibat_out: LC load of the steering outputs
.subckt gibat_out op on vdd vss

* inductor: lumped, outside the drawn core
* 4 nH a side, Q = 8 at 2.4 GHz: 2 pi f L / Q = 7.54 ohm; written as two
* uncoupled halves
Lp  op  lpm 4n
Rlp lpm vdd 7.54
Ln  on  lnm 4n
Rln lnm vdd 7.54

* tuning MIMs: differential, anti-parallel for equal plates a side
* set on the channel with the extracted core: peak 2.44 GHz at tt, 2.30 at ss_hot;
* centred between the slow corners and the low-capacitance crossings
* no common-mode tank: vdd reaches the output at +0.3 dB, not +10.9
XCtp op on sky130_fd_pr__cap_mim_m3_1 W=10.4 L=10.4   ; 0.23 pF each
XCtn on op sky130_fd_pr__cap_mim_m3_1 W=10.4 L=10.4

* de-Q: 470 ohm, R_tank ~240 ohm a side, loaded Q ~4
* the inductor's parallel loss is 490 ohm
* res_high_po, as the bias core's resistor, so gm x R_tank partly tracks;
* W = 2.85: contact head ~115 ohm + 2.86 um of body. No DC: op sits at vdd
XRqp op vdd vss sky130_fd_pr__res_high_po W=2.85 L=2.86
XRqn on vdd vss sky130_fd_pr__res_high_po W=2.85 L=2.86

.ends gibat_out

* gibat_att: one-bit differential bridged-T attenuator, 10.8 dB below bypass
.subckt gibat_att inp inn ap an rng vatt vdd vss

* bridges: 50(K-1) = 131 ohm, K = 3.62 (11.2 dB; the step from bypass, which
* loses 0.5 dB, is 10.8 dB: (0,5) then falls past the 20 dB line, and the
* 2.5 dB step k = 4 to 3 lies beyond it in both ranges)
XRBP inp ap sky130_fd_pr__res_generic_po W=2 L=5.29
XRBN inn an sky130_fd_pr__res_generic_po W=2 L=5.29

* lead MIMs: low range follows bypass phase
* ~75 fF: with the off bypass nfet's overlap, about C_ap / (K - 1); less than that
* because XCQ also leads through the shunt switch; set in simulation on the
* extracted core
XCBP inp ap sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0
XCBN inn an sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0

* arms: 50 ohm each
XRA1P inp midp sky130_fd_pr__res_generic_po W=2 L=2.02
XRA2P midp ap sky130_fd_pr__res_generic_po W=2 L=2.02
XRA1N inn midn sky130_fd_pr__res_generic_po W=2 L=2.02
XRA2N midn an sky130_fd_pr__res_generic_po W=2 L=2.02

* shunt arms: 14 ohm + Ron_sh/2 = 19 ohm
* the two halves meet in the shunt nfet's channel (differential virtual ground);
* no DC path
XRSP midp vgp sky130_fd_pr__res_generic_po W=4 L=1.15
XRSN midn vgn sky130_fd_pr__res_generic_po W=4 L=1.15

* input-capacitance match
* ~0.47 pF from each pin to its shunt node: in the low range it loads the pin as
* the capacitance on ap does in bypass, so the source sees the same input phase
* in both ranges; in bypass vgp sits at the pin's potential (through the arm and
* the shorted bridge) and the capacitor carries almost nothing
XCQP inp vgp sky130_fd_pr__cap_mim_m3_1 W=15.2 L=15.2
XCQN inn vgn sky130_fd_pr__cap_mim_m3_1 W=15.2 L=15.2

* shunt switch: Ron ~10 ohm at 1.45 V, a quarter of each leg
XRGSH gsh gshx vss sky130_fd_pr__res_high_po W=1 L=30
XMSH vgp gshx vgn vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* bypass switches: Ron ~3.3 ohm, 0.53 dB at tt, 0.79 at ss_hot
* 10 kohm gate feeds: each gate floats at RF and follows its channel (match and
* Vgs under signal); drain, the smaller junction, on ap
XRGBP gbp gbpx vss sky130_fd_pr__res_high_po W=1 L=30
XMBP ap gbpx inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
XRGBN gbp gbnx vss sky130_fd_pr__res_high_po W=1 L=30
XMBN an gbnx inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28

* charge balance on vatt: takes back the range switches' channel charge
* (600 um bypass less 100 um shunt), which the gm gates follow through the MIMs
XRGD gsh gdx vss sky130_fd_pr__res_high_po W=1 L=30   ; 10 kohm, as the bypass gates: 5 kohm left the rise 35 ns, 20 kohm the fall 30 ns (tt)
XMD vatt gdx vatt vss sky130_fd_pr__nfet_01v8 L=0.15 W=500 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08   ; source and drain on vatt, shunt's phase

* termination: 2 x 50 ohm to vatt, which sets every node's DC
XRTP ap vatt sky130_fd_pr__res_generic_po W=2 L=2.02
XRTN an vatt sky130_fd_pr__res_generic_po W=2 L=2.02

* drives: rng -> x1 -> gbp (= rng) -> gsh (= not rng)
* for a few ns of a change both switches conduct (the shunt gate is lighter):
* that only deepens the attenuation
XMI1N x1 rng vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1P x1 rng vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/8 um: the gate feeds, not these, set the switching time
XMI2N gbp x1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMI2P gbp x1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMI3N gsh gbp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMI3P gsh gbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.ends gibat_att

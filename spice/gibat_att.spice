* gibat_att: one-bit differential bridged-T attenuator with bypass, 2.4 GHz
*
* Half-circuit: 50 ohm bridged-T. The design ratio from the pins is 10.5 dB
* (K = 3.35: bridge 50(K-1) = 117 ohm, shunt 50/(K-1) = 21.3 ohm), so that the
* step relative to the bypass state, which loses about 0.5 dB in the bypass
* switch, is 10 dB. The shunt arms of the two halves meet through one nfet: the
* differential virtual ground is the middle of its channel, so each half sees
* Ron_sh/2 in series with its shunt resistor, and no shunt arm has a DC path.
* The output is terminated by 2 x 50 ohm to vatt, which sets the DC of every
* signal node (the source is AC-coupled outside).
*
* rng = 1: high range. The bypass nfets short the bridges; the shunt nfet is off.
* rng = 0: low range. Bypass nfets off; shunt nfet on; 10 dB below bypass.
*
* Lead compensation: seen from the pins, ap is driven through Ron (about 3.3 ohm)
* in bypass but through about 23 ohm in the low range, which lags with the
* capacitance on ap. A MIM across each bridge resistor makes the low-range
* divider capacitively compensated, C_lead ~ C_ap / (K - 1), so its phase
* tracks the bypass state's. The off bypass nfet's overlap capacitance (through
* its floating gate) adds to it; the MIM value was set in simulation with a
* 0.22 pF load on ap.
*
* Switch gates are fed through 10 kohm poly: at 2.4 GHz each gate floats and
* follows its channel, so the on bypass nfet's channel capacitance does not
* load inp/ap (input match) and Vgs of on and off devices holds under signal
* (compression). Simulated at tt, a range change brings each gate within 10 %
* of its rail in under 10 ns.

.subckt gibat_att inp inn ap an rng vatt vdd vss

* bridge resistors: 117 ohm, 48.2 ohm/sq, W - 0.056 um effective
XRBP inp ap sky130_fd_pr__res_generic_po W=2 L=4.72
XRBN inn an sky130_fd_pr__res_generic_po W=2 L=4.72

* lead MIMs across the bridges, about 0.1 pF: 0.22 pF on ap / (K - 1), less
* the off bypass nfet's overlap capacitance; set for equal phase in both ranges
XCBP inp ap sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2
XCBN inn an sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2

* arms: 50 ohm each, inp -> mid -> ap
XRA1P inp midp sky130_fd_pr__res_generic_po W=2 L=2.02
XRA2P midp ap sky130_fd_pr__res_generic_po W=2 L=2.02
XRA1N inn midn sky130_fd_pr__res_generic_po W=2 L=2.02
XRA2N midn an sky130_fd_pr__res_generic_po W=2 L=2.02

* shunt arms: 16 ohm each + Ron_sh/2 (5 ohm) = 21 ohm to the virtual ground
XRSP midp vgp sky130_fd_pr__res_generic_po W=4 L=1.31
XRSN midn vgn sky130_fd_pr__res_generic_po W=4 L=1.31

* shunt switch: W = 100 um, Ron about 10 ohm at Vgs = 1.45 V; Ron/2 is a
* quarter of each shunt leg, so the step moves only 9.6 to 10.5 dB from ss hot
* to ff cold
XRGSH gsh gshx vss sky130_fd_pr__res_high_po W=1 L=30
XMSH vgp gshx vgn vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* bypass switches: W = 300 um, Ron about 3.3 ohm at Vgs = 1.45 V (bypass loss
* 0.53 dB at tt, 0.79 dB at ss, 1.62 V, 85 C); drain (the smaller junction) on ap to
* keep ap's capacitance small; each gate has its own 10 kohm feed
XRGBP gbp gbpx vss sky130_fd_pr__res_high_po W=1 L=30
XMBP ap gbpx inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
XRGBN gbp gbnx vss sky130_fd_pr__res_high_po W=1 L=30
XMBN an gbnx inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28

* output termination: 2 x 50 ohm to the vatt centre tap
XRTP ap vatt sky130_fd_pr__res_generic_po W=2 L=2.02
XRTN an vatt sky130_fd_pr__res_generic_po W=2 L=2.02

* drives: rng -> x1 (small input inverter, light load on the pin)
*       -> gbp (= rng, bypass gates) -> gsh (= not rng, shunt gate).
* 4/8 um inverters drive the 10 kohm gate feeds; their own speed is not what
* sets the switching time. The shunt gate (a third of the bypass gate's
* capacitance) moves faster, so for a few ns of a change both switches
* conduct: that only deepens the attenuation for that time.
XMI1N x1 rng vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1P x1 rng vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N gbp x1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMI2P gbp x1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMI3N gsh gbp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMI3P gsh gbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.ends gibat_att

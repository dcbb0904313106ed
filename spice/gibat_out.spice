* gibat_out: LC load of the steering outputs, with a three-bit band select
.subckt gibat_out op on b2 b1 b0 vpl vdd vss

* inductor: lumped, outside the drawn core
* 4 nH a side, Q = 8 at 2.4 GHz: 2 pi f L / Q = 7.54 ohm; written as two
* uncoupled halves
Lp  op  lpm 4n
Rlp lpm vdd 7.54
Ln  on  lnm 4n
Rln lnm vdd 7.54

* tuning MIMs: differential, anti-parallel for equal plates a side
* no common-mode tank: vdd reaches the output at +0.3 dB, not +10.9
XCtp op on sky130_fd_pr__cap_mim_m3_1 W=9.0 L=9.0   ; band code 4 centres 2.4 GHz at tt
XCtn on op sky130_fd_pr__cap_mim_m3_1 W=9.0 L=9.0

* de-Q: 470 ohm, R_tank ~240 ohm a side, loaded Q ~4
* the inductor's parallel loss is 490 ohm
* res_high_po, as the bias core's resistor, so gm x R_tank partly tracks;
* W = 2.85: contact head ~115 ohm + 2.86 um of body. No DC: op sits at vdd
XRqp op vdd vss sky130_fd_pr__res_high_po W=2.85 L=2.86
XRqn on vdd vss sky130_fd_pr__res_high_po W=2.85 L=2.86

* band select: binary switched MIM pairs across the tank, MIM - switch - MIM
* bit on: gate at vdd, plates at vss through the 100 kohm feeds
* bit off: gate at vss, plates at vpl (about 0.9 V, a node of their own):
* between a junction 0.3 V forward and a gate-drain at the rating under the
* tank's swing (vlo, 0.45 V, let the junctions go forward under -2 dBm at tt;
* vbsf moved the followers' bias at an off edge: notes 102, 103)
XB0 op on b0 vpl vdd vss gibat_out_bit0
XB1 op on b1 vpl vdd vss gibat_out_bit1
XB2 op on b2 vpl vdd vss gibat_out_bit2

.ends gibat_out

* bit 0: 31 fF differential
.subckt gibat_out_bit0 op on b vb vdd vss
XCa op xa sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2   ; 62 fF a plate
XCb on xb sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2
XMS xa g xb vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; 76 ohm on: Q ~ 32, the bank 0.26 dB at code 4
XRa xa d vss sky130_fd_pr__res_high_po W=0.35 L=100   ; 100 kohm: 0.18 % of the tank loss an off bit
XRb xb d vss sky130_fd_pr__res_high_po W=0.35 L=100
XI1N bn b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P bn b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N g bn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P g bn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL d bn vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; plates to vpl when off
XDS d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; plates to vss when on
.ends gibat_out_bit0

* bit 1: 60 fF differential
.subckt gibat_out_bit1 op on b vb vdd vss
XCa op xa sky130_fd_pr__cap_mim_m3_1 W=7.4 L=7.4   ; 120 fF a plate
XCb on xb sky130_fd_pr__cap_mim_m3_1 W=7.4 L=7.4
XMS xa g xb vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; twice bit 0: the same Q
XRa xa d vss sky130_fd_pr__res_high_po W=0.35 L=100
XRb xb d vss sky130_fd_pr__res_high_po W=0.35 L=100
XI1N bn b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P bn b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N g bn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2P g bn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL d bn vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gibat_out_bit1

* bit 2: 120 fF differential
.subckt gibat_out_bit2 op on b vb vdd vss
XCa op xa sky130_fd_pr__cap_mim_m3_1 W=10.6 L=10.6   ; 241 fF a plate
XCb on xb sky130_fd_pr__cap_mim_m3_1 W=10.6 L=10.6
XMS xa g xb vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRa xa d vss sky130_fd_pr__res_high_po W=0.35 L=100
XRb xb d vss sky130_fd_pr__res_high_po W=0.35 L=100
XI1N bn b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P bn b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N g bn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XI2P g bn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; holds g to vdd against the switch's channel swing
XDL d bn vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gibat_out_bit2

* gibat_vga: cascode current-steering VGA core (the drawn block)
*
* ap, an   input from the attenuator (DC set there by vatt; AC-coupled here)
* op, on   steering outputs into the LC tank (gibat_out), DC at vdd
* g3..g0   gain code k = 8 g3 + 4 g2 + 2 g1 + g0, CMOS levels; gain ~ k/15
* vbn      gate bias of the transconductor units, from the replica loop in gibat_bias
* vlo      low rail of the steering drivers (about 0.45 V), from gibat_bias
*
* Technique: a pseudo-differential transconductor split into 15 equal units a side,
* each under its own steering pair. The units' current never changes; a unit's current
* goes either to the tank (op/on) or to vdd (dump). So the transconductor's bias, its
* input impedance and the tank's load are the same in every state, and the insertion
* phase stays still while the gain moves. Every unit is its own instance (its own
* mismatch draw); binary groups: bit0 = 1 unit, bit1 = 2, bit2 = 4, bit3 = 8.
*
* Unit (gibat_vga_unit), one position of the array, p and n sides together:
*   gm nfet W=8 L=0.15 (4 x 2 um): 133 uA at vbn ~ 0.81 V, gm ~ 1.44 mS (gm/Id ~ 10.8),
*     so 15 units give ~ 21.6 mS a side (plan: >= 20 mS); minimum L for gm per fF
*   steering nfets W=4 L=0.15 (2 x 2 um): half the gm width keeps their drain
*     capacitance on the tank small; on, they run at ~ 33 uA/um and hold the x node
*     near 0.85 V, which leaves the gm device saturated down to 1.62 V
.subckt gibat_vga_unit op on vdd gp gn s sb vss
* p side
XMgp xp gp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMsp op s  xp  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMdp vdd sb xp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* n side
XMgn xn gn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMsn on s  xn  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMdn vdd sb xn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends gibat_vga_unit

* Steering driver of one bit: two CMOS inverters between vlo and vdd. s follows the
* pin (unit to the tank), sb is its complement (unit to vdd). The low level is vlo, so
* an off steering gate sits at ~0.45 V and never sees more than 1.98 V to its drain
* while the tank swings above vdd. Sized for edges of a few hundred ps into up to 16
* steering gates (~0.1 pF); the pins see one small inverter gate.
.subckt gibat_vga_drv g s sb vlo vdd vss
XMn1 sb g  vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 sb g  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 s  sb vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 s  sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends gibat_vga_drv

.subckt gibat_vga ap an op on g3 g2 g1 g0 vbn vlo vdd vss
* Input coupling: 3.2 pF MIM a side, about 20 x the 15 gm gates (~0.16 pF), so the
* divider loses ~0.4 dB and is the same in every state
XCcp ap gp sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XCcn an gn sky130_fd_pr__cap_mim_m3_1 W=40 L=40
* Gate bias from vbn through 10 kohm res_high_po (the plan's least): no DC current;
* with the coupling MIM, tau = 32 ns, the time in which the gates return to vbn after a
* range change moves the attenuator's common mode; at 2.4 GHz it loads each gate node
* with 10 kohm only
XRbp vbn gp vss sky130_fd_pr__res_high_po W=0.35 L=9
XRbn vbn gn vss sky130_fd_pr__res_high_po W=0.35 L=9

* steering drivers, one per bit
Xd3 g3 s3 sb3 vlo vdd vss gibat_vga_drv
Xd2 g2 s2 sb2 vlo vdd vss gibat_vga_drv
Xd1 g1 s1 sb1 vlo vdd vss gibat_vga_drv
Xd0 g0 s0 sb0 vlo vdd vss gibat_vga_drv

* bit 3: eight units
Xu3a op on vdd gp gn s3 sb3 vss gibat_vga_unit
Xu3b op on vdd gp gn s3 sb3 vss gibat_vga_unit
Xu3c op on vdd gp gn s3 sb3 vss gibat_vga_unit
Xu3d op on vdd gp gn s3 sb3 vss gibat_vga_unit
Xu3e op on vdd gp gn s3 sb3 vss gibat_vga_unit
Xu3f op on vdd gp gn s3 sb3 vss gibat_vga_unit
Xu3g op on vdd gp gn s3 sb3 vss gibat_vga_unit
Xu3h op on vdd gp gn s3 sb3 vss gibat_vga_unit
* bit 2: four units
Xu2a op on vdd gp gn s2 sb2 vss gibat_vga_unit
Xu2b op on vdd gp gn s2 sb2 vss gibat_vga_unit
Xu2c op on vdd gp gn s2 sb2 vss gibat_vga_unit
Xu2d op on vdd gp gn s2 sb2 vss gibat_vga_unit
* bit 1: two units
Xu1a op on vdd gp gn s1 sb1 vss gibat_vga_unit
Xu1b op on vdd gp gn s1 sb1 vss gibat_vga_unit
* bit 0: one unit
Xu0a op on vdd gp gn s0 sb0 vss gibat_vga_unit
.ends gibat_vga

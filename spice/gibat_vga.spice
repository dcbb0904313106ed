* gibat_vga: cascode current-steering VGA core (the drawn block)

* unit: one array position, p and n sides
.subckt gibat_vga_unit op on vdd gp gn s sb vss
* p side
XMgp xp gp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   ; 133 uA, 1.44 mS (gm/Id 10.8): 21.6 mS a side
XMsp op s  xp  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; half the gm width: little drain C on the tank
XMdp vdd sb xp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; dump to vdd; x node ~0.85 V
* n side
XMgn xn gn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMsn on s  xn  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMdn vdd sb xn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends gibat_vga_unit

* the bias block's replica of one unit half, drawn in the array's centre: gm under
* the on steering device, whose drain rd the bias block holds near vdd
.subckt gibat_vga_rep rd vbn vdd vss
XMg rx vbn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   ; a unit's gm
XMs rd vdd rx  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; on, gate at vdd
XMd vdd rx rx  vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; the off dump device, gate on source
.ends gibat_vga_rep

* steering driver of one bit, between vlo and vdd
* low rail vlo: an off steering gate never sees over 1.98 V to its drain
.subckt gibat_vga_drv g s sb vlo vdd vss
XMn1 sb g  vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; light load on the pin
XMp1 sb g  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 s  sb vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; few-hundred-ps edges into 16 gates
XMp2 s  sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends gibat_vga_drv

.subckt gibat_vga ap an op on g3 g2 g1 g0 vbn vlo rd vdd vss
* input coupling
XCcp ap gp sky130_fd_pr__cap_mim_m3_1 W=40 L=40   ; 3.2 pF, 20 x the gm gates: -0.4 dB
XCcn an gn sky130_fd_pr__cap_mim_m3_1 W=40 L=40
* gate bias
XRbp vbn gp vss sky130_fd_pr__res_high_po W=0.35 L=9   ; 10 kohm: tau 32 ns after a range change
XRbn vbn gn vss sky130_fd_pr__res_high_po W=0.35 L=9

* steering drivers, one per bit
Xd3 g3 s3 sb3 vlo vdd vss gibat_vga_drv
Xd2 g2 s2 sb2 vlo vdd vss gibat_vga_drv
Xd1 g1 s1 sb1 vlo vdd vss gibat_vga_drv
Xd0 g0 s0 sb0 vlo vdd vss gibat_vga_drv

* replica, between bit 0's halves
Xrep rd vbn vdd vss gibat_vga_rep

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

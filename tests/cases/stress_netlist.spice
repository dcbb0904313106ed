* typed: a two-level channel for the stress measurement's tests
.subckt leaf a b vdd vss
XMN a g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP a g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
+ nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; continued
XC a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XR g b vss sky130_fd_pr__res_high_po W=1 L=10
Cw a vss 1f
.ends leaf

.subckt follower in out vdd vss
* an nfet in its own p-well, body on its source
XMF vdd in out out sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
.ends follower

.subckt chan inp out vdd vss
X1 inp mid vdd vss_x leaf
X2 mid out vdd vss follower
Rw vss_x vss 0.5
.ends chan

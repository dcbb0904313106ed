* typed: two gm halves of two fingers as Magic extracts them, split by resistance, and
* a replica half on vbn
.subckt core ap an op on vss
X1 xa gp__a_1_2t0 vss__label8xt1 vss__label8xt0 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X2 vss__label8xt2 gp__a_1_2t1 xa vss__label8xt0 sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X3 net_9_5_2_2__a_3_4t1 gn__a_5_6t0 vss__label8xt3 vss__label8xt0 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X4 net_9_5_2_2 gn__a_5_6t2 vss__label8xt4 vss__label8xt0 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X5 op s3__a_1_1t0 xa vss__label8xt0 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X6 gp vbn vss sky130_fd_pr__res_high_po w=0.35 l=9
X7 xrep_rx__a_13315_440t5 vbn__label8xt4 vss__label4xt332 vss__label8xt0 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X8 vss__label4xt338 vbn__label8xt2 xrep_rx__a_13315_440t7 vss__label8xt0 sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X9 rd vdd xrep_rx vss__label8xt0 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
R1 vss__label8xt1 vss 0.12
.ends core

* gibat_bias: constant-gm core, vbn replica loop, flat branch, vatt, vlo and vpl
.subckt gibat_bias vbn vbsf vatt vlo vpl rd en vdd vss

* constant-gm core, 28 uA a branch
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; a unit's 2 um fingers; L=1: DIBL moved L=0.15 by -17/+16 % over vdd
XM2 pg ng ns vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   ; K = 4
XRS ns vss vss sky130_fd_pr__res_high_po W=1 L=10.13   ; 3.7 kohm, the de-Q resistor's poly: 133 uA a unit
XM3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; mirror diode; the 4 um finger is the mirror unit
XM4 ng pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; 1:1
XCNG ng vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16   ; 0.5 pF: the sinks' drain steps at start-up kicked ng, 4 % on the core

* enable: enb high is power-down
XIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 10 gates, under 1 ns
XIEN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down: every bias node to its off rail
XDPG pg en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; mirrors off
XDNG ng enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; sinks off

* start-up, sensed across su_a-su_b
XMPU sg enb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak pull-up, 2.9 uA; off in power-down
XDSG sg enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; start-up off: pg stays up
XMDT sg ng vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; ng up ends start-up; short and wide: a full-supply wake-up overshot 23 % at ff_cold with L=0.5
XMS1 pg sg su_a vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; two in series leak less
XRSU su_a su_b sky130_fd_pr__res_generic_po W=1 L=20   ; sense, 1.02 kohm
XMS2 su_b sg vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; limits the kick: at full supply W=2, L=0.5 overshot the core 70 %
XDSU su_b enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; left floating, entry pulled it to -0.14 V: MS1 then drew 1.5 uA

* replica loop: the replica unit half is drawn in gibat_vga's array (port rd);
* its current I(PBG) - I(NSK) = 5 x core
XPBG rd pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=96 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54   ; 24 M3 fingers: 6 x core
XPCG vbn pc rd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06   ; fold, 1 x core; L=0.15 and wide: lowest Vsg
XNSK vbn ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; 1 x M1
XPPC pc pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; pc: PBG, PCG, NPC 120 mV or more above Vdsat
XDPC pc en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; fold off; floating, pc crept up for microseconds
XNPC pc ng vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; 9 uA for PPC
XCBN1 vbn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; 3.6 pF: dominant pole
XCBN2 vbn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* vbn held at vss until the flat branch runs
XPHU hold pg vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1/16 pg finger, 0.4 uA
XCH hold vdd sky130_fd_pr__cap_mim_m3_1 W=5 L=5   ; 0.05 pF: hold rises with vdd; releases 35 ns after vx at wake-up
XNHD hold vx vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   ; = MN1: 17 x PHU once vx is up
XNCL vbn hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; clamp: sinks 6 x core below Vth
XDHD hold en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; power-down: clamp on, wakes as at power-up

* vbsf: 5/4 core (PO1) + 15/4 Vgs(MN1)/RV (PO2), flat with T; loop holds vx = Vgs(MN1)
XPA0 va pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 7 uA into MN1
XCC va vz sky130_fd_pr__cap_mim_m3_1 W=20 L=20   ; 0.8 pF Miller
XRZ vz vx vss sky130_fd_pr__res_high_po W=1 L=35   ; 11.4 kohm: CC's zero on vb's pole, ~45 MHz
XMN1 va vx vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   ; weak inversion: Vgs 0.56 V, -0.66 mV/K
XMN3 vb va vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; I(RV): slews vb's 1 pF down at wake-up
XPB3 vb vb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; diode, 4 fingers
XPB2 vx vb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; 4 fingers into RV, 1:1
XRV vx vss vss sky130_fd_pr__res_high_po W=1 L=98   ; 32 kohm: 17.5 uA; holds vx at vss in power-down
XDVA va enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; loop off
XDVB vb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; mirrors off
XPO1 vbsf pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   ; 5 pg fingers, 34 uA
XPO2 vbsf vb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=60 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64   ; 15 vb fingers, 65 uA
XMRF vbsf vbsf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; gibat_sf sink finger, 100 uA
XCBS vbsf vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; 1.8 pF
XDSF vbsf enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 5 pF with the sinks' gates: a few ns

* vatt 0.35 V: follower copies v(ra)
XPA1 ga pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 1 pg finger
XPA2 ga vb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; 2 vb fingers: 15 uA, flat
XNRA ga ga ra vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; follower replica
XRA ra vss vss sky130_fd_pr__res_high_po W=1 L=66   ; 22 kohm: 0.34 V
XNFA vdd ga vatt vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22   ; 110 uA: returns a range change's 0.5 pC in ~10 ns
XNSA vatt ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   ; 4 x M1: takes charge back out
XCA1 vatt vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; 3.6 pF: AC ground at 2.4 GHz
XCA2 vatt vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDGA ga enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; follower off
XDAT vatt enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; input pins' DC to vss

* vlo 0.45 V, the same way
XPL1 gl pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 1 pg finger
XPL2 gl vb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; 2 vb fingers
XNRL gl gl rl vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; follower replica
XRL rl vss vss sky130_fd_pr__res_high_po W=1 L=87   ; 29 kohm: 0.44 V
XNFL vdd gl vlo vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; 27 uA; 1.7 kohm out
XNSL vlo ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; 1 x M1: a driver's charge turns NFL off
XCL1 vlo vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; 3.6 pF: holds the drivers' charge
XCL2 vlo vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDGL gl enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; follower off
XDLO vlo enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; steering inverters off
* vpl ~0.9 V: the band bank's off plates, a node of their own (no DC load)
XPPL vpl pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 1 pg finger, 7 uA
XNPL vpl vpl vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; diode: 0.92 V at 7 uA, tt
XCPL vpl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20   ; 0.8 pF: an off edge's plate charge
XDPL vpl enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; power-down
.ends gibat_bias

* gibat_bias: bias of the GIBAT channel. A constant-gm core sets every current; a replica
* of one VGA unit stack closed by a single-stage loop makes vbn; a constant-gm plus
* Vgs/R branch makes vbsf, flat with temperature; two followers make vatt and vlo.
* Ports: vbn vbsf vatt vlo vdd vss. From vdd: 0.52 mA at tt in the channel (bench
* powerup, ground strap). vbn ~0.81 V, vbsf 0.90 V,
* vatt 0.35 V, vlo 0.45 V at tt. The ports feed gates and a centre tap: no DC load.
.subckt gibat_bias vbn vbsf vatt vlo vdd vss

* --- constant-gm core: gm(M1) ~ 1/RS; RS is res_high_po, the poly of the tank de-Q
*     resistor. Core current 28 uA a branch at tt. M1, M2 at L=1: at the unit's
*     L=0.15 their DIBL moved the core -17/+16 % over 1.62..1.98 V; at L=1, -4/+3 %.
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; core diode, 2 um fingers as in a unit, L=1 (see above)
XM2 pg ng ns vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   ; K = 4 (four times M1)
XRS ns vss vss sky130_fd_pr__res_high_po W=1 L=10.13   ; 3.7 kohm: 28 uA in the core, 133 uA in a unit
XM3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; core mirror diode; L=1: 0.35 %/0.1 V output conductance; the 4 um finger is the mirror unit
XM4 ng pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; 1:1 with M3

* --- start-up: sg is high while ng is low; MS1, MS2 pull pg down until the core
*     conducts; their current crosses the sense resistor su_a -> su_b
XMPU sg vss vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak pull-up, 2.9 uA: loses to MDT once ng conducts
XMDT sg ng vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; detector: ng above Vth pulls sg to vss
XMS1 pg sg su_a vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; start-up device, upper (two in series leak less when off)
XRSU su_a su_b sky130_fd_pr__res_generic_po W=1 L=20   ; start-up sense resistor, 1.02 kohm: I = v(su_a,su_b)/1.02k
XMS2 su_b sg vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; start-up device, lower

* --- unit replica loop (folded, one high-impedance node: vbn). I(replica) =
*     I(PBG) - I(NSK) = 5 x core = 133 uA. rd sits at vdd - 0.28 V, so the replica
*     steering nfet is saturated and its gm nfet sees the units' own drain voltage
XPBG rd pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=96 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54   ; 24 M3 fingers: 6 x core, 160 uA at Vsd 0.28 V
XMRS rd vdd rx vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; copy of the unit steering nfet, gate at vdd
XMRG rx vbn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   ; copy of the unit gm nfet (W=8, 4 x 2 um)
XPCG vbn pc rd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; common gate: the excess, 28 uA, folds into vbn; wide for low Vsg
XNSK vbn ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; 1 x M1: 28 uA sink of the folded branch
XPPC pc pc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; narrow diode: pc = vdd - 1.45 V, so rd = pc + Vsg(PCG) = vdd - 0.28 V
XNPC pc ng vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; M1 at L=4: 9 uA for PPC
XCBN1 vbn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; 3.6 pF: the loop dominant pole and vbn decoupling
XCBN2 vbn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* --- vbsf: I(MRF) = 5/4 x core (PO1, rises with T) + 15/4 x Vgs(MN1)/RV (PO2, falls
*     with T) = 100 uA within 1 % over -40..85 C at tt. Loop MN1-MN3-PB3-PB2 holds
*     vx = Vgs(MN1) at 7 uA.
XPA0 va pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; quarter of M3: 7 uA into MN1
XCC va vz sky130_fd_pr__cap_mim_m3_1 W=20 L=20   ; 0.8 pF Miller, MN1 gate-drain: splits the loop poles
XRZ vz vx vss sky130_fd_pr__res_high_po W=1 L=70   ; 23 kohm: cancels the Miller right-half-plane zero; no overshoot
XMN1 va vx vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   ; weak inversion (0.17 uA/um): Vgs 0.56 V, falling 0.66 mV/K
XMN3 vb va vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; inverting stage of the Vgs/R loop, I = I(RV)/4
XPB3 vb vb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; diode, 1 finger
XPB2 vx vb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; 4 fingers: drives RV
XRV vx vss vss sky130_fd_pr__res_high_po W=1 L=98   ; 32 kohm: I(RV) = Vgs(MN1)/RV = 17.5 uA
XPO1 vbsf pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   ; 5 fingers of pg: 34 uA
XPO2 vbsf vb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=60 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64   ; 15 fingers of vb: 65 uA
XMRF vbsf vbsf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; the gibat_sf sink finger: 100 uA at vbsf
XCBS vbsf vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; 1.8 pF decoupling

* --- vatt: NRA over RA carries a copy of the flat current (1 pg + 2 vb fingers, 15 uA);
*     the follower NFA at about the same current density copies v(ra) to vatt. A range
*     change dumps ~0.5 pC of switch channel charge into vatt, which reaches the gm gates
*     as common mode: the follower runs at 110 uA so that vatt recovers in ~10 ns
XPA1 ga pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 1 finger of pg
XPA2 ga vb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; 2 fingers of vb
XNRA ga ga ra vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; replica of the follower
XRA ra vss vss sky130_fd_pr__res_high_po W=1 L=66   ; 22 kohm: v(ra) = 0.34 V, vatt 0.35 V
XNFA vdd ga vatt vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22   ; follower: 110 uA (4 x the replica density), 1/gm ~ 0.5 kohm: it must return the charge that the attenuator switches dump into vatt at a range change
XNSA vatt ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   ; sink: 4 x M1, 112 uA, so the follower can also take charge back out of vatt
XCA1 vatt vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; 2 x 1.8 pF: AC ground at 2.4 GHz
XCA2 vatt vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* --- vlo: the same, 0.45 V; charge dumped into vlo turns NFL off and NSL sinks it
XPL1 gl pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 1 finger of pg
XPL2 gl vb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; 2 fingers of vb
XNRL gl gl rl vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; replica of the follower
XRL rl vss vss sky130_fd_pr__res_high_po W=1 L=87   ; 29 kohm: v(rl) = 0.44 V, vlo 0.45 V
XNFL vdd gl vlo vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; follower: 27 uA; 1/gm = 1.7 kohm sets Zout below 25 MHz
XNSL vlo ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; sink: 1 x M1, 28 uA
XCL1 vlo vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; 2 x 1.8 pF: holds the drivers' charge
XCL2 vlo vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends gibat_bias

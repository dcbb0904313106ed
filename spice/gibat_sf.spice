* gibat_sf: source followers into the mixer, body tied to source in isolated p-wells
.subckt gibat_sf op on outp outn vbsf en vdd vss

* followers
XMFP vdd op outp outp sky130_fd_pr__nfet_01v8 L=0.15 W=140 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7   ; 31 mS at 2.6 mA: -3.0 dB into 100 ohm || 300 fF
XMFN vdd on outn outn sky130_fd_pr__nfet_01v8 L=0.15 W=140 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7

* sinks
XMSP outp vbsf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=130 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1   ; 26 x the bias reference finger: 2.6 mA
XMSN outn vbsf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=130 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1

* power-down: outputs at vdd, followers carry nothing
XDOP outp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 fF on a 300 fF output; outlasts the sinks' leakage
XDON outn en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* well loads (estimated from the kit's junctions)
Cw_pwp outp vdd 55f   ; p-well to deep n-well, 136 um^2 at 0.8 V reverse
Cw_pwn outn vdd 55f
Cw_dnwp vdd vss 50f   ; deep n-well to substrate, 252 um^2
Cw_dnwn vdd vss 50f

.ends gibat_sf

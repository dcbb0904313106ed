* gibat_sf: output source followers of GIBAT, one a side.
* Gates on the LC tank (op/on, DC at vdd through the tank's centre tap), drains at
* vdd, sources drive the mixer (outp/outn, 200 ohm || 150 fF differential).
* Each follower sits in its own isolated p-well (deep n-well) with its body tied to
* its source: no body effect, so the gain is gm/(gm + gL), not gm/(gm + gmb + gL).
* Sinks are 26 copies of the reference finger of gibat_bias (nfet W=5 L=0.5, 100 uA
* at vbsf): 2.6 mA a side. Output DC about vdd - 0.8 V.
*
* Well loads (estimated, no layout yet). Follower p-well: 28 fingers at about
* 0.48 um pitch plus 0.6 um ends, 5 um fingers, 1.5 um each side for the body tap
* ring and spacing: 17.0 um x 8.0 um = 136 um^2, perimeter 50 um. The kit's
* pw2dn junction (0.39 fF/um^2, 0.37 fF/um at 0 V) at 0.8 V reverse gives
* 0.29 fF/um^2 and 0.31 fF/um: 40 + 15 = 55 fF from the source to the deep n-well,
* which is tied to vdd. Deep n-well 2 um beyond the p-well (n-well ring):
* 21 um x 12 um = 252 um^2, perimeter 66 um; the kit's ps2dn junction at 1.8 V
* reverse (0.038 fF/um^2, 0.60 fF/um): 10 + 40 = 50 fF from vdd to the substrate.

.subckt gibat_sf op on outp outn vbsf vdd vss

* followers: L minimum for the highest gm per fF; W = 140 (28 x 5 um) gives
* gm = 31 mS (gm/Id = 12) at 2.6 mA, gain -3.0 dB into 100 ohm || 300 fF a side
* with the well load (W = 120 gives -3.15 dB); Cgg seen at op about 76 fF.
XMFP vdd op outp outp sky130_fd_pr__nfet_01v8 L=0.15 W=140 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7
XMFN vdd on outn outn sky130_fd_pr__nfet_01v8 L=0.15 W=140 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7

* sinks: 26 fingers of the gibat_bias reference finger (5 um x 0.5 um, 100 uA
* at vbsf) = 2.6 mA a side; L = 0.5 as the reference. Drain at 0.99 V (tt) and
* 0.79 V (ss, 1.62 V, 85 C) against Vdsat 0.22 to 0.26 V: the output may fall
* 0.5 V or more before the sink leaves saturation.
XMSP outp vbsf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=130 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
XMSN outn vbsf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=130 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1

* estimated wire/well load: p-well (= source) to deep n-well (= vdd), see header
Cw_pwp outp vdd 55f
* estimated wire/well load: p-well (= source) to deep n-well (= vdd), see header
Cw_pwn outn vdd 55f
* estimated wire/well load: deep n-well (= vdd) to substrate, see header
Cw_dnwp vdd vss 50f
* estimated wire/well load: deep n-well (= vdd) to substrate, see header
Cw_dnwn vdd vss 50f

.ends gibat_sf

* gibat: 2.4 GHz receive-channel variable-gain block, top level
*
* inp, inn    RF input, 100 ohm differential; DC at vatt through the attenuator's
*             termination, so the source is AC-coupled
* outp, outn  RF output to the mixer (200 ohm || 150 fF differential); DC ~ vdd - 0.8 V
* rng         1 = high range (attenuator bypassed), 0 = low range (10 dB attenuation)
* g3..g0      gain code k = 0..15, gain ~ k / 15
* vdd, vss    1.62 to 1.98 V; -40 to 85 C
*
* The five blocks joined as they load each other. Nothing ideal stands between them:
* the C and R elements here are estimated wire loads of the nets that join the blocks
* (named Cw_/Rw_), to be replaced by extraction where a block is drawn.
* Wire capacitance: ~0.1 fF/um for the short core-to-core runs, more for the runs to
* the pins and the inductor. The ground returns of the VGA core, the follower and the
* bias are separate straps that meet at vss; their resistance (estimated 0.5 ohm each)
* is where a bench reads each block's current.
.subckt gibat inp inn outp outn rng g3 g2 g1 g0 vdd vss
Xatt  inp inn ap an rng vatt vdd vss                     gibat_att
Xvga  ap an op on g3 g2 g1 g0 vbn vlo vdd vss_vga         gibat_vga
Xout  op on vdd vss                                       gibat_out
Xsf   op on outp outn vbsf vdd vss_sf                     gibat_sf
Xbias vbn vbsf vatt vlo vdd vss_bias                      gibat_bias

* estimated wire loads: RF nets
Cw_inp  inp  vss 30f
Cw_inn  inn  vss 30f
Cw_ap   ap   vss 20f
Cw_an   an   vss 20f
Cw_op   op   vss 30f
Cw_on   on   vss 30f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
* estimated wire loads: bias and control nets
Cw_vbn  vbn  vss 20f
Cw_vbsf vbsf vss 20f
Cw_vatt vatt vss 20f
Cw_vlo  vlo  vss 20f
Cw_rng  rng  vss 10f
Cw_g3   g3   vss 10f
Cw_g2   g2   vss 10f
Cw_g1   g1   vss 10f
Cw_g0   g0   vss 10f
* estimated ground-return strap resistance of each block that draws current
Rw_vss_vga  vss_vga  vss 0.5
Rw_vss_sf   vss_sf   vss 0.5
Rw_vss_bias vss_bias vss 0.5
.ends gibat

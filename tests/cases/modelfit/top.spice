* a top level for the model's parsers: blocks, wire loads, straps (typed in)
.subckt gibat inp inn outp outn rng g3 g2 g1 g0 vdd vss
Xatt  inp inn ap an rng vatt vdd vss                     gibat_att
Xvga  ap an op on g3 g2 g1 g0 vbn vlo vdd vss_vga         gibat_vga
Xout  op on vdd vss                                       gibat_out
Xsf   op on outp outn vbsf vdd vss_sf                     gibat_sf
Xbias vbn vbsf vatt vlo vdd vss_bias                      gibat_bias
Cw_inp  inp  vss 30f
Cw_inn  inn  vss 30f
Cw_ap   ap   vss 20f
Cw_an   an   vss 20f
Cw_op   op   vss 30f
Cw_on   on   vss 30f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Rw_vss_vga  vss_vga  vss 0.5
Rw_vss_sf   vss_sf   vss 0.7
Rw_vss_bias vss_bias vss 0.5
.ends gibat

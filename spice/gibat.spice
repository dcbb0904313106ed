* gibat: 2.4 GHz receive-channel VGA, top level
.subckt gibat inp inn outp outn rng g3 g2 g1 g0 b2 b1 b0 en vdd vss
Xatt  inp inn ap an rng vatt vdd vss                     gibat_att
Xvga  ap an op on g3 g2 g1 g0 vbn vlo rd vdd vss_vga      gibat_vga
Xout  op on b2 b1 b0 vpl vdd vss                         gibat_out
Xsf   op on outp outn vbsf en vdd vss_sf                  gibat_sf
Xbias vbn vbsf vatt vlo vpl rd en vdd vss_bias            gibat_bias

* wire loads, RF runs between blocks (estimated)
Cw_inp  inp  vss 30f
Cw_inn  inn  vss 30f
Cw_ap   ap   vss 20f
Cw_an   an   vss 20f
Cw_op   op   vss 30f
Cw_on   on   vss 30f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
* wire loads, bias and control (estimated); vlo and g3..g0 end in the drawn core
Cw_vbn  vbn  vss 20f
Cw_rd   rd   vss 20f
Cw_vbsf vbsf vss 20f
Cw_vatt vatt vss 20f
Cw_vpl  vpl  vss 20f
Cw_rng  rng  vss 10f
Cw_en   en   vss 20f
Cw_b2   b2   vss 10f
Cw_b1   b1   vss 10f
Cw_b0   b0   vss 10f
* ground straps, 0.5 ohm each (estimated; benches read block currents here)
Rw_vss_vga  vss_vga  vss 0.5
Rw_vss_sf   vss_sf   vss 0.5
Rw_vss_bias vss_bias vss 0.5
.ends gibat

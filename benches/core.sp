GIBAT core: phase of v(op,on) over codes 15 to 2, in the channel at rng = 1; the channel's gain
* the blocks around the core, which this configuration does not list
.include spice/gibat_att.spice
.include spice/gibat_out.spice
.include spice/gibat_sf.spice
.include spice/gibat_bias.spice
.include spice/gibat.spice
.include benches/fixture.inc
.include benches/modes.inc
.param p_g3=1 p_g2=1 p_g1=1 p_g0=1
Vdd  vdd  0 {vdd}
Vs   ep   en dc 0 ac 1
Vrng prng 0 {vdd}
Vg3  pg3  0 {vdd*p_g3}
Vg2  pg2  0 {vdd*p_g2}
Vg1  pg1  0 {vdd*p_g1}
Vg0  pg0  0 {vdd*p_g0}
* KLU: the resistive core runs six times faster, same figures to 1e-9
.options savecurrents klu
.control
set num_threads=1
* unit currents and source nodes
set filetype=ascii
op
write core_op.raw
destroy all
foreach k 15 14 13 12 11 10 9 8 7 6 5 4 3 2
  let b3 = floor($k/8)
  let b2 = floor(($k - 8*b3)/4)
  let b1 = floor(($k - 8*b3 - 4*b2)/2)
  let b0 = $k - 8*b3 - 4*b2 - 2*b1
  alterparam p_g3 = $&b3
  alterparam p_g2 = $&b2
  alterparam p_g1 = $&b1
  alterparam p_g0 = $&b0
  reset
  ac lin 3 2.3e9 2.5e9
  wrdata core_k{$k}.txt v(xdut.op,xdut.on) v(inp,inn) v(outp,outn)
  destroy all
end
.endc
.end

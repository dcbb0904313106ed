GIBAT core: phase of v(op,on) over codes 15 to 2, in the channel at rng = 1
.include spice/gibat_att.spice
.include spice/gibat_out.spice
.include spice/gibat_sf.spice
.include spice/gibat_bias.spice
.param p_g3=1 p_g2=1 p_g1=1 p_g0=1
Vdd  vdd  0 {vdd}
Vs   ep   en dc 0 ac 1
* source at 290 K, bench DC blocks, pins through 1 kohm (as benches/fixture.inc)
Rsp  ep  sp  50 temp=16.85
Rsn  en  sn  50 temp=16.85
Rref en  0   1G noisy=0
Cbp  sp  inp 100n
Cbn  sn  inn 100n
Vrng prng 0 {vdd}
Vg3  pg3  0 {vdd*p_g3}
Vg2  pg2  0 {vdd*p_g2}
Vg1  pg1  0 {vdd*p_g1}
Vg0  pg0  0 {vdd*p_g0}
Rprng prng rng 1k
Rpg3  pg3  g3  1k
Rpg2  pg2  g2  1k
Rpg1  pg1  g1  1k
Rpg0  pg0  g0  1k
* the channel around the core
Xatt  inp inn ap an rng vatt vdd 0                 gibat_att
Xvga  ap an op on g3 g2 g1 g0 vbn vlo vdd 0        gibat_vga
Xout  op on vdd 0                                  gibat_out
Xsf   op on outp outn vbsf vdd 0                   gibat_sf
Xbias vbn vbsf vatt vlo vdd 0                      gibat_bias
* mixer load
Rload outp outn 200
Cload outp outn 150f
.control
set num_threads=1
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
  wrdata core_k{$k}.txt v(op,on) v(inp,inn)
  destroy all
end
.endc
.end

GIBAT ac: all 32 states, 2.2 to 2.6 GHz
.include spice/gibat.spice
.include benches/fixture.inc
.include benches/modes.inc
.param p_rng=1 p_g3=1 p_g2=1 p_g1=1 p_g0=1
Vdd  vdd  0 {vdd}
Vs   ep   en dc 0 ac 1
Vrng prng 0 {vdd*p_rng}
Vg3  pg3  0 {vdd*p_g3}
Vg2  pg2  0 {vdd*p_g2}
Vg1  pg1  0 {vdd*p_g1}
Vg0  pg0  0 {vdd*p_g0}
.control
set num_threads=1
foreach r 1 0
  foreach k 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    let b3 = floor($k/8)
    let b2 = floor(($k - 8*b3)/4)
    let b1 = floor(($k - 8*b3 - 4*b2)/2)
    let b0 = $k - 8*b3 - 4*b2 - 2*b1
    alterparam p_rng = $r
    alterparam p_g3 = $&b3
    alterparam p_g2 = $&b2
    alterparam p_g1 = $&b1
    alterparam p_g0 = $&b0
    * operating point again for each state
    reset
    ac lin 9 2.2e9 2.6e9
    * output, pins, source EMF, attenuator output
    wrdata ac_r{$r}_k{$k}.txt v(outp,outn) v(inp,inn) v(ep,en) v(xdut.ap,xdut.an)
    destroy all
  end
end
.endc
.end

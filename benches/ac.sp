GIBAT ac: all 32 states, 2.2 to 2.6 GHz
.include spice/gibat.spice
.include benches/fixture.inc
.include benches/modes.inc
Vdd  vdd  0 {vdd}
* KLU: a third less CPU at the slow corners (design note 105)
.options klu
Vs   ep   en dc 0 ac 1
Vrng prng 0 {vdd}
Vg3  pg3  0 {vdd}
Vg2  pg2  0 {vdd}
Vg1  pg1  0 {vdd}
Vg0  pg0  0 {vdd}
.control
set num_threads=1
let vd = @vdd[dc]
set vddv = $&vd
foreach r 1 0
  foreach k 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    let b3 = floor($k/8)
    let b2 = floor(($k - 8*b3)/4)
    let b1 = floor(($k - 8*b3 - 4*b2)/2)
    let b0 = $k - 8*b3 - 4*b2 - 2*b1
    * the pins' sources moved in place; each state's operating point starts from
    * the last one's (a reset re-read the netlist: a quarter more CPU)
    let x = $r*$vddv
    alter vrng dc = $&x
    let x = b3*$vddv
    alter vg3 dc = $&x
    let x = b2*$vddv
    alter vg2 dc = $&x
    let x = b1*$vddv
    alter vg1 dc = $&x
    let x = b0*$vddv
    alter vg0 dc = $&x
    ac lin 9 2.2e9 2.6e9
    * output, pins, source EMF, attenuator output
    wrdata ac_r{$r}_k{$k}.txt v(outp,outn) v(inp,inn) v(ep,en) v(xdut.ap,xdut.an)
  end
end
.endc
.end

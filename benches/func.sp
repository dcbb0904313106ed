GIBAT func: eight states stepped by the pins, each followed by a rest window
* Codes 15, 8, 7, 1 in the high range, then the same in the low range: state n
* (0..7) starts at n x 28 ns, when the pins move (through 1 kohm, 100 ps edges). The
* -25 dBm tone at 2.4 GHz is on from 0.5 ns to 14 ns of each state (0.2 ns edges); the
* gain is measured over 10..14 ns; from 20 to 28 ns the input rests and the output's
* differential and common-mode deviations are read (quiet_mv: no state may oscillate).
* Pin sources are a DC part (p_* x vdd) plus a pulse train that pulls the pin low in
* the states where its bit is 0; for the ac reference runs the pulses rest at 0 and
* the DC parts set each state. benches/func_post.py prints gain_err_db and quiet_mv.
*   state:  0    1    2    3    4    5    6    7
*   rng     1    1    1    1    0    0    0    0
*   k       15   8    7    1    15   8    7    1
.include spice/gibat.spice
.include benches/fixture.inc
.param ts=28n tr=100p
.param p_rng=1 p_g3=1 p_g2=1 p_g1=1 p_g0=1
Vdd  vdd  0 {vdd}
* source: ac part for the reference runs, gated tone for the transient
* (-25 dBm available: EMF 35.6 mV peak)
Vsac ep   ep2 dc 0 ac 1
Bs   ep2  en  v = v(env)*sin(2*pi*2.4e9*time)
Venv env  0 pulse(0 35.57m 0.5n 0.2n 0.2n 13.3n {ts})
Vrng prng xrng {vdd*p_rng}
Vg3  pg3  xg3  {vdd*p_g3}
Vg2  pg2  xg2  {vdd*p_g2}
Vg1  pg1  xg1  {vdd*p_g1}
Vg0  pg0  xg0  {vdd*p_g0}
Vrngp xrng 0 pulse(0 {-vdd} {4*ts} {tr} {tr} {4*ts-tr} {8*ts})
Vg3p  xg3  0 pulse(0 {-vdd} {2*ts} {tr} {tr} {2*ts-tr} {4*ts})
Vg2p  xg2  0 pulse(0 {-vdd} {ts}   {tr} {tr} {ts-tr}   {2*ts})
Vg1p  xg1  0 pulse(0 {-vdd} {ts}   {tr} {tr} {ts-tr}   {2*ts})
Vg0p  xg0  0 pulse(0 {-vdd} {ts}   {tr} {tr} {ts-tr}   {4*ts})
.control
set num_threads=1
foreach r 1 0
  foreach k 15 8 7 1
    let b3 = floor($k/8)
    let b2 = floor(($k - 8*b3)/4)
    let b1 = floor(($k - 8*b3 - 4*b2)/2)
    let b0 = $k - 8*b3 - 4*b2 - 2*b1
    alterparam p_rng = $r
    alterparam p_g3 = $&b3
    alterparam p_g2 = $&b2
    alterparam p_g1 = $&b1
    alterparam p_g0 = $&b0
    reset
    ac lin 1 2.4e9 2.4e9
    wrdata ac_r{$r}_k{$k}.txt v(outp,outn) v(inp,inn)
    destroy all
  end
end
alterparam p_rng = 1
alterparam p_g3 = 1
alterparam p_g2 = 1
alterparam p_g1 = 1
alterparam p_g0 = 1
reset
* tmax 7.77 ps, not 8 ps: a time point landing on a pulse edge made ngspice stop
* with "timestep too small" (see docs/design-notes.md)
tran 8p 224n 0 7.77p
linearize v(outp) v(outn) v(inp) v(inn)
wrdata tran.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end

GIBAT func_all: the whole channel stepped through all 32 states by its pins (tt)
* A -25 dBm tone at 2.4 GHz from the 100 ohm source while the pins walk every state,
* one state every ts = 10 ns: state n (0..31) holds rng = 1 for n < 16, else 0, and
* k = 15 - (n mod 16). The pins are driven through 1 kohm with 100 ps edges; each pin
* source is a DC part (p_* x vdd) plus a pulse train that counts down from all ones:
* for the ac runs the pulses rest at 0 and the DC parts set the state; for the
* transient the DC parts are all vdd and the pulses pull each pin low in turn.
* First the same deck runs .ac at every state (the reference, same netlist and
* corner), then the transient. benches/func_post.py compares, over every state with
* k > 0, the transient gain (fundamental of v(outp,outn) over v(inp,inn) in the last
* 4 ns of the state) with its ac gain.
.include spice/gibat.spice
.include benches/fixture.inc
.param ts=10n tr=100p
.param p_rng=1 p_g3=1 p_g2=1 p_g1=1 p_g0=1
* -25 dBm available from 100 ohm: EMF 35.6 mV peak
Vs   ep   en dc 0 ac 1 sin(0 35.57m 2.4g)
Vdd  vdd  0 {vdd}
Vrng prng xrng {vdd*p_rng}
Vg3  pg3  xg3  {vdd*p_g3}
Vg2  pg2  xg2  {vdd*p_g2}
Vg1  pg1  xg1  {vdd*p_g1}
Vg0  pg0  xg0  {vdd*p_g0}
Vrngp xrng 0 pulse(0 {-vdd} {16*ts} {tr} {tr} {16*ts-tr} {32*ts})
Vg3p  xg3  0 pulse(0 {-vdd} {8*ts}  {tr} {tr} {8*ts-tr}  {16*ts})
Vg2p  xg2  0 pulse(0 {-vdd} {4*ts}  {tr} {tr} {4*ts-tr}  {8*ts})
Vg1p  xg1  0 pulse(0 {-vdd} {2*ts}  {tr} {tr} {2*ts-tr}  {4*ts})
Vg0p  xg0  0 pulse(0 {-vdd} {ts}    {tr} {tr} {ts-tr}    {2*ts})
.control
set num_threads=1
foreach r 1 0
  foreach k 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1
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
tran 8p 320n 0 7.77p
linearize v(outp) v(outn) v(inp) v(inn)
wrdata tran.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end

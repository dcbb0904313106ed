GIBAT core_noise: the channel's noise figure at (1, 15) on the drawn core
* default solver: KLU breaks .noise
* straight to gmin stepping: the direct Newton try fails on the resistive core
* and cost half the run (the same operating point)
.options noopiter
.include spice/gibat_att.spice
.include spice/gibat_out.spice
.include spice/gibat_sf.spice
.include spice/gibat_bias.spice
.include spice/gibat.spice
.include benches/fixture.inc
.include benches/modes.inc
Vdd  vdd  0 {vdd}
Vs   ep   en dc 0 ac 1
Vrng prng 0 {vdd}
Vg3  pg3  0 {vdd}
Vg2  pg2  0 {vdd}
Vg1  pg1  0 {vdd}
Vg0  pg0  0 {vdd}
.control
set num_threads=1
noise v(outp,outn) vs lin 5 2.2e9 2.6e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end

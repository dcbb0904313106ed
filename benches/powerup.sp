GIBAT powerup: supply ramp at maximum gain, start-up and settled currents
* vdd ramps from 0 to its corner value in 1 us (the pins, driven from the same supply,
* ramp with it) and holds to 12 us; no tone. Written at a fixed 2 ns grid to
* powerup.txt: the supply current, the VGA core's, the followers' and the bias
* block's currents (read across their estimated 0.5 ohm ground straps in gibat.spice),
* the constant-gm core's current (across its resistor RS), the start-up device's
* (across its sense resistor) and the replica stack's (the loop that sets vbn).
* benches/powerup_post.py prints idd_ma, t_start_us, overshoot_pct and, unlocked,
* the block currents, the start-up device's settled current and the VGA core's peak.
.include spice/gibat.spice
.include benches/fixture.inc
Vdd  vdd  0 pwl(0 0 1u {vdd})
Vs   ep   en dc 0
Vrng prng 0 pwl(0 0 1u {vdd})
Vg3  pg3  0 pwl(0 0 1u {vdd})
Vg2  pg2  0 pwl(0 0 1u {vdd})
Vg1  pg1  0 pwl(0 0 1u {vdd})
Vg0  pg0  0 pwl(0 0 1u {vdd})
.control
set num_threads=1
save i(vdd) v(xdut.vss_vga) v(xdut.vss_sf) v(xdut.vss_bias) v(xdut.xbias.ns)
+ v(xdut.xbias.su_a) v(xdut.xbias.su_b) @m.xdut.xbias.xmrg.msky130_fd_pr__nfet_01v8[id]
tran 2n 12u 0 10n uic
linearize
let idd   = -i(vdd)
let icore = v(xdut.vss_vga)/0.5
let isf   = v(xdut.vss_sf)/0.5
let ibias = v(xdut.vss_bias)/0.5
* constant-gm core: the voltage on its 3.7 kohm res_high_po (only its ratio to the
* settled value is used, so the resistor corner drops out)
let icgm  = v(xdut.xbias.ns)/3.7k
* start-up device: across its 1.02 kohm res_generic_po sense resistor
let isu   = v(xdut.xbias.su_a, xdut.xbias.su_b)/1.02k
* the replica loop's own current: the replica stack's gm nfet
let irep  = @m.xdut.xbias.xmrg.msky130_fd_pr__nfet_01v8[id]
wrdata powerup.txt idd icore isf ibias icgm isu irep
.endc
.end

GIBAT powerup: supply ramp at maximum gain
.include spice/gibat.spice
.include benches/fixture.inc
* 1 us ramp; the pins ramp with vdd; no tone
Vdd  vdd  0 pwl(0 0 1u {vdd})
Vs   ep   en dc 0
Vrng prng 0 pwl(0 0 1u {vdd})
Vg3  pg3  0 pwl(0 0 1u {vdd})
Vg2  pg2  0 pwl(0 0 1u {vdd})
Vg1  pg1  0 pwl(0 0 1u {vdd})
Vg0  pg0  0 pwl(0 0 1u {vdd})
* enabled with the supply, nominal band code
Ven  pen  0 pwl(0 0 1u {vdd})
Vb2  pb2  0 pwl(0 0 1u {vdd})
Vb1  pb1  0 0
Vb0  pb0  0 0
.control
set num_threads=1
save i(vdd) v(xdut.vss_vga) v(xdut.vss_sf) v(xdut.vss_bias) v(xdut.xbias.ns)
+ v(xdut.xbias.su_a) v(xdut.xbias.su_b)
+ @m.xdut.xbias.xpbg.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xpcg.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xncl.msky130_fd_pr__nfet_01v8[id]
tran 2n 12u 0 10n uic
linearize
let idd   = -i(vdd)
* blocks, across their 0.5 ohm ground straps
let icore = v(xdut.vss_vga)/0.5
let isf   = v(xdut.vss_sf)/0.5
let ibias = v(xdut.vss_bias)/0.5
* constant-gm core: only its ratio to the settled value is used
let icgm  = v(xdut.xbias.ns)/3.7k
* start-up device, 1.02 kohm sense
let isu   = v(xdut.xbias.su_a, xdut.xbias.su_b)/1.02k
* replica half (drawn in the core): what rd passes on, PBG's current less the fold's
let irep  = @m.xdut.xbias.xpbg.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xbias.xpcg.msky130_fd_pr__pfet_01v8[id]
* vbn clamp
let ihold = @m.xdut.xbias.xncl.msky130_fd_pr__nfet_01v8[id]
wrdata powerup.txt idd icore isf ibias icgm isu irep ihold
.endc
.end

GIBAT stages: gain of each block at maximum gain, 2.4 GHz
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
ac lin 1 2.4e9 2.4e9
let att  = db(v(xdut.ap,xdut.an)/v(inp,inn))
let cpl  = db(v(xdut.xvga.gp,xdut.xvga.gn)/v(xdut.ap,xdut.an))
let core = db(v(xdut.op,xdut.on)/v(xdut.xvga.gp,xdut.xvga.gn))
let sf   = db(v(outp,outn)/v(xdut.op,xdut.on))
let tot  = db(v(outp,outn)/v(inp,inn))
echo "att_db = $&att"
echo "cpl_db = $&cpl"
echo "core_db = $&core"
echo "sf_db = $&sf"
echo "total_db = $&tot"
.endc
.end

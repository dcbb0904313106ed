* stress reader on ngspice's own output: two sines, one time column (wr_singlescale)
Va a 0 sin(0.35 0.8 1e9)
Vb b 0 sin(1.8 0.5 1e9 0 0 90)
.control
set wr_singlescale
tran 5p 4n 0 5p
wrdata stress_wave.txt v(a) v(b)
.endc
.end

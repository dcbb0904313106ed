RC low-pass for the reader's test: R = 1 kohm, C = 1.5915494309 pF, fc = 100 MHz
Vin in 0 dc 0 ac 0.5
R1 in out 1k
C1 out 0 1.5915494309p
.control
set num_threads=1
ac lin 10 100e6 1e9
wrdata rc_ngspice.txt v(out) v(in)
.endc
.end

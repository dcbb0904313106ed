Divider for the operating-point reader's test: 1 V over 1 kohm and 3 kohm
.options savecurrents
V1 in 0 dc 1
R1 in mid 1k
R2 mid 0 3k
.control
set num_threads=1
set filetype=ascii
op
write divider_op.raw
.endc
.end

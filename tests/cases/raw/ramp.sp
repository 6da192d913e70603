ramp for the binary raw-file test
V1 in 0 PWL(0 0 1n 1 2n 1)
R1 in 0 1k
.control
set num_threads=1
set filetype=binary
tran 0.1n 2n
write ramp_binary.raw v(in)
.endc
.end

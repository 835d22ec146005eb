RC step written as binary and ascii raw files
V1 in 0 pwl(0 0 1n 1 10u 1)
R1 in out 1k
C1 out 0 1n
.option method=trap
.control
set num_threads=1
tran 10n 5u
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw v(out) i(v1) v(in)
.endc
.end

RC step for the raw reader tests
V1 in 0 PULSE(0 1 1u 100n 100n 5u 20u)
R1 in out 1k
C1 out 0 1n
.control
set filetype=binary
tran 50n 40u
write rc_step.raw v(out) i(V1)
.endc
.end

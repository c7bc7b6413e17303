rc step for the raw-file reader tests
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 5n
write rc_step.raw v(in) v(out)
.endc
.end

cunning_hold droop over 1 us of forced hold

.include harness.inc
.param vdd=1.8

* track +full scale, then -full scale once forced hold is in force
vinp    sourcep   0  pwl(0 0.55 100n 0.55 100.5n 0.05)
vinn    sourcen   0  pwl(0 0.05 100n 0.05 100.5n 0.55)
vtrack  track_on  0  0

* the tester raises hold_on at 53 ns, in mid-hold, through its own drive, once
* th_clock has flushed its start state and tracked +full scale
vholdsrc holdsrc  0  pwl(0 0 53n 0 53.5n {vdd})
rhold   holdsrc   hold_on  1k

* window from 200.25 ns to 1200.25 ns
.tran 50p 1215n
.control
save v(vdd) v(clk) v(sourcep) v(sourcen) v(outp) v(outn)
run
write droop.raw v(vdd) v(clk) v(sourcep) v(sourcen) v(outp) v(outn)
.endc
.end

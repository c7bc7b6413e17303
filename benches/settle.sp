cunning_hold settling of a full-scale step on the hold capacitors

.include harness.inc
.param vdd=1.8

* full-scale steps in mid-hold, one each way, two holds apart, after the
* four clock periods that th_clock needs to flush its start state
vinp    sourcep   0  pwl(0 0.05 49.5n 0.05 49.6n 0.55 69.5n 0.55 69.6n 0.05)
vinn    sourcen   0  pwl(0 0.55 49.5n 0.55 49.6n 0.05 69.5n 0.05 69.6n 0.55)
vtrack  track_on  0  0
vhold   hold_on   0  0

* The step follows the truncation error up to 50 ps. Steps of up to 1 ns
* moved the exit from the 1 mV band by 9 ps.
.tran 5p 80n 0 50p
.control
save v(vdd) v(clk) v(sourcep) v(sourcen) v(xdut.hold_p) v(xdut.hold_n)
run
write settle.raw v(vdd) v(clk) v(sourcep) v(sourcen) v(xdut.hold_p) v(xdut.hold_n)
.endc
.end

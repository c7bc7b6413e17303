cunning_hold_pair crosstalk of one channel's output step into the other's hold

.include pair_harness.inc
.param vdd=1.8

* kick = 1: the step run, kick = 0: the still run
.param kick=1
.param away_hi={0.55 - 0.5 * kick}
.param away_lo={0.05 + 0.5 * kick}

* +0.5 V differential, then -0.5 V from 89.5 ns
* In the step run the input lies a full scale away for the track phases that
* end at 57.05 and 107.05 ns, so that channel holds an older sample and steps
* back while the next edge's channel holds: upwards for the victim sampled at
* 67.05 ns and downwards for the one sampled at 117.05 ns, one of each
* channel. Every change falls in a low half of clk, where neither channel
* tracks, and the input then stays put until the victim's read 15 ns after
* its edge.
vinp    sourcep   0  pwl(0 0.55  49.5n 0.55  49.7n {away_hi}  59.5n {away_hi}  59.7n 0.55
+                        89.5n 0.55  89.7n 0.05
+                        99.5n 0.05  99.7n {away_lo}  109.5n {away_lo}  109.7n 0.05)
vinn    sourcen   0  pwl(0 0.05  49.5n 0.05  49.7n {away_lo}  59.5n {away_lo}  59.7n 0.05
+                        89.5n 0.05  89.7n 0.55
+                        99.5n 0.55  99.7n {away_hi}  109.5n {away_hi}  109.7n 0.55)
vtrack  track_on  0  0
vhold   hold_on   0  0

* the second victim is read just before the rising edge at 132.05 ns
* At tt_027C_1v80, steps of up to 100 ps read 0.012 mV and of 50 ps under
* 0.001 mV. The runs differ by their steps alone to about 0.01 mV at
* reltol=1e-4, against 0.25 mV.
.tran 100p 133n
.control
save v(vdd) v(clk) v(newest_b) v(sourcep) v(sourcen) v(outpa) v(outna) v(outpb) v(outnb)
run
write pair_crosstalk_step.raw v(vdd) v(clk) v(newest_b) v(sourcep) v(sourcen) v(outpa) v(outna) v(outpb) v(outnb)
alterparam kick=0
reset
run
write pair_crosstalk_still.raw v(vdd) v(clk) v(newest_b) v(sourcep) v(sourcen) v(outpa) v(outna) v(outpb) v(outnb)
.endc
.end

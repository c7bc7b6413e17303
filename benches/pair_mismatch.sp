cunning_hold_pair skew, gain and offset of channel A against B

.include pair_harness.inc
.param vdd=1.8

* 1.0 Vppd at 4/5 of the channel rate, so five samples of a channel fall at
* five phases 72 degrees apart
vinp    sourcep   0  sin(0.3  0.25 40meg 0 0 40)
vinn    sourcen   0  sin(0.3 -0.25 40meg 0 0 40)
vtrack  track_on  0  0
vhold   hold_on   0  0

* 4 samples left out and 5 a channel fitted
* The last sample is read at the end of its hold, just before the rising edge
* at 152.05 ns. With nominal devices at tt_027C_1v80, steps of up to 50 ps
* moved skew by 0.08 ps, gain by 0.004 % and offset by 0.02 mV from those of
* 100 ps.
.tran 100p 153n
.control
save v(vdd) v(clk) v(newest_b) v(sourcep) v(sourcen) v(outpa) v(outna) v(outpb) v(outnb)
run
write pair_mismatch.raw v(vdd) v(clk) v(newest_b) v(sourcep) v(sourcen) v(outpa) v(outna) v(outpb) v(outnb)
.endc
.end

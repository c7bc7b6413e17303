cunning_hold_pair SFDR of the interleaved outputs at 61/128 of the clock, 1.0 Vppd

.include pair_harness.inc
.param vdd=1.8

* exactly 61/128 x 100 MHz, so 128 samples hold 61 whole cycles
vinp    sourcep   0  sin(0.3  0.25 47.65625meg)
vinn    sourcen   0  sin(0.3 -0.25 47.65625meg)
vtrack  track_on  0  0
vhold   hold_on   0  0

* 4 warm-up samples and 128 interleaved samples, 64 a channel
* Each sample is read at the end of its channel's hold, 15 ns after its edge,
* so the run ends just after the rising edge at 1332.05 ns. At tt_027C_1v80,
* steps of up to 50 ps read 0.11 dB above those of 100 ps.
.tran 100p 1333n
.control
save v(vdd) v(clk) v(newest_b) v(outpa) v(outna) v(outpb) v(outnb) i(vsup)
run
write pair_sfdr.raw v(vdd) v(clk) v(newest_b) v(outpa) v(outna) v(outpb) v(outnb) i(vsup)
.endc
.end

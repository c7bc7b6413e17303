cunning_hold SFDR at 61/128 of the clock, 1.0 Vppd

.include harness.inc
.param vdd=1.8

* exactly 61/128 x 100 MHz, so 128 samples hold 61 whole cycles
vinp    sourcep   0  sin(0.3  0.25 47.65625meg)
vinn    sourcen   0  sin(0.3 -0.25 47.65625meg)
vtrack  track_on  0  0
vhold   hold_on   0  0

* 3 warm-up holds, as th_clock's start state is flushed by three falling
* edges, and 128 held samples
* Steps of up to 100 ps on KLU read 0.14 and 0.39 dB below 10 ps steps at
* tt_027C_1v80 and ss_100C_1v71_rhi, on the low side, in about 80 % of the
* run time of 50 ps steps.
.tran 100p 1313n
.control
save v(vdd) v(clk) v(outp) v(outn)
run
write sfdr.raw v(vdd) v(clk) v(outp) v(outn)
.endc
.end

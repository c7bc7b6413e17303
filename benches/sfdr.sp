cunning_hold SFDR at 61/128 of the clock, 1.0 Vppd

.include harness.inc
.param vdd=1.8

* exactly 61/128 x 100 MHz, so 128 samples hold 61 whole cycles
vinp    sourcep   0  sin(0.3  0.25 47.65625meg)
vinn    sourcen   0  sin(0.3 -0.25 47.65625meg)
vtrack  track_on  0  0
vhold   hold_on   0  0

* 8 warm-up holds and 128 held samples
* A 50 ps step lies within 1 dB of a 10 ps step at tt, at a fifth of the run time.
.tran 50p 1363n
.control
save v(vdd) v(clk) v(outp) v(outn)
run
write sfdr.raw v(vdd) v(clk) v(outp) v(outn)
.endc
.end

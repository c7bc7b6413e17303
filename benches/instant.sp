cunning_hold sampling instant from a 25 MHz tone, 1.0 Vppd

.include harness.inc
.param vdd=1.8

* 25 MHz, four clock periods, starting on a rising zero crossing at the
* falling clk edge of 7.05 ns, so the falling edges meet rising and falling
* zero crossings and both peaks in turn
vinp    sourcep   0  sin(0.3  0.25 25meg 7.05n)
vinn    sourcen   0  sin(0.3 -0.25 25meg 7.05n)
vtrack  track_on  0  0
vhold   hold_on   0  0

* three warm-up holds, one left out and a whole tone period of four held
* samples, the last ending at 82.05 ns
.tran 10p 82.5n 0 20p
.control
save v(vdd) v(clk) v(sourcep) v(sourcen) v(outp) v(outn)
run
write instant.raw v(vdd) v(clk) v(sourcep) v(sourcen) v(outp) v(outn)
.endc
.end

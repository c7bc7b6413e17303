cunning_hold differential offset with zero input

.include harness.inc
.param vdd=1.8

vinp    sourcep   0  0.3
vinn    sourcen   0  0.3
vtrack  track_on  0  0
vhold   hold_on   0  0

* four warm-up holds and two samples, the last ending at 62.05 ns
* The step follows the truncation error and may reach 1 ns where nothing
* moves.
.tran 20p 62.5n 0 1n
.control
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn)
run
write offset.raw v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn)
.endc
.end

cunning_hold differential offset with zero input

.include harness.inc
.param vdd=1.8

vinp    sourcep   0  0.3
vinn    sourcen   0  0.3
vtrack  track_on  0  0
vhold   hold_on   0  0

* four warm-up holds and four samples
.tran 20p 92n
.control
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn)
run
write offset.raw v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn)
.endc
.end

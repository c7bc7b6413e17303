cunning_hold hold-mode feedthrough in forced hold

.include harness.inc
.param vdd=1.8

vinp    sourcep   0  sin(0.3  0.25 47.65625meg)
vinn    sourcen   0  sin(0.3 -0.25 47.65625meg)
vtrack  track_on  0  0

* forced hold from the start, through the tester's drive
vholdsrc holdsrc  0  {vdd}
rhold   holdsrc   hold_on  1k

* six warm-up periods and 32 samples
* The step follows the truncation error and may reach 1 ns where nothing
* moves.
.tran 50p 382n 0 1n
.control
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn)
run
write feedthrough.raw v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn)
.endc
.end

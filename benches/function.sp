cunning_hold function with a non-monotonic staircase

.include harness.inc
.param vdd=1.8

* differential staircase, changing in mid-hold (2.5 ns after each falling edge)
vinp    sourcep   0  pwl(0 0.3 9.5n 0.3 9.6n 0.5 19.5n 0.5 19.6n 0.15 29.5n 0.15 29.6n 0.45
+                        39.5n 0.45 39.6n 0.05 49.5n 0.05 49.6n 0.35 59.5n 0.35 59.6n 0.55
+                        69.5n 0.55 69.6n 0.2 79.5n 0.2 79.6n 0.4 89.5n 0.4 89.6n 0.1)
vinn    sourcen   0  pwl(0 0.3 9.5n 0.3 9.6n 0.1 19.5n 0.1 19.6n 0.45 29.5n 0.45 29.6n 0.15
+                        39.5n 0.15 39.6n 0.55 49.5n 0.55 49.6n 0.25 59.5n 0.25 59.6n 0.05
+                        69.5n 0.05 69.6n 0.4 79.5n 0.4 79.6n 0.2 89.5n 0.2 89.6n 0.5)
vtrack  track_on  0  0
vhold   hold_on   0  0

* six holds after the warm-up, the last ending at 102.05 ns
* The step follows the truncation error and may reach 1 ns where nothing
* moves. At the default trtol of 7 the gain at ff_100C_1v89_rlo moved by
* 0.0001 from that of 10 ps steps, and at trtol=1 by 0.00007.
.options trtol=1
.tran 10p 102.5n 0 1n
.control
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn)
run
write function.raw v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn)
.endc
.end

cunning_hold_pair forced hold from normal mode and from continuous track, both flop states

.include pair_harness.inc
.param vdd=1.8

* 0.4 V differential, constant
vinp    sourcep   0  0.5
vinn    sourcen   0  0.1

* mode requests through the tester's own drive
* Each channel's normal sample is read before the first request. Forced hold
* is then entered from normal mode at the edges at 97.05 and 177.05 ns, and
* from continuous track at 327.05 and 467.05 ns. The channel flop stands
* still in forced hold and in continuous track, and advances 3 and 7 times
* between the two entries of each kind, so each kind meets both states of
* newest_b. At 274.6 and 414.6 ns track_on falls and hold_on rises together,
* as the controller changes both lines at one tck edge. The last forced hold
* runs to the end.
vholdsrc holdsrc  0  pwl(0 0  74.6n 0  75.1n {vdd}  124.6n {vdd}  125.1n 0
+                        154.6n 0  155.1n {vdd}  204.6n {vdd}  205.1n 0
+                        274.6n 0  275.1n {vdd}  344.6n {vdd}  345.1n 0
+                        414.6n 0  415.1n {vdd})
rhold   holdsrc   hold_on   1k
vtracksrc tracksrc 0 pwl(0 0  234.6n 0  235.1n {vdd}  274.6n {vdd}  275.1n 0
+                        374.6n 0  375.1n {vdd}  414.6n {vdd}  415.1n 0)
rtrack  tracksrc  track_on  1k

* The step follows the truncation error and may reach 1 ns in the settled
* stretches. At tt_027C_1v80 the default trtol read 0.011 mV and trtol=1
* 0.004 mV, against 1 mV, in about 60 % of the run time.
.tran 10p 503n 0 1n
.control
save v(vdd) v(clk) v(newest_b) v(holdsrc) v(ack_hold) v(ack_track) v(xdut.phi_a) v(xdut.phi_b) v(outpa) v(outna) v(outpb) v(outnb)
run
write pair_forced_hold.raw v(vdd) v(clk) v(newest_b) v(holdsrc) v(ack_hold) v(ack_track) v(xdut.phi_a) v(xdut.phi_b) v(outpa) v(outna) v(outpb) v(outnb)
.endc
.end

cunning_hold forced hold entered from normal mode and from continuous track

.include harness.inc
.param vdd=1.8

* 0.4 V differential, constant
vinp    sourcep   0  0.5
vinn    sourcen   0  0.1

* mode requests through the tester's own drive
* Normal samples once th_clock has flushed its start state, forced hold from
* 84.6 ns (a track phase) to 173.7 ns, continuous track from 223.4 ns. At
* 308.9 ns (a hold phase) track_on falls and hold_on rises together, as the
* controller changes both lines at one tck edge.
vholdsrc holdsrc  0  pwl(0 0 84.6n 0 85.1n {vdd} 173.7n {vdd} 174.2n 0 308.9n 0 309.4n {vdd})
rhold   holdsrc   hold_on  1k
vtracksrc tracksrc 0 pwl(0 0 223.4n 0 223.9n {vdd} 308.9n {vdd} 309.4n 0)
rtrack  tracksrc  track_on 1k

* The step follows the truncation error at trtol=1 and may reach 1 ns in the
* settled stretches. The held values then differ from those of 10 ps steps by
* a few uV, as much as a change of linear solver alone gives. At the default
* trtol of 7 the error at ff_000C_1v89_rlo read 0.046 mV.
.options trtol=1
.tran 10p 425n 0 1n
.control
save v(vdd) v(clk) v(holdsrc) v(ack_hold) v(ack_track) v(xdut.phi) v(outp) v(outn)
run
write forced_hold.raw v(vdd) v(clk) v(holdsrc) v(ack_hold) v(ack_track) v(xdut.phi) v(outp) v(outn)
.endc
.end

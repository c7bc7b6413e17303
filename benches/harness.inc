* ------------------------------------------------------------------------
* harness.inc    supply, clock, loads and the track-and-hold
* ------------------------------------------------------------------------

.include ../circuits/cunning_hold.spice

* KLU solver
* KLU runs these transient decks about a fifth faster than Sparse. It breaks
* .noise, so a noise deck must not include this file.
.options klu

* supply
vsup    vdd       0  {vdd}

* clock, 100 MHz through 50 ohm, track while high
vclock  clocksrc  0  pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclock  clocksrc  clk  50

* inputs through 50 ohm
rinp    sourcep   inp  50
rinn    sourcen   inn  50

* track-and-hold with its next stage and the tester
xdut    vdd 0 inp inn outp outn clk track_on hold_on ack_track ack_hold out_sel bias_sel
+       test_p test_n test_i  cunning_hold
cloadp  outp      0  200f
cloadn  outn      0  200f
ctestp  test_p    0  20p
ctestn  test_n    0  20p
vtesti  test_i    0  0.45
cackt   ack_track 0  10f
cackh   ack_hold  0  10f

* test-mode selects off
vout    out_sel   0  0
vbias   bias_sel  0  0

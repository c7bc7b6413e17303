* ------------------------------------------------------------------------
* pair_harness.inc    supply, clock, loads and the interleaved pair
* ------------------------------------------------------------------------

.include ../circuits/cunning_hold_pair.spice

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

* interleaved pair with the next stage on each output
xdut    vdd 0 inp inn outpa outna outpb outnb clk track_on hold_on ack_track ack_hold
+       newest_b  cunning_hold_pair
cloadpa outpa     0  200f
cloadna outna     0  200f
cloadpb outpb     0  200f
cloadnb outnb     0  200f
cackt   ack_track 0  10f
cackh   ack_hold  0  10f
cnewest newest_b  0  10f

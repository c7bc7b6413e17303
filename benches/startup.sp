cunning_hold bias start-up on a supply ramp

.param vdd=1.8

* ramped supplies, the followers on their own so that their current can be read
vbias   vddb     0  dc {vdd}  pwl(0 0 {ramp_us*1u} {vdd})
vfol    vddf     0  dc {vdd}  pwl(0 0 {ramp_us*1u} {vdd})

* hold nodes at the input common mode
vcm     cm       0  0.3
rholdp  cm       hold_p  50
rholdn  cm       hold_n  50

* tester forcing the test-current pin
vtesti  itest    0  0.45

xbias   vddb 0 vbp vbpc itest  th_bias
xfol    vddf 0 hold_p hold_n vbp vbpc outp outn  th_follower
cloadp  outp     0  200f
cloadn  outn     0  200f

* The operating point comes first, with both supplies at their dc value of vdd,
* because it is the live value the ramped run must settle to.
.tran 10n {ramp_us*1u + 5u} 0 20n
.control
save v(vddf) i(vbias) i(vfol)
op
write startup_op.raw i(vbias) i(vfol)
run
write startup.raw time v(vddf) i(vbias) i(vfol)
.endc
.end

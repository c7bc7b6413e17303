cunning_hold_pair bias start-up on a supply ramp, four followers

.param vdd=1.8

* ramped supplies, each channel's followers on their own so that their
* currents can be read
vbias   vddb     0  dc {vdd}  pwl(0 0 {ramp_us*1u} {vdd})
vfola   vddfa    0  dc {vdd}  pwl(0 0 {ramp_us*1u} {vdd})
vfolb   vddfb    0  dc {vdd}  pwl(0 0 {ramp_us*1u} {vdd})

* hold nodes at the input common mode
vcm     cm       0  0.3
rholdpa cm       hold_pa  50
rholdna cm       hold_na  50
rholdpb cm       hold_pb  50
rholdnb cm       hold_nb  50

* tester forcing the test-current pin
vtesti  itest    0  0.45

xbias   vddb 0 vbp vbpc itest  th_bias
xfola   vddfa 0 hold_pa hold_na vbp vbpc outpa outna  th_follower
xfolb   vddfb 0 hold_pb hold_nb vbp vbpc outpb outnb  th_follower
cloadpa outpa    0  200f
cloadna outna    0  200f
cloadpb outpb    0  200f
cloadnb outnb    0  200f

* wiring of vbp and vbpc to both channels, as the pair's top level
cwvbp   vbp      0  45f
cwvbpc  vbpc     0  45f

* The operating point comes first, with every supply at its dc value of vdd,
* because it is the live value the ramped run must settle to.
.tran 10n {ramp_us*1u + 5u} 0 20n
.control
save v(vddfa) i(vfola) i(vfolb)
op
write pair_startup_op.raw i(vfola) i(vfolb)
run
write pair_startup.raw time v(vddfa) i(vfola) i(vfolb)
.endc
.end

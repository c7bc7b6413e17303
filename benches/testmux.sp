cunning_hold test-pin transmission gates, on-resistance over the output range

.param vdd=1.8

* out_sel asserted, bias copy off
vsup    vdd      0  {vdd}
vout    out_sel  0  {vdd}
vbias   bias_sel 0  0
vitest  itest    0  0.45
vtesti  test_i   0  0.45

* both outputs swept together, each test pin 10 mV above its output
vlevel  level    0  1.0
vop     level    outp    0
von     level    outn    0
vtp     test_p   level   0.01
vtn     test_n   level   0.01

xmux    vdd 0 outp outn itest out_sel bias_sel test_p test_n test_i  th_testmux

* 0.4 to 1.6 V covers the held outputs at every corner with margin
.control
dc vlevel 0.4 1.6 0.01
let ron_p = 0.01 / abs(i(vtp))
let ron_n = 0.01 / abs(i(vtn))
let ron_p_ohm = vecmax(ron_p)
let ron_n_ohm = vecmax(ron_n)
let ron_ohm = max(ron_p_ohm, ron_n_ohm)
print ron_p_ohm ron_n_ohm ron_ohm
.endc
.end

th_sampler switch on-resistance over the input range at the end of track

.param vdd=1.8

* supply and ideal complementary clocks, track while phi is high
vsup    vdd       0  {vdd}
vphi    phi       0  pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vphib   phib      0  pulse({vdd} 0 2n 100p 100p 4.9n 10n)
vct     ct        0  0

* input staircase, one level a track phase after two warm-up phases, the
* negative side in the reverse order; each level changes in mid-hold
vinp    inp       0  pwl(0 0.3 19.5n 0.3 19.6n 0.05 29.5n 0.05 29.6n 0.15 39.5n 0.15 39.6n 0.25
+                        49.5n 0.25 49.6n 0.35 59.5n 0.35 59.6n 0.45 69.5n 0.45 69.6n 0.55)
vinn    inn       0  pwl(0 0.3 19.5n 0.3 19.6n 0.55 29.5n 0.55 29.6n 0.45 39.5n 0.45 39.6n 0.35
+                        49.5n 0.35 49.6n 0.25 59.5n 0.25 59.6n 0.15 69.5n 0.15 69.6n 0.05)

* 50 uA drawn from each hold node while tracking, off in hold
vsensep hold_p    sinkp  0
vsensen hold_n    sinkn  0
isinkp  sinkp     0  pulse(0 50u 2.5n 100p 100p 4.4n 10n)
isinkn  sinkn     0  pulse(0 50u 2.5n 100p 100p 4.4n 10n)

xdut    vdd 0 inp inn phi phib ct hold_p hold_n  th_sampler

.tran 10p 80n
.control
save v(vdd) v(phi) v(inp) v(inn) v(hold_p) v(hold_n) i(vsensep) i(vsensen)
run
write ron.raw v(vdd) v(phi) v(inp) v(inn) v(hold_p) v(hold_n) i(vsensep) i(vsensen)
.endc
.end

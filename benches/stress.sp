cunning_hold device stress through steps and mode changes

.include harness.inc
.param vdd=1.8

* full-scale steps before track, in forced hold and in continuous track
vinp    sourcep   0  pwl(0 0.05 29.5n 0.05 29.6n 0.55 49.5n 0.55 49.6n 0.05 89.5n 0.05 89.6n 0.55
+                        169.5n 0.55 169.6n 0.05 229.5n 0.05 229.6n 0.55)
vinn    sourcen   0  pwl(0 0.55 29.5n 0.55 29.6n 0.05 49.5n 0.05 49.6n 0.55 89.5n 0.55 89.6n 0.05
+                        169.5n 0.05 169.6n 0.55 229.5n 0.55 229.6n 0.05)

* forced hold from 53 ns to 103 ns, continuous track from 133 ns to 183 ns
vholdsrc holdsrc  0  pwl(0 0 53n 0 53.5n {vdd} 103n {vdd} 103.5n 0)
rhold   holdsrc   hold_on  1k
vtracksrc tracksrc 0 pwl(0 0 133n 0 133.5n {vdd} 183n {vdd} 183.5n 0)
rtrack  tracksrc  track_on 1k

* The peaks are bumps a few hundred ps wide after the clk edges, and steps of
* up to 20 ps read them within 1 mV of 10 ps steps.
.tran 10p 245n 0 20p
.control
run
write stress.raw all
.endc
.end

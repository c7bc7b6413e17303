cunning_hold noise of the hold capacitors and the followers, estimated by .noise

.param vdd=1.8

* supply and inputs at the common mode through 50 ohm
vsup    vdd       0  {vdd}
vinp    sourcep   0  0.3  ac 1
vinn    sourcen   0  0.3
rinp    sourcep   inp  50
rinn    sourcen   inn  50

* sampler held in track by static continuous-track levels
* The clock block is left out: its flops have no defined DC state, and .noise
* needs one. Continuous track drives the switch gates statically from vdd,
* so the hold nodes see the on-resistance that tracks them.
vphi    phi       0  {vdd}
vphib   phib      0  0
vct     ct        0  {vdd}

* track-and-hold blocks, wiring and loads as in the top level
xsampler  vdd 0 inp inn phi phib ct hold_p hold_n                 th_sampler
xfollower vdd 0 hold_p hold_n vbp vbpc outp outn                  th_follower
xbias     vdd 0 vbp vbpc itest                                    th_bias
vtesti    itest     0  0.45
cwholdp   hold_p    0  15f
cwholdn   hold_n    0  15f
cwvbp     vbp       0  25f
cwvbpc    vbpc      0  25f
cwoutp    outp      0  12f
cwoutn    outn      0  12f
cloadp    outp      0  200f
cloadn    outn      0  200f

* poly resistor alone into 1 pF, whose integrated noise must be kT/C
vpoly   polysrc   0  0.3
xrpoly  polysrc   polyout  0  sky130_fd_pr__res_high_po  w=2.85  l=60
cpoly   polyout   0  1p

* each noise run's integrated contributions go to a file of their own
.control
op
print i(vsup) > op.txt
noise v(polyout) vinp dec 20 1k 100g 1
print all > poly.noise
destroy all
noise v(hold_p) vinp dec 20 1k 100g 1
print all > hold_p.noise
destroy all
noise v(hold_n) vinp dec 20 1k 100g 1
print all > hold_n.noise
destroy all
noise v(hold_p, hold_n) vinp dec 20 1k 100g 1
print all > hold_diff.noise
destroy all
noise v(outp) vinp dec 20 1k 100g 1
print all > out_p.noise
destroy all
noise v(outn) vinp dec 20 1k 100g 1
print all > out_n.noise
destroy all
noise v(outp, outn) vinp dec 20 1k 100g 1
print all > out_diff.noise
.endc
.end

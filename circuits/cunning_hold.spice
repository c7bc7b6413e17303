* ------------------------------------------------------------------------
* cunning_hold.spice    track-and-hold top level
* ------------------------------------------------------------------------

.subckt cunning_hold vdd vss inp inn outp outn clk track_on hold_on ack_track ack_hold
+ out_sel bias_sel test_p test_n test_i

xsampler   vdd vss inp inn phi phib ct hold_p hold_n                 th_sampler
xfollower  vdd vss hold_p hold_n vbp vbpc outp outn                  th_follower
xbias      vdd vss vbp vbpc itest                                    th_bias
xclock     vdd vss clk track_on hold_on phi phib ct ack_track ack_hold  th_clock
xtestmux   vdd vss outp outn itest out_sel bias_sel test_p test_n test_i  th_testmux

* estimated wiring between blocks
* phi and phib run across both sides of the sampler to keep one driver for both
cwphi      phi     vss  20f
cwphib     phib    vss  20f
cwct       ct      vss  8f
cwholdp    hold_p  vss  15f
cwholdn    hold_n  vss  15f
cwvbp      vbp     vss  25f
cwvbpc     vbpc    vss  25f
cwoutp     outp    vss  12f
cwoutn     outn    vss  12f
cwitest    itest   vss  10f

.ends cunning_hold

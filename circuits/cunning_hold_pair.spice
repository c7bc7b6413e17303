* ------------------------------------------------------------------------
* cunning_hold_pair.spice    two-way interleaved track-and-hold top level
* ------------------------------------------------------------------------

.subckt cunning_hold_pair vdd vss inp inn outpa outna outpb outnb clk track_on hold_on
+ ack_track ack_hold newest_b

* channel A
xsamplera  vdd vss inp inn phi_a phib_a ct_a hold_pa hold_na           th_sampler
xfollowera vdd vss hold_pa hold_na vbp vbpc outpa outna                th_follower

* channel B
xsamplerb  vdd vss inp inn phi_b phib_b ct_b hold_pb hold_nb           th_sampler
xfollowerb vdd vss hold_pb hold_nb vbp vbpc outpb outnb                th_follower

* shared bias and clock
* itest has no test mux to go to in the pair, so it is left on its wire
xbias      vdd vss vbp vbpc itest                                      th_bias
xclock     vdd vss clk track_on hold_on phi_a phib_a ct_a phi_b phib_b ct_b
+          ack_track ack_hold newest_b                                 th_pair_clock

* estimated wiring between blocks
* phi and phib of each channel run across both sides of its own sampler
cwphia     phi_a    vss  20f
cwphiba    phib_a   vss  20f
cwcta      ct_a     vss  8f
cwholdpa   hold_pa  vss  15f
cwholdna   hold_na  vss  15f
cwoutpa    outpa    vss  12f
cwoutna    outna    vss  12f

cwphib     phi_b    vss  20f
cwphibb    phib_b   vss  20f
cwctb      ct_b     vss  8f
cwholdpb   hold_pb  vss  15f
cwholdnb   hold_nb  vss  15f
cwoutpb    outpb    vss  12f
cwoutnb    outnb    vss  12f

* vbp and vbpc reach all four followers
cwvbp      vbp      vss  45f
cwvbpc     vbpc     vss  45f
cwitest    itest    vss  10f

.ends cunning_hold_pair

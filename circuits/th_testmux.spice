* ------------------------------------------------------------------------
* th_testmux.spice    test-pin transmission gates and their enables
* ------------------------------------------------------------------------

.subckt th_testmux vdd vss outp outn itest out_sel bias_sel test_p test_n test_i

* enable inverters
xoutn   out_selb  out_sel   vss    vss   sky130_fd_pr__nfet_01v8  w=0.65  l=0.15
+ as=0.19  ad=0.19  ps=1.88  pd=1.88
xoutp   out_selb  out_sel   vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.3   l=0.15
+ as=0.38  ad=0.38  ps=3.18  pd=3.18
xbiasn  bias_selb bias_sel  vss    vss   sky130_fd_pr__nfet_01v8  w=0.65  l=0.15
+ as=0.19  ad=0.19  ps=1.88  pd=1.88
xbiasp  bias_selb bias_sel  vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.3   l=0.15
+ as=0.38  ad=0.38  ps=3.18  pd=3.18

* held outputs to the tester
* lvt on both halves: with the plain devices both were nearly off in mid-range at
* ss, 0 C, 1.71 V (22 kohm at 1.0 V). 8 um / 16 um keeps every corner under
* 1 kohm from 0.4 to 1.6 V, so 20 pF on a tester pin settles to 1 mV in 0.2 us.
xtpn    test_p    out_sel   outp   vss   sky130_fd_pr__nfet_01v8_lvt  w=8  l=0.15
+ as=2.32  ad=2.32  ps=16.58  pd=16.58
xtpp    test_p    out_selb  outp   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16  l=0.35
+ as=4.64  ad=4.64  ps=32.58  pd=32.58
xtnn    test_n    out_sel   outn   vss   sky130_fd_pr__nfet_01v8_lvt  w=8  l=0.15
+ as=2.32  ad=2.32  ps=16.58  pd=16.58
xtnp    test_n    out_selb  outn   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16  l=0.35
+ as=4.64  ad=4.64  ps=32.58  pd=32.58

* bias copy to the tester
* the tester forces 0 to 0.9 V, where the NMOS half carries most of the current
xtin    test_i    bias_sel  itest  vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15
+ as=1.16  ad=1.16  ps=8.58  pd=8.58
xtip    test_i    bias_selb itest  vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15
+ as=2.32  ad=2.32  ps=16.58 pd=16.58

* estimated wiring
cwsel   out_selb  vss  3f
cwbsel  bias_selb vss  3f

.ends th_testmux

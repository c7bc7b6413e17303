* ------------------------------------------------------------------------
* th_bias.spice    constant-gm reference with cascode follower bias
* ------------------------------------------------------------------------

.subckt th_bias vdd vss vbp vbpc itest

* ---------------------------------------------------------------- reference
* ratioed pair, K = 4, lvt at L = 0.5 and 1 uA/um like the followers, each well on its own source
* unit device, 15 um finger as in the follower, about 15 uA
xpa     vg     vg     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=15   l=0.5  nf=1
+ as=4.35  ad=4.35  ps=30.58  pd=30.58
* wide device, four unit fingers
xpb     ck     vg     sk     sk     sky130_fd_pr__pfet_01v8_lvt  w=60   l=0.5  nf=4
+ as=10.88  ad=10.88  ps=76.45  pd=76.45

* xpa2 and xpbk give xpb the same vds as the diode xpa, so that DIBL of the
* short lvt pair cannot make the current follow vdd
xpa2    vgc    vgc    vg     vg     sky130_fd_pr__pfet_01v8_lvt  w=15   l=0.5  nf=1
+ as=4.35  ad=4.35  ps=30.58  pd=30.58
xpbk    vn     vgc    ck     ck     sky130_fd_pr__pfet_01v8_lvt  w=60   l=0.5  nf=4
+ as=10.88  ad=10.88  ps=76.45  pd=76.45

* gm resistor, about 7.0 kohm at tt, wide to shrink the head and width terms
xra     vdd    sk     vss    sky130_fd_pr__res_high_po    w=2.85  l=60

* NMOS mirror, vn is its diode
* L = 4 for rds: xnc and xnd copy xna with their drains 0.3 V below vn at
* ss_000C_1v71_rlo, and at L = 2 the copy that reaches the followers and
* test_i was 2.4 % low there
xna     vn     vn     vss    vss    sky130_fd_pr__nfet_01v8      w=16   l=4    nf=1
+ as=4.64  ad=4.64  ps=32.58  pd=32.58
* The loop bench breaks the gate of xnb (net vn), so keep that name and net.
xnb     vgc    vn     vss    vss    sky130_fd_pr__nfet_01v8      w=16   l=4    nf=1
+ as=4.64  ad=4.64  ps=32.58  pd=32.58

* ---------------------------------------------------------------- start-up
* weak pull-up, below 1 uA at every corner
xsu1    su     vss    vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.42 l=20   nf=1
+ as=0.12  ad=0.12  ps=1.42  pd=1.42
* releases su once the mirror carries current
xsu2    su     vn     vss    vss    sky130_fd_pr__nfet_01v8      w=1    l=1    nf=1
+ as=0.29  ad=0.29  ps=2.58  pd=2.58
* pulls vgc, and the pair's gates with it, down while the loop is dead
xsu3    vgc    su     vss    vss    sky130_fd_pr__nfet_01v8      w=1    l=1    nf=1
+ as=0.29  ad=0.29  ps=2.58  pd=2.58

* ---------------------------------------------------------------- cascode bias
* mirror copies of the reference current
xnc     vbp    vn     vss    vss    sky130_fd_pr__nfet_01v8      w=16   l=4    nf=1
+ as=4.64  ad=4.64  ps=32.58  pd=32.58
xnd     vbpc   vn     vss    vss    sky130_fd_pr__nfet_01v8      w=16   l=4    nf=1
+ as=4.64  ad=4.64  ps=32.58  pd=32.58

* one finger of xcs and xcc in th_follower, so the followers carry 20 times the reference
xpcs    cb     vbp    vdd    vdd    sky130_fd_pr__pfet_01v8      w=9.6  l=1    nf=1
+ as=2.78  ad=2.78  ps=19.78  pd=19.78
xpcc    vbp    vbpc   cb     vdd    sky130_fd_pr__pfet_01v8      w=9.6  l=0.5  nf=1
+ as=2.78  ad=2.78  ps=19.78  pd=19.78

* cascode gate, width sets about 80 mV over vdsat on xcs and xcc at ss_000C_1v71_rlo
xpbc    vbpc   vbpc   vdd    vdd    sky130_fd_pr__pfet_01v8      w=1.7  l=1    nf=1
+ as=0.49  ad=0.49  ps=3.98  pd=3.98

* ---------------------------------------------------------------- test current
* copy of the reference current for test_i, cascoded for the 0 to 0.9 V tester range
xpts    tc     vbp    vdd    vdd    sky130_fd_pr__pfet_01v8      w=9.6  l=1    nf=1
+ as=2.78  ad=2.78  ps=19.78  pd=19.78
xptc    itest  vbpc   tc     vdd    sky130_fd_pr__pfet_01v8      w=9.6  l=0.5  nf=1
+ as=2.78  ad=2.78  ps=19.78  pd=19.78

* estimated wiring
cwvg    vg     vss    5f
cwvn    vn     vss    5f
cwbp    vbp    vss    20f
cwbc    vbpc   vss    20f

.ends th_bias

* ------------------------------------------------------------------------
* th_sampler.spice    bootstrapped sampling switches with hold capacitors
* ------------------------------------------------------------------------

.subckt th_sampler vdd vss inp inn phi phib ct hold_p hold_n

* ------------------------------------------------------------------------
* positive side
* ------------------------------------------------------------------------

* sampling switch
* 16/0.15: Ron 92 to 122 ohm over the input range at ss, 100 C, 1.71 V
xswp    hold_p gp      inp     vss  sky130_fd_pr__nfet_01v8  w=16  l=0.15  nf=8
+ as=2.61  ad=2.61  ps=20.61  pd=20.61

* boost capacitor, top plate on tp
* 170 fF: a boost ratio near 2.7 keeps the boosted gate under 1.88 V above vss at
* 1.89 V and 0.55 V input, since the gate-bulk voltage counts as device stress
xcbp    tp     bp      sky130_fd_pr__cap_mim_m3_1  w=9.07   l=9.07

* bottom plate to input in track, to vss in hold
* 4/0.15: bottom plate follows the input within 0.1 ns
xbip    bp     gp      inp     vss  sky130_fd_pr__nfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87
xbgp    bp     phib    vss     vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58

* top plate PMOS devices, n-well on tp
* 8/0.15: gate rise near 0.2 ns
xtgp    gp     xp      tp      tp   sky130_fd_pr__pfet_01v8  w=8   l=0.15  nf=4
+ as=1.45  ad=1.45  ps=11.45  pd=11.45
* recharges the boost capacitor within 1 ns of hold
xchp    vdd    gp      tp      tp   sky130_fd_pr__pfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58
* continuous track holds the top plate at vdd
xctp    vdd    ctbp    tp      tp   sky130_fd_pr__pfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58
* top-plate PMOS gate to top plate in hold
xxup    xp     phi     tp      tp   sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58
* a second pull-up, gated by the switch gate, holds xp at tp while phi rises,
* so the phi edge coupled through xxup cannot lift xp past 1.95 V above gp
xxcp    xp     gp      tp      tp   sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58

* top-plate PMOS gate to vss in track
* returned to vss rather than to the bottom plate, which swings below vss while the
* boost charge is shared onto the gate
xxdp    xp     phi     vss     vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58

* cascoded gate hold-down
* the cascode keeps the hold-down drain near vdd - Vt while the gate is boosted
xcgp    gp     vdd     dp      vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87
xhdp    dp     phib    vss     vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87

* continuous-track inverter
xipp    ctbp   ct      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58
xinp    ctbp   ct      vss     vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15  nf=1
+ as=0.14  ad=0.14  ps=1.58   pd=1.58

* hold capacitor, four 250 fF units
xh1p    hold_p vss     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh2p    hold_p vss     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh3p    hold_p vss     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh4p    hold_p vss     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03

* ------------------------------------------------------------------------
* negative side
* ------------------------------------------------------------------------

xswn    hold_n gn      inn     vss  sky130_fd_pr__nfet_01v8  w=16  l=0.15  nf=8
+ as=2.61  ad=2.61  ps=20.61  pd=20.61

xcbn    tn     bn      sky130_fd_pr__cap_mim_m3_1  w=9.07   l=9.07

xbin    bn     gn      inn     vss  sky130_fd_pr__nfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87
xbgn    bn     phib    vss     vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58

xtgn    gn     xn      tn      tn   sky130_fd_pr__pfet_01v8  w=8   l=0.15  nf=4
+ as=1.45  ad=1.45  ps=11.45  pd=11.45
xchn    vdd    gn      tn      tn   sky130_fd_pr__pfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58
xctn    vdd    ctbn    tn      tn   sky130_fd_pr__pfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58
xxun    xn     phi     tn      tn   sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58
xxcn    xn     gn      tn      tn   sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58

xxdn    xn     phi     vss     vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58

xcgn    gn     vdd     dn      vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87
xhdn    dn     phib    vss     vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87

xipn    ctbn   ct      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58
xinn    ctbn   ct      vss     vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15  nf=1
+ as=0.14  ad=0.14  ps=1.58   pd=1.58

xh1n    hold_n vss     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh2n    hold_n vss     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh3n    hold_n vss     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh4n    hold_n vss     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03

* ------------------------------------------------------------------------
* estimated wiring
* ------------------------------------------------------------------------

* the top-plate values include the n-well of the PMOS devices on tp
cwgp    gp     vss     8f
cwgn    gn     vss     8f
cwtp    tp     vss     15f
cwtn    tn     vss     15f
cwbp    bp     vss     5f
cwbn    bn     vss     5f
cwxp    xp     vss     3f
cwxn    xn     vss     3f
cwip    inp    vss     15f
cwin    inn    vss     15f
cwhp    hold_p vss     40f
cwhn    hold_n vss     40f
cwph    phi    vss     20f
cwpb    phib   vss     20f
cwct    ct     vss     10f

.ends th_sampler

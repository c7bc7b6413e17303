* ------------------------------------------------------------------------
* th_sampler.spice    bootstrapped sampling switches with hold capacitors
* ------------------------------------------------------------------------

.subckt th_sampler vdd vss inp inn phi phib ct hold_p hold_n

* ------------------------------------------------------------------------
* positive side
* ------------------------------------------------------------------------

* sampling switch
* 16/0.15: Ron 97 to 134 ohm over the input range at ss, 100 C, 1.71 V
xswp    hold_p gp          inp     vss  sky130_fd_pr__nfet_01v8  w=16  l=0.15  nf=8
+ as=2.61  ad=2.61  ps=20.61  pd=20.61

* boost capacitor, top plate on tp
* 170 fF: a boost ratio near 2.7 keeps the boosted gate under 1.88 V above vss at
* 1.89 V and 0.55 V input, since the gate-bulk voltage counts as device stress
xcbp    tp     bp          sky130_fd_pr__cap_mim_m3_1  w=9.07   l=9.07

* bottom plate to input in track, to vss in hold
* 6/0.15 with the 4/0.15 series switch keeps settling within 0.15 ns of a single
* 4/0.15 device
xbip    bp     gp          bsp     vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87
xbsp    bsp    ctb         inp     vss  sky130_fd_pr__nfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87
xbgp    bp     phib_local  vss     vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58

* weak bottom-plate path in continuous track
* xbsp is off in continuous track, so the bottom plate follows the input only
* through about 29 kohm (near 6 ns with the boost capacitor). A 0.5 V input step
* in 0.1 ns then lifts the gate by about 50 mV instead of 0.24 V. Leave continuous
* track with a settled input, because xbsp closes any remaining difference at once
* and that step reaches the gate through the boost capacitor.
xrwp    bsp    inp    vss  sky130_fd_pr__res_high_po  w=0.35  l=30

* top plate PMOS devices, n-well on tp
* 8/0.15: gate rise near 0.2 ns
xtgp    gp     xp          tp      tp   sky130_fd_pr__pfet_01v8  w=8   l=0.15  nf=4
+ as=1.45  ad=1.45  ps=11.45  pd=11.45
* recharges the boost capacitor within 1 ns of hold
xchp    vdd    gp          tp      tp   sky130_fd_pr__pfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58
* 4/0.15: continuous track holds the top plate at vdd against input steps
xctp    vdd    ctb         tp      tp   sky130_fd_pr__pfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87
* top-plate PMOS gate to top plate in hold
xxup    xp     phi_local   tp      tp   sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58
* 2/0.15: holds xp at tp while phi rises, so the edge coupled through xxup and
* xxdp cannot lift xp past 1.95 V above gp
xxcp    xp     gp          tp      tp   sky130_fd_pr__pfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58

* top-plate PMOS gate to vss in track
* returned to vss rather than to the bottom plate, which swings below vss while the
* boost charge is shared onto the gate
xxdp    xp     phi_local   vss     vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58

* cascoded gate hold-down
* the cascode keeps the hold-down drain near vdd - Vt while the gate is boosted
xcgp    gp     vdd         dp      vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87
xhdp    dp     phib_local  vss     vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87

* hold capacitor, four 250 fF units
xh1p    hold_p vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh2p    hold_p vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh3p    hold_p vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh4p    hold_p vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03

* ------------------------------------------------------------------------
* negative side
* ------------------------------------------------------------------------

xswn    hold_n gn          inn     vss  sky130_fd_pr__nfet_01v8  w=16  l=0.15  nf=8
+ as=2.61  ad=2.61  ps=20.61  pd=20.61

xcbn    tn     bn          sky130_fd_pr__cap_mim_m3_1  w=9.07   l=9.07

xbin    bn     gn          bsn     vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87
xbsn    bsn    ctb         inn     vss  sky130_fd_pr__nfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87
xbgn    bn     phib_local  vss     vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58

xrwn    bsn    inn    vss  sky130_fd_pr__res_high_po  w=0.35  l=30

xtgn    gn     xn          tn      tn   sky130_fd_pr__pfet_01v8  w=8   l=0.15  nf=4
+ as=1.45  ad=1.45  ps=11.45  pd=11.45
xchn    vdd    gn          tn      tn   sky130_fd_pr__pfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58
xctn    vdd    ctb         tn      tn   sky130_fd_pr__pfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87
xxun    xn     phi_local   tn      tn   sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58
xxcn    xn     gn          tn      tn   sky130_fd_pr__pfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58

xxdn    xn     phi_local   vss     vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58

xcgn    gn     vdd         dn      vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87
xhdn    dn     phib_local  vss     vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87

xh1n    hold_n vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh2n    hold_n vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh3n    hold_n vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh4n    hold_n vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03

* ------------------------------------------------------------------------
* shared clock conditioning
* ------------------------------------------------------------------------

* slow release of the hold-downs
* The hold-downs and bottom-plate pull-downs see phib through about 3.7 kohm, so
* the gates are let go over some 0.1 ns. Released at the driver's full speed, the
* channel charge of the hold-down pulled the still floating gate and dp 0.12 V
* below vss, 2.01 V from vdd. The filter also keeps the overshoot of the phib
* driver off these gates.
xrpb    phib   phib_local  vdd  sky130_fd_pr__res_high_po  w=0.35  l=3

* filtered phi for the top-plate PMOS gate drivers
* About 3.7 kohm takes the 80 mV overshoot of the phi driver down to 40 mV. This
* filter carries a third of the gate load of the phib filter and must stay the
* faster one, so that the top-plate PMOS is on before the hold-down lets go.
xrph    phi    phi_local   vdd  sky130_fd_pr__res_high_po  w=0.35  l=3

* Both resistors are placed over the vdd n-well, so the clock overshoot does not
* appear from resistor to substrate.

* continuous-track inverter, one for both sides
* 1/0.15 pull-up: ctb rises slowly when continuous track ends, so the gate charge
* of xbsp and xbsn does not kick the bottom plates
xctu    ctb    ct          vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58
xctd    ctb    ct          vss     vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58

.ends th_sampler

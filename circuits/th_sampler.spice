* ------------------------------------------------------------------------
* th_sampler.spice    bootstrapped sampling switches with hold capacitors
* ------------------------------------------------------------------------

.subckt th_sampler vdd vss inp inn phi phib ct hold_p hold_n

* ------------------------------------------------------------------------
* positive side
* ------------------------------------------------------------------------

* sampling switch
* 24/0.15: Ron at most 137.8 ohm over 0.05 to 0.55 V at the CI corners on the
* extracted core (ron bench of the th_sampler sign-off), against the 180 ohm
* that the settling budget allows. Wider than 16/0.15 for the SFDR at
* ss_000C_1v71_rlo (63.4 to 65.0 dB, failure notes).
xswp    hold_p gp          inp     vss  sky130_fd_pr__nfet_01v8  w=24  l=0.15  nf=12
+ as=3.92  ad=3.92  ps=30.92  pd=30.92

* cross-coupled dummy switch, gate at vss
* The drawn switch couples its input to its own hold node through its
* alternating input and hold strips and the straps across them (3.0 fF at
* 16/0.15, -50.8 dB of hold-mode feedthrough). The same device drawn from inn
* to hold_p, and its twin from inp to hold_n, cancels that coupling in the
* differential output down to their mismatch.
xdsp    hold_n vss         inp     vss  sky130_fd_pr__nfet_01v8  w=24  l=0.15  nf=12
+ as=3.92  ad=3.92  ps=30.92  pd=30.92

* boost capacitor, top plate on tp
* 200 fF against the drawn wiring: 9.34 um square missed the on-resistance row
* and 11.5 um lowered the SFDR. The boosted gate shares its charge with its own
* capacitance and wiring, so in plain track it stays under vdd (1.70 V at
* ff_000C_1v89_rlo with 0.55 V in, stress bench), and the top plate never
* rises far above vdd, which the vdd wells below rely on.
xcbp    tp     bp          sky130_fd_pr__cap_mim_m3_1  w=9.84   l=9.84

* bottom plate to input in track, to vss in hold
* 6/0.15 with the 4/0.15 series switch keeps settling within 0.15 ns of a single
* 4/0.15 device
xbip    bp     gp          bsp     vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87
xbsp    bsp    ctb         inp     vss  sky130_fd_pr__nfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87
* 8/0.15 on the slow phib filter: holds the bottom plate while the boost charge
* is shared onto the gate at the start of track, until xbip conducts. With 2/0.15
* let go at the hold-down's speed the bottom plate swung to -0.40 V.
xbgp    bp     phib_slowp  vss     vss  sky130_fd_pr__nfet_01v8  w=8   l=0.15  nf=4
+ as=1.45  ad=1.45  ps=11.45  pd=11.45

* slow phib filter of this side, above xbgp
* About 40 kohm with the short local phib_slowp (about 8 fF): xbgp holds the
* bottom plate until xbip conducts as the boost charge is shared onto the
* gate, and lets go in time for the on-resistance row. One filter served both
* sides before, on a 126 um track (about 28 fF) that released the far bottom
* plate late.
xrbsp   phib   phib_slowp  phib  sky130_fd_pr__res_high_po  w=0.35  l=40

* weak bottom-plate path in continuous track
* xbsp is off in continuous track, so the bottom plate follows the input only
* through about 13 kohm (near 2.7 ns with the boost capacitor). Any difference left
* when continuous track ends is closed by xbsp at once and reaches the gate
* through the boost capacitor. The path settles within the 10 ns or so that
* continuous track can last after a start from the operating point.
xrwp    bsp    inp    vss  sky130_fd_pr__res_high_po  w=0.35  l=12

* top-plate PMOS, n-well on tp
* 8/0.15: gate rise near 0.2 ns. Only this device sits in the tp well, whose
* diffusions are all at tp or below it.
xtgp    gp     xp          tp      tp   sky130_fd_pr__pfet_01v8  w=8   l=0.15  nf=4
+ as=1.45  ad=1.45  ps=11.45  pd=11.45

* top-plate devices in an n-well at vdd
* The top plate runs from about 1.2 V to vdd, so a p+ diffusion at vdd inside a
* tp well would be forward-biased by up to 0.65 V. These devices share one vdd
* well instead, where tp is at most a few tens of millivolts above vdd.
* recharges the boost capacitor within 1 ns of hold
xchp    vdd    gp          tp      vdd  sky130_fd_pr__pfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87
* continuous track holds the top plate at vdd
xctp    vdd    ctb         tp      vdd  sky130_fd_pr__pfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87
* 8/0.15: continuous track holds the gate at vdd directly. A 0.5 V input step in
* 0.1 ns reaches the gate through the switch's own capacitance, and through xtgp
* and xctp alone it lifted the gate 46 mV above vdd; with this clamp 22 mV.
xcvp    vdd    ctb         gp      vdd  sky130_fd_pr__pfet_01v8  w=8   l=0.15  nf=4
+ as=1.45  ad=1.45  ps=11.45  pd=11.45
* 3/0.15 from vdd: xp rises at the sampling edge at a rate that does not depend
* on the signal. Pulled up from tp, it took 0.2 to 0.4 ns depending on the input.
xxup    xp     phi_local   vdd     vdd  sky130_fd_pr__pfet_01v8  w=3   l=0.15  nf=2
+ as=0.65  ad=0.65  ps=5.37   pd=5.37
* 1/0.15: ties xp to the top plate while the gate is low, so the phi edge coupled
* through xxup and xxdp cannot lift xp far above vdd. At the start of track it
* conducts from tp into xxdp until the gate rises; at 4/0.15 that drained the
* boost capacitor and dragged the released bottom plate below vss.
xxcp    xp     gp          tp      vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58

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
* keeps the hold-down on until xp has turned xtgp on, so the gate never floats
* at the start of track, whichever filter is the faster
xhxp    dp     xp          vss     vss  sky130_fd_pr__nfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87

* hold capacitor, four 250 fF units
xh1p    hold_p vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh2p    hold_p vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh3p    hold_p vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh4p    hold_p vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03

* ------------------------------------------------------------------------
* negative side
* ------------------------------------------------------------------------

xswn    hold_n gn          inn     vss  sky130_fd_pr__nfet_01v8  w=24  l=0.15  nf=12
+ as=3.92  ad=3.92  ps=30.92  pd=30.92
xdsn    hold_p vss         inn     vss  sky130_fd_pr__nfet_01v8  w=24  l=0.15  nf=12
+ as=3.92  ad=3.92  ps=30.92  pd=30.92

xcbn    tn     bn          sky130_fd_pr__cap_mim_m3_1  w=9.84   l=9.84

xbin    bn     gn          bsn     vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87
xbsn    bsn    ctb         inn     vss  sky130_fd_pr__nfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87
xbgn    bn     phib_slown  vss     vss  sky130_fd_pr__nfet_01v8  w=8   l=0.15  nf=4
+ as=1.45  ad=1.45  ps=11.45  pd=11.45
xrbsn   phib   phib_slown  phib  sky130_fd_pr__res_high_po  w=0.35  l=40

xrwn    bsn    inn    vss  sky130_fd_pr__res_high_po  w=0.35  l=12

xtgn    gn     xn          tn      tn   sky130_fd_pr__pfet_01v8  w=8   l=0.15  nf=4
+ as=1.45  ad=1.45  ps=11.45  pd=11.45
xchn    vdd    gn          tn      vdd  sky130_fd_pr__pfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87
xctn    vdd    ctb         tn      vdd  sky130_fd_pr__pfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87
xcvn    vdd    ctb         gn      vdd  sky130_fd_pr__pfet_01v8  w=8   l=0.15  nf=4
+ as=1.45  ad=1.45  ps=11.45  pd=11.45
xxun    xn     phi_local   vdd     vdd  sky130_fd_pr__pfet_01v8  w=3   l=0.15  nf=2
+ as=0.65  ad=0.65  ps=5.37   pd=5.37
xxcn    xn     gn          tn      vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58

xxdn    xn     phi_local   vss     vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15  nf=1
+ as=0.58  ad=0.58  ps=4.58   pd=4.58

xcgn    gn     vdd         dn      vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87
xhdn    dn     phib_local  vss     vss  sky130_fd_pr__nfet_01v8  w=6   l=0.15  nf=2
+ as=1.30  ad=1.30  ps=9.87   pd=9.87
xhxn    dn     xn          vss     vss  sky130_fd_pr__nfet_01v8  w=4   l=0.15  nf=2
+ as=0.87  ad=0.87  ps=6.87   pd=6.87

xh1n    hold_n vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh2n    hold_n vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh3n    hold_n vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xh4n    hold_n vss         sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03

* ------------------------------------------------------------------------
* shared clock conditioning
* ------------------------------------------------------------------------

* filtered phib for the hold-downs
* About 5 kohm keeps the overshoot of the phib driver off the hold-down gates and
* sets the sampling edge. The hold-down engages slightly before xp has turned
* xtgp off, so the gate is already pulled down when the turn-off charge of xtgp
* arrives. Engaged after xtgp was off, that charge lifted a gate left at vdd by
* continuous track to 1.97 V.
xrpb    phib   phib_local  phib  sky130_fd_pr__res_high_po  w=0.35  l=4

* filtered phi for the top-plate PMOS gate drivers
* About 7 kohm takes the 0.1 V overshoot of the phi driver down to 30 mV at
* 1.89 V.
xrph    phi    phi_local   phi   sky130_fd_pr__res_high_po  w=0.35  l=6

* The clock filter resistors are placed over n-wells tied to their driven ends.
* Over the vdd well the phi undershoot put 1.95 V between resistor and well, and
* over the substrate the overshoot would do the same.

* filtered ct
* The ct driver bumps 55 mV above vdd just before each edge. About 60 kohm keeps
* that off the inverter gates and slows both ctb edges.
xrct    ct     ct_local    ct    sky130_fd_pr__res_high_po  w=0.35  l=60

* continuous-track inverter, one for both sides
xctu    ctb    ct_local    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58
xctd    ctb    ct_local    vss     vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  nf=1
+ as=0.29  ad=0.29  ps=2.58   pd=2.58
* 100 fF holds ctb against the gate swing coupled through xcvp and xcvn, and
* slows its edges, so continuous track is entered and left gently. Entered at
* the inverter's speed, the rising top plates lifted phi_local to 1.94 V; left
* at that speed, the clamps' channel charge lifted the gates to 1.93 V.
xccb    ctb    vss         sky130_fd_pr__cap_mim_m3_1  w=7   l=7

.ends th_sampler

..
   ------------------------------------------------------------------------
   th_sampler_layout.rst    drawn sampler core, floorplan and figures
   ------------------------------------------------------------------------

=======================
th_sampler drawn core
=======================

th_sampler is the drawn core of cunning_hold. It is built by the Magic Tcl
script ``layout/th_sampler.tcl`` from the kit's device generators
(nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po), with every wire painted
as a box. The extracted netlist (capacitance only) replaces the schematic of
th_sampler in every bench of ``signoff/cunning_hold.toml``.

1 Floorplan
===========

The two sides mirror each other about the vertical centre line, the positive
side on the left. The shared continuous-track inverter sits on the centre
line, with the phi and phib filters on either side of its pull-up. From the
bottom, the core holds the regions below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Region
     - Contents
   * - hold array
     - eight 250 fF cap_mim_m3_1 units on one m3 bottom plate (vss), with
       their buses above and below
   * - transistor row
     - the 28 switch-side transistors and the inverter pull-down, their guard
       rings on one m1 vss rail
   * - channel
     - one m2 track a net, 17 tracks; every device terminal reaches its
       track on an m3 drop
   * - upper row
     - both boost capacitors, both 13 kohm bottom-plate resistors (laid
       flat), the phi and phib filters (upright), the ctb capacitor on the
       positive side and the inverter pull-up
   * - top row
     - the ct filter across the centre and the slow phib filter on the
       negative side, both laid flat above the boost capacitors

The devices on the switch gate (gp) and on the top plate (tp) are placed
together in the transistor row under their boost capacitor, so that these
two nets stay short. Their extracted wiring sets the boost ratio, since the
boost charge is shared with it. For the same reason the gate track lies
between the input and top-plate tracks, and the top-plate track beside the
bottom-plate track, whose coupling adds to the boost capacitor. Both of
those neighbours move with the input, unlike a supply or a clock.

The transistor row, from the outer edge to the centre line, is given in the
table below. Each device sits in the guard ring that the generator draws.

========  =====================================  ==========================
Device    Connections (drain, gate, source)      Well or ring
========  =====================================  ==========================
xbs       bs, ctb, in                            p-tap on vss
xbg       b, phib_slow, vss                      p-tap on vss
xhd       d, phib_local, vss                     p-tap on vss
xhx       d, x, vss                              p-tap on vss
xbi       b, g, bs                               p-tap on vss
xsw       hold, g, in                            p-tap on vss
xcg       g, vdd, d                              p-tap on vss
xcv       vdd, ctb, g                            n-well on vdd
xtg       g, x, t                                n-well on t
xxc       x, g, t                                n-well on vdd
xch       vdd, g, t                              n-well on vdd
xct       vdd, ctb, t                            n-well on vdd
xxu       x, phi_local, vdd                      n-well on vdd
xxd       x, phi_local, vss                      p-tap on vss
========  =====================================  ==========================

The rings of the n-channel devices and of the two bottom-plate resistors are
p-taps, and vss is the only substrate tie. The top-plate PMOS xtg sits alone
in an n-well tied to its side's top plate (tp or tn). Every other p-channel
device has its own n-well tied to vdd, because the top plate falls to about
1.2 V and a p+ diffusion at vdd in a top-plate well would be forward-biased.
Each filter resistor lies over its own n-well, whose n-tap ring is tied to
the resistor's driven end (phi, phib or ct). Every well therefore has its tap
inside the cell.

All device sizes and positions come from tables at the top of the script.
The transistor row is placed in table order from the outer edge to the
centre line, and each connection from above the channel finds its own free
column, so a resized or added device is one edit of a table. A MIM's plate
exits carry a via to m2, so that a drop moved to a free column still
reaches them.

2 Hold capacitor array
======================

Each 1 pF hold capacitor is four 250 fF units (11.03 um square) in a 2 by 4
array, interleaved with the other side's units in the common-centroid pattern
below (A on hold_p, B on hold_n). Both sides have their centroid at the
array's centre, so a linear gradient in either direction moves both equally.

=======  ========  ========  ========  ========
Row      Column 1  Column 2  Column 3  Column 4
=======  ========  ========  ========  ========
upper    A         B         B         A
lower    B         A         A         B
=======  ========  ========  ========  ========

The upper row's top plates leave upwards and the lower row's downwards, each
on an m4 column to a bus outside the array. The near bus is on m3 and the far
bus on m4, so the far side's columns cross the near bus. The lower row's
wiring is the upper row's turned by 180 degrees, so hold_p and hold_n see the
same bus lengths. Each switch output drops straight onto its upper bus (m4 on
the positive side, m3 on the negative side) and continues down the array's
edge on m4 to its lower bus. All units face the same way. The units share one
m3 bottom plate, which is tied to the vss rail on m2 between the rows of
units.

3 Ports
=======

Every port is labelled on metal in the top cell, as in the table below.

========  ======  =============================================
Port      Layer   Place
========  ======  =============================================
vdd       m2      vdd track of the channel
vss       m1      vss rail under the transistor row
inp, inn  m2      input tracks of the channel
phi       m2      phi track, at the phi filter
phib      m2      phib track, at the phib filter
ct        m2      ct track, at the ct filter's driven end
hold_p    m4      column at the array's left edge
hold_n    m4      column at the array's right edge
========  ======  =============================================

4 Area and wiring
=================

The bounding box is 143.06 um by 68.48 um, 9797 um2. The width is set by the
transistor row, and the top row adds about 4 um of height.

The extracted wiring totals 500 fF (the pex figure th_sampler.wiring_fF of
``signoff run signoff/th_sampler.toml``). The nets that matter most are given
in the table below, each net's total with every neighbour counted, from the
same extraction.

==================  ===============  ==========================================
Net                 Extracted (fF)   Largest parts (fF)
==================  ===============  ==========================================
hold_p, hold_n      71.0, 71.3       62.5 to vss, 4.4 to each other, 3.0 to the input
tp, tn              27.6, 27.6       10.2 to bp, 5.1 to vss, 3.9 to vdd
gp, gn              21.4, 21.4       5.3 to vss, 5.0 to vdd, 3.8 to tp
bp, bn              28.1, 28.1       10.2 to tp, 8.6 to vss
inp, inn            12.1, 12.2       3.8 to vss, 3.0 to hold
ctb                 45.9             18.4 to vss, 13.4 to vdd
phib_local          24.4             8.6 to phib_slow, 7.5 to vss
phib_slow           28.1             10.0 to vss, 8.6 to phib_local
==================  ===============  ==========================================

Much of this is not wiring. A generated MIM extracted alone gives a
capacitance between its own plates beside the device (11.4 fF for an
11.03 um unit), which accounts for 46 fF of each hold node's total and for
most of the capacitance between tp and bp. The kit's MIM model already
carries a perimeter term (0.19 fF/um), so this fringe may be counted twice.
The figures here keep it, because it is in the netlist that the sign-off
simulates. Between tp and bp it acts as a larger boost capacitor.

The boost charge is shared with about 27 fF of gate and top-plate wiring to
nodes that stay still in track (vss, vdd, xp, dp, ctb), 13.8 fF of it on gp
and 13.1 fF on tp.

5 Checks and figures
====================

``make layout`` builds ``build/layout/th_sampler.gds`` from nothing, and
``signoff/th_sampler.toml`` holds the core to the kit's KLayout deck and
Magic's full rules (no violation), to its schematic (50 devices and 26 nets
match, as Netgen counts them) and to its own row. That row is the switch
on-resistance at the end of a track phase, read with 50 uA drawn from each
hold node over the input range 0.05 to 0.55 V on either side
(``benches/th_sampler_ron.sp``). The settling budget of the architecture
allows at most 180 ohm.

The on-resistance figures are given in the table below, from the ron bench
of ``signoff run signoff/th_sampler.toml`` on the extracted core. The worst is at the top of the input range at every corner.

==================================  ===========  ===========
Corner                              Ron (ohm)    Least (ohm)
==================================  ===========  ===========
tt_027C_1v80                        128.7        82.9
ss_100C_1v71_rhi                    172.6        113.1
ss_000C_1v71_rlo                    173.6        93.9
ff_000C_1v89_rlo                    103.7        65.9
ff_100C_1v89_rlo                    126.3        72.9
==================================  ===========  ===========

The row is met at every corner, with 6 ohm to spare at ss_000C_1v71_rlo.
The first layout of the repaired netlist missed it (198.5 ohm at
ss_000C_1v71_rlo), because the drawn phib_slow wiring delayed the release of
the bottom plates. The slow phib filter xrbs was then shortened from
l = 20 um, first to 12 um, which released the bottom plates too early for
the junction row at ss_000C_1v71_rlo, and then set at 16 um, in the netlist
and in the script's filter table. The failure notes record each attempt.

Every whole-circuit bench of ``signoff/cunning_hold.toml`` simulates this
extracted core, and the results table of ``README.md`` gives its figures
from the whole sign-off run. The feedthrough row moved most with the
drawing. The extraction puts 3.0 fF between each input and its hold node
(section 4); where along the switch and its exits it lies was not separated
here. 3.0 fF against the hold node's 1.07 pF gives -51 dB, where the schematic
gave -93 dB. The row allows -50 dB. Cross-coupled dummy capacitance from
each input to the other side's hold node would cancel most of it and is not
drawn.

A planted fault (``tests/faults/th_sampler_hold_unit.patch``) gives the last
unit of the lower row to the wrong side, and the layout-versus-schematic check
must fail on it. It does.

6 Picture
=========

The picture below is written by ``make layout-png`` from the built GDS.

.. image:: th_sampler_layout.png
   :alt: th_sampler layout, hold array below, transistor row, channel and
         upper row above

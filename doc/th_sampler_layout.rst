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
     - the 28 switch-side transistors, both cross-coupled dummy switches and
       the inverter pull-down, their guard rings on one m1 vss rail
   * - channel
     - one m2 track a net, 17 tracks; every device terminal reaches its
       track on an m3 drop
   * - upper row
     - both boost capacitors, both 13 kohm bottom-plate resistors (laid
       flat beyond the boost capacitors), the phi and phib filters
       (upright), the ctb capacitor on the positive side and the inverter
       pull-up
   * - top row
     - the ct filter across the centre and each side's slow phib filter,
       all laid flat above the boost capacitors

The bootstrap loop of each side is drawn in one stretch of the row. The
top-plate devices (xct, xch, xxc, xtg) lie on the inner side of the switch
and the bottom-plate devices (xbi, xbg, xbs) on its outer side, with the
gate devices xcg and xcv between. The boost capacitor stands above xcv and
xcg, top plate towards the top-plate devices and bottom plate towards the
bottom-plate devices, so gp, tp and bp stay short. The boost charge is
shared with the extracted wiring of these nets, which sets the boost ratio.
For the same reason the gate track lies between the input and top-plate
tracks, and the top-plate track beside the bottom-plate track, because
those neighbours move with the input, unlike a supply or a clock.

Each side has its own slow phib filter (xrbsp, xrbsn), laid flat in the top
row above that side's bottom-plate devices with its filtered end towards the
outer edge, so that phib_slowp and phib_slown are short local nets. The driven end lies over
the boost capacitor, so its connection runs along the top of the filter's
ring and drops to the phib track beyond the capacitor.

Each cross-coupled dummy switch stands next to the centre line on the half
of its input, where both upper hold buses pass beneath it. xdsp (inp to
hold_n) is on the positive half and xdsn (inn to hold_p) on the negative
half. Each is drawn by the same
procedure as the real switch, with the same fingers, straps and exits, and
its gate goes to the vss track.

The transistor row, from the outer edge to the centre line, is given in the
table below. Each device sits in the guard ring that the generator draws.

========  =====================================  ==========================
Device    Connections (drain, gate, source)      Well or ring
========  =====================================  ==========================
xhd       d, phib_local, vss                     p-tap on vss
xhx       d, x, vss                              p-tap on vss
xbs       bs, ctb, in                            p-tap on vss
xbg       b, phib_slow, vss                      p-tap on vss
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
xds       other side's hold, vss, in             p-tap on vss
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
edge on m4 to its lower bus. Each dummy switch output drops straight onto
the upper bus of its hold node, on m4 for hold_p and on m3 for hold_n, as
the real switches do. All units face the same way. The units share one m3
bottom plate, which is tied to the vss rail on m2 between the rows of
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

The bounding box is 164.46 um by 69.00 um, 11348 um2. The width is set by the
transistor row, and the top row adds about 4 um of height.

The extracted wiring totals 561 fF (the pex figure th_sampler.wiring_fF of
``signoff run signoff/th_sampler.toml`` at revision 5337f8a). The nets that
matter most are given in the table below, each net's total with every
neighbour counted, from the same extraction.

==================  ===============  ==========================================
Net                 Extracted (fF)   Largest parts (fF)
==================  ===============  ==========================================
hold_p, hold_n      80.7, 81.0       65.7 to vss, 4.6 to each other, 4.5 to each input
tp, tn              27.1, 27.1       9.5 to bp, 5.1 to vss, 4.3 to vdd
gp, gn              23.8, 23.8       5.6 to vss, 4.9 to vdd, 4.3 to the input
bp, bn              22.9, 22.9       9.5 to tp, 7.0 to vss
inp, inn            27.5, 27.5       8.2 to vss, 4.5 to each hold node
ctb                 47.8             17.1 to vss, 14.5 to vdd
phib_local          25.4             10.9 to vss, 4.3 to phib
phib_slowp, _n      7.9, 7.9         5.4 to vss, 1.0 to phib_local
phib                59.0             50.7 to vss, 4.3 to phib_local
==================  ===============  ==========================================

Much of this is not wiring. A generated MIM extracted alone gives a
capacitance between its own plates beside the device (11.4 fF for an
11.03 um unit), which accounts for 46 fF of each hold node's total and for
most of the capacitance between tp and bp. The kit's MIM model already
carries a perimeter term (0.19 fF/um), so this fringe may be counted twice.
The figures here keep it, because it is in the netlist that the sign-off
simulates. Between tp and bp it acts as a larger boost capacitor.

Each input couples to both hold nodes alike, 4.54 and 4.49 fF from inp and
4.52 and 4.51 fF from inn, so the dummy switches cancel the switches' own
coupling. The bottom plate lost 5 fF and phib_slow 20 fF a side against the
layout before the review of the built circuit. The boost charge is still
shared with about 26.5 fF a side of gate and top-plate capacitance to nodes
that stay still in track, 13.1 fF on gp and 13.4 fF on tp, of which about
20 fF is to vdd and vss. Most of it lies in the devices on these nets and
their guard rings, and it sets the third harmonic (cunning_hold failures,
section 2.6).

5 Checks and figures
====================

``make layout`` builds ``build/layout/th_sampler.gds`` from nothing, and
``signoff/th_sampler.toml`` holds the core to the kit's KLayout deck and
Magic's full rules (no violation), to its schematic (53 devices and 27 nets
match, as Netgen counts them) and to its own row. That row is the switch
on-resistance at the end of a track phase, read with 50 uA drawn from each
hold node over the input range 0.05 to 0.55 V on either side
(``benches/th_sampler_ron.sp``). The settling budget of the architecture
allows at most 180 ohm.

The on-resistance figures are given in the table below, from the ron bench
of ``signoff run signoff/th_sampler.toml`` at revision 5337f8a on the
extracted core, which ended in SIGNOFF PASS. The worst is at the top of the
input range at every corner.

==================================  ===========  ===========
Corner                              Ron (ohm)    Least (ohm)
==================================  ===========  ===========
tt_027C_1v80                        82.7         54.0
ss_100C_1v71_rhi                    114.8        74.9
ss_000C_1v71_rlo                    137.8        67.0
ff_000C_1v89_rlo                    63.9         42.4
ff_100C_1v89_rlo                    77.8         48.2
==================================  ===========  ===========

The row is met at every corner, with 42 ohm to spare at ss_000C_1v71_rlo.
The slow phib filters are l = 40 um, so that each bottom plate is held
until its xbi conducts, and the top-plate keepers xxcp and xxcn are 1/0.15,
so that less boost charge is lost at the start of track. The switches and
their dummies are 24/0.15 in twelve fingers. The failure notes record each
attempt (sections 1.10, 2.6 and 2.7).

The whole-circuit figures that moved with this layout are given in the
table below, each from ``signoff sim signoff/cunning_hold.toml`` with the
named bench at revision 6ae798b (the same core as 5337f8a). Stress points
at 0 C and 1.89 V or 100 C and 1.89 V are the device_stress_boost
conditions.

=====================  ==========================================  ===========
Figure                 Corner                                      Value
=====================  ==========================================  ===========
SFDR                   tt_027C_1v80                                71.26 dB
SFDR                   ss_100C_1v71_rhi                            68.94 dB
SFDR                   ss_000C_1v71_rlo                            65.03 dB
SFDR                   ff_000C_1v89_rlo                            71.95 dB
SFDR                   ff_100C_1v89_rlo                            64.81 dB
settling               tt_027C_1v80                                2.434 ns
settling               ss_100C_1v71_rhi                            3.067 ns
settling               ss_000C_1v71_rlo                            2.773 ns
settling               ff_000C_1v89_rlo                            1.981 ns
settling               ff_100C_1v89_rlo                            2.122 ns
feedthrough            tt_027C_1v80                                -90.41 dB
feedthrough            ss_100C_1v71_rhi                            -91.37 dB
feedthrough            ss_000C_1v71_rlo                            -89.37 dB
feedthrough            ff_000C_1v89_rlo                            -89.45 dB
feedthrough            ff_100C_1v89_rlo                            -89.68 dB
stress_v               ff_000C_1v89_rlo                            1.925 V
stress_v               ss_100C_1v71_rhi, 0 C and 1.89 V            1.930 V
stress_v               ss_100C_1v71_rhi, 100 C and 1.89 V          1.925 V
junction_forward_v     tt_027C_1v80                                0.104 V
junction_forward_v     ss_100C_1v71_rhi                            0.131 V
junction_forward_v     ss_000C_1v71_rlo                            0.207 V
junction_forward_v     ff_000C_1v89_rlo                            0.094 V
junction_forward_v     ff_100C_1v89_rlo                            0.092 V
=====================  ==========================================  ===========

Every row is met. The feedthrough row allows -50 dB, and the project's row
feedthrough_cancelled asks for -66 dB with the dummy switches. The SFDR row
asks for 54 dB, and the project's aim of 66 dB is missed by 1.2 dB at
ff_100C_1v89_rlo and by 1.0 dB at ss_000C_1v71_rlo (cunning_hold failures,
section 2.6).

As a check of the rest of the circuit at revision 5337f8a (the same core),
the function bench gave a gain of 0.961, the forced_hold bench an error of
0.008 mV and the offset bench -2.70 to 2.63 mV (3 sigma of 30 samples), all
at tt_027C_1v80. The model bench at ss_000C_1v71_rlo gave 65.33 dB
(revision b44ae6d), and 47.45 dB on a copy of revision 4525050 with
``tests/faults/th_sampler_boost_width.patch`` applied, under the model_sfdr
row's 54 dB, so that planted fault is still caught there. The droop, power,
testmode, noise and agreement benches were not run on this core.

A planted fault (``tests/faults/th_sampler_hold_unit.patch``) gives the last
unit of the lower row to the wrong side, and the layout-versus-schematic check
must fail on it. It does, in the same run.

6 Picture
=========

The picture below is written by ``make layout-png`` from the built GDS.

.. image:: th_sampler_layout.png
   :alt: th_sampler layout, hold array below, transistor row, channel and
         upper row above

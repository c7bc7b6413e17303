..
   ------------------------------------------------------------------------
   failures.rst    design failures, their causes and fixes
   ------------------------------------------------------------------------

=======================
cunning_hold failures
=======================

Each failure met while designing is kept here with its cause and its fix.
Section 2 records every attempt at a row that was missed. The single
channel misses no row at the bench runs named here, on the schematic or on
the extracted core. The interleaved pair misses pair_skew (section 2.8).
Two targets of the project's own are missed on the extracted core: the
30 mV of stress margin that the review of the first circuit asked for
(section 2.4), and the 66 dB SFDR aim (section 2.6).

The figures in sections 1.1 to 1.3 come from each block's own test decks,
run by hand with plain ngspice on the schematic while the block was sized.
Those decks are not kept in the project. The figures in sections 1.4, 1.5,
1.7, 2.1 and 2.2 come from the project's benches in ``benches/``, run with
``signoff sim`` on the schematic. An entry in sections 1.1 to 1.3 that names
one of these benches took its figures from that bench. Sections 1.6, 1.10
and 2.3 to 2.7 come from builds of ``layout/th_sampler.tcl``, the drawn
checks of ``signoff/th_sampler.toml``, and benches run with ``signoff sim``
on the extracted core, each named where it is given. Section 1.11 comes from
the benches on the extracted core, run as it states.

1 Design failures
=================

1.1 th_bias
-----------

Bias current followed the supply
   DIBL of the short lvt pair moved gm by 3 % over 1.71 to 1.89 V, which put
   ff_000C_1v89_rlo at a gm ratio of 1.204. Cascodes xpa2 and xpbk now give
   xpb the same drain voltage as the diode xpa, and the ratio there is 1.175.

Mirror ratio 17.5 instead of 20
   A 4.8 um bias device and the 12 um fingers of the follower sources differed
   in narrow-width threshold. The bias devices are now exactly one 9.6 um
   finger of xcs and xcc, which have 20 such fingers.

Cascode source short of headroom at ss_000C_1v71_rlo
   With 96 um devices vdsat was 0.25 to 0.32 V and xcc kept only 36 mV of
   margin. xcs and xcc are now 192 um (vdsat 0.197 V) and the vbpc diode is
   1.7 um wide, which leaves 82 mV and 84 mV.

Hand runs at the wrong supply
   A wrapper deck placed the bench's own ``.param vdd=1.8`` after the corner
   header, so every corner ran at 1.8 V. The wrapper now drops the default.
   signoff places its own parameters last, so its runs were never affected.

Bias copy 2.4 % low at the slow cold corner
   The testmode bench read test_i 2.40 % below the current of the
   reference's resistor branch (xna) at ss_000C_1v71_rlo, against a 2 %
   row. The test path itself copied its mirror exactly. The NMOS mirror xnc,
   whose drain sits at vbp (0.436 V) while the diode xna sits at vn
   (0.755 V), copied 2.4 % low at L = 2, and the followers got the same low
   copy. The four mirror devices are now 16/4, which gives 1.45 % at
   ss_000C_1v71_rlo and 0.53 % at tt_027C_1v80 (testmode bench, bias
   measure, ``signoff sim`` at revision ebaf530). gm_spread moved from
   1.1752 to 1.1717 and bias_stability from -5.53 to -5.46 dB (gm and
   bias_loop benches at the five corners, same revision).

1.2 th_sampler
--------------

Bottom plate and top-plate PMOS gate below vss
   The gate of the top-plate PMOS was pulled to the bottom plate, which is
   dragged to -0.35 V while the boost charge is shared onto the gate. That
   gave 2.13 V between this gate and phi at tt. The gate is now pulled to vss.

Top-plate PMOS gate overshoot at the start of track
   The phi edge, coupled through the phi-gated pull-up, lifted that gate above
   the top plate while the switch gate was still at 0, giving 1.976 V at
   ff_000C_1v89_rlo. The pull-up was halved and a second pull-up gated by the
   switch gate was added, which gives 1.940 V.

Boost capacitor too large for the stress limit
   With 200 fF the boosted gate reached 1.947 V above vss at ff_000C_1v89_rlo,
   and gate to bulk counts as device stress. 170 fF gives 1.869 V, and Ron
   stays at 92 to 122 ohm at ss_100C_1v71_rhi. The boost capacitor is
   therefore about 2.7 times the gate and its parasitics, not the 4 times of
   the plan, and the sfdr row is still met.

Switch test bench sink doubled
   A number formatter wrote 50 uA as 0.0001, so Ron read 240 ohm instead of
   120 ohm. Values are now written with six significant digits.

Follower stand-in out of headroom
   A 16/1 cascode diode in the sampler's own test starved the follower at
   1.71 V, and the follower's nonlinear input capacitance then gave -57 dBc of
   third harmonic on the hold node at both slow corners. A 24/0.5 diode gives
   -73 dBc, and a 2.2 V follower supply confirmed -72.9 dBc from the sampler
   alone.

1.3 th_clock
------------

First driver chain too slow
   An a21oi_2 and a clkinv_2 driving an inv_16 gave a clk-to-phi fall of
   451 ps at tt, with phi to phib skews of -107 ps and -304 ps. The
   predrivers were far too small for the driver's gate. The chain was
   tapered again and then restructured.

One split node leaves an inverter of skew
   Taking phi and phib from one node through a split inverter leaves one
   path an inverter longer, and a keeper across the split only slowed both.
   phi and phib now have separate gating paths from the clk pin.

Mixed gate types skewed the edges
   With AOI and OAI gating only the rising outputs passed through a slow PMOS
   stack, which gave skews of +69 ps and -152 ps. NOR-NOR for phi against
   inverter-NAND-NAND for phib balances both edges.

Too few stages
   A single gate driving inverting drivers directly gave 436 to 866 ps at tt.
   Buffer drivers were restored.

clkbuf_16 drivers fell too slowly
   phi fell in 104 ps at ss_100C_1v71_rhi. Two buf_16 in parallel on each
   line have more NMOS width and give 71 ps.

Test decks collided
   Parallel sizing runs wrote the same deck file and gave duplicate, wrong
   results. Decks are now named per variant.

Mode-test window overran
   One request offset put the last request 10 ns late, so its check window
   ran past the end of the run. The offset was corrected.

Forced hold entered straight from continuous track
   When hold_on rose as track_on fell, the mode register went from
   continuous track to forced hold at one falling edge. In continuous track
   each switch gate sits at vdd and the boost capacitor holds vdd minus the
   input, so the gate fell from vdd and the charge it injected followed the
   input. The forced_hold bench at tt_027C_1v80 on the schematic gave
   2.855 mV between the value held from continuous track and a normal
   sample, against 0.0004 mV when entered from normal mode. th_clock now
   delays the forced-hold request by a flop (xwtrack) and an and3 (xhnext)
   until two falling edges have passed without continuous track. The first
   normal sample recharges the boost capacitors and forced hold begins at
   the end of the bootstrapped track phase after it. The same run then gave
   0.0031 mV, and the bench gave 0.0016 to 0.0043 mV at the other four
   corners.

1.4 th_testmux
--------------

Test-pin gates nearly off in mid-range
   With plain devices (4 um NMOS, 8 um PMOS) both halves of each test-pin
   transmission gate were weak in mid-range at ss_000C_1v71_rlo, where the
   plain PMOS threshold is near 1 V. The testmux bench on the schematic gave
   22.1 kohm there (2.84 kohm at tt_027C_1v80). lvt devices of the same sizes
   gave 1.70 kohm, which left little margin, and 8 um lvt NMOS with 16 um
   lvt PMOS gave 817 ohm there and 331 to 674 ohm at the other corners.

1.5 Benches and measurements
----------------------------

Settling read from the first track phase
   The first track phases start from the operating point, where the boost
   capacitors are still empty, and the settling measurement took the first
   one as a step that never settled (4.9999 ns at tt). The measurement now
   skips two warm-up track phases, and the bench's steps come after them.

Kit flip-flop node past the rail
   The stress measurement first descended into the kit's standard cells and
   found 2.27 V inside a dfxtp_1 at tt. The kit's cell netlists carry no
   junction areas, so a floating internal node is pushed past the rail in
   simulation where silicon clamps it. The stress row now covers the
   project's own devices, and the kit cells are left out and said so.

Input coupled onto the gate in continuous track
   The stress bench found 2.13 V from switch gate to bulk at ff_000C_1v89_rlo
   when the input stepped in continuous track. The bottom plate stayed tied
   to the input, so the step was coupled through the boost capacitor onto the
   top plate and the gate. A series switch on ctb now takes the bottom plate
   off the input in continuous track, and a 29 kohm res_high_po lets it
   follow slowly, so the step lifts the gate by about 50 mV instead of
   0.24 V.

Gate pulled below vss at every track start
   The hold-down released at the driver's full speed while the gate was still
   floating, and its channel charge pulled the gate and the cascode node to
   -0.12 V, 2.01 V from vdd. The hold-downs and bottom-plate pull-downs now
   take phib through about 3.7 kohm, and the top-plate PMOS gate drivers take
   phi through a second, faster filter, so the top-plate PMOS is on before
   the hold-down lets go. The filters also keep the clock drivers' overshoot
   (1.97 V on phi at ff_000C_1v89_rlo) off these gates.

Local continuous-track inverter kicked past the limit
   Each side's small ct inverter kicked to 1.96 V when continuous track
   began. One shared inverter with a heavier load now peaks at 1.91 V.

Top-plate PMOS gate against the switch gate
   At the start of track the pair reached 1.944 V. The second pull-up was
   widened to 2 um, and every pair on that gate stays at or under 1.932 V.

Settling read from a track phase that never opened
   With the reworked sampler the operating point at ss_000C_1v71_rlo left
   every flip-flop of th_clock high, so phi stayed low until 32.5 ns and the
   settling measurement read 5.00 ns for a track phase that never opened. The
   flip-flops have no reset and flush within 3.5 clock periods, so the
   settling steps now come after four periods and the function, offset and
   droop benches wait as long.

Crossing run stopped by its first miss
   ``make crossings`` ran its two signoff commands as separate recipe lines,
   so when the first one missed junction_forward (xrbs at l = 12 um) make
   stopped and the stress crossing ss_000C_1v89_rhi was not run. Both
   targets outside CI now run every command and fail at the end if any
   missed.

Crossing report left points out
   runs/report.py keyed each figure by the whole place that signoff gives,
   so rows run at several points of a corner (startup at two ramps,
   device_stress_boost at two temperatures) showed as not run, and the two
   ends of the offset spread overwrote each other. It now keys by corner and
   keeps the figure with the least margin to its limit, with a test case of
   both. It also took the revision at the time the report was written; the
   targets now write each run's revision beside its folder.

Testmode hold figure against the raw input
   The testmode bench first compared test_p minus test_n in forced hold with
   the sampled differential input, and read 16.0 mV at tt_027C_1v80 and
   14.7 mV at ss_000C_1v71_rlo, which is the follower gain of 0.957 on
   0.4 V. The figure now compares the reading with the normal-mode held
   output of the same input, as forced_hold_error does, and the difference
   from the raw input is still printed (hold_minus_input_mv).

Missing d_cosim image passed silently
   ngspice with a missing d_cosim image prints "Unable to open input file",
   exits 0 and leaves the controller's outputs low. signoff fails such a
   run by its own check of sim_args, and the testmode measurement also
   fails it from the run log and because the mode lines never move.

1.6 th_sampler layout
---------------------

Half the hold units missing
   Magic refuses to place a generated cell exactly on top of an identical
   one, and the generator places each new device where the previous one was
   left. Units 2, 4, 6 and 8 of the hold array were never placed. Each
   device is now generated at its own spot and then moved.

Hold column across the channel
   The first hold column left its channel track through an m3 via pad that a
   tp drop crossed, which the script's own drop check refused. The column
   was first moved beyond the transistor row, and is now gone: each switch
   output drops straight onto its bus beside the array.

First DRC run
   Magic and the kit's KLayout deck found five faults. The via1 pad on each
   first strip stood 0.12 um from the gate link, so the pad is now 0.26 um
   across the strip. The via pad on a lone gate contact stood 0.115 um from
   the strip ends, so it is now flat. The unused gate pad of a one-finger
   device is 0.067 um2 as generated, under the 0.083 um2 minimum, so it is
   widened. The m3 near bus stood 0.4 um from the hold array's bottom plate
   and the top-plate via 0.4 um from the boost capacitor, against 1.2 um to
   a bottom plate and 1.34 um to the MIM, so both moved away. The via stack
   at the end of the hold column was under the m3 minimum area, so its m3
   pad is larger.

Same-net drops too close
   After the gate and top-plate devices were grouped, three tp drops stood
   0.28 um apart, which is a spacing fault although they share a net. The
   boost capacitor's top-plate drop now takes the column of a row exit on tp
   that lies under the plate, and the script refuses drops of one net that
   come within 0.7 um without touching.

Upper connections fixed in place
   A trial edit of the device table (a wider switch, a wider pull-up and one
   added transistor) shifted the transistor row, and the bottom-plate
   resistor's input drop landed on a vdd drop, which the script refused. The
   first free-column search then jogged that drop past the end of its
   track, which left the resistor open and an m2 spacing fault. Connections
   from above the channel now take the nearest free column at least 0.8 um
   away on an m2 jog, and the tracks are drawn after every column is known.
   The same trial edit then passed DRC and matched its edited netlist.

Boost ratio lower on the extracted core
   The boost charge is shared with the switch gate's and the top plate's
   wiring, which came out at 22 fF and 39 fF on the first layout against
   the 8 fF and 15 fF estimated. The ron bench at ss_100C_1v71_rhi gave
   148.3 ohm on that extracted core against 115.9 ohm on the schematic
   without wire loads. Placing the gate and top-plate devices together under
   the boost capacitor took gp to 18.6 fF and Ron to 143.9 ohm (extracted,
   same bench and corner), against the row's 180 ohm. The settle bench at
   ss_100C_1v71_rhi gave 3.03 ns with the first layout and 2.97 ns with the
   second, against 2.74 ns on the schematic with estimated wire loads.

SFDR lower on the extracted core
   The sfdr bench gave 65.4 dB at tt_027C_1v80 and 61.7 dB at
   ff_100C_1v89_rlo with the extracted core, against 69.2 dB and 63.7 dB on
   the schematic with estimated wire loads. Two hand runs of the
   ff_100C_1v89_rlo deck in ngspice, on the extracted netlist with some of
   its capacitors taken out, separate the causes. Without those on gp, gn, tp
   and tn it gave 63.9 dB, and without those on hold_p and hold_n 61.5 dB.
   The boost charge is shared with about 35 fF of gate and top-plate wiring
   to nodes that stay still in track (vss, vdd, xp, ctb, phi_local, dp),
   against the 23 fF estimated, so the switch's Vgs follows the input more.
   Both rows are met, and the next sizing of the bootstrap should count this
   wiring.

Device stress closer to its limit on the extracted core
   The stress bench at ff_000C_1v89_rlo gave 1.9479 V with the extracted
   core, against 1.9423 V on the schematic, on the negative switch's gate to
   bulk. The extraction puts 9.5 fF between tp and bp, in parallel with the
   170 fF boost capacitor, which raises the boost ratio. 7.9 fF of it comes
   with the generated MIM itself, as an extraction of the capacitor alone
   shows. The row is met with 2 mV of margin, and the next sizing of the
   bootstrap should count this capacitance.

ctb capacitor's bottom plate left open
   In the first layout of the repaired netlist, the bottom-plate drop of the
   ctb capacitor clashed with a row exit and was moved 1.1 um to a free
   column on an m2 jog. The plate's exit was on m3 alone, so the jog met
   nothing, and LVS found vss short of one MIM bottom plate. Every MIM exit
   now carries a via to m2.

ct filter drops beside the boost capacitors
   The 60 um ct filter, laid flat above the boost capacitors, drops from its
   ends at 31 um from the centre line. With the boost capacitors centred at
   24 um these drops stood 1.0 um from a bottom plate (the KLayout deck asks
   for 1.2 um) and 1.27 um from the MIM (Magic asks for 1.34 um). The boost
   capacitors now sit at 23 um.

ct_local lifted by the phi_local track
   The first channel order put the ct_local track beside phi_local. The
   stress bench at ss_100C_1v71_rhi with temp=0 and vdd=1.89 gave 1.974 V
   (extracted), between vss and the gate of xctd. At the first phi edge in
   continuous track, phi_local rose and lifted ct_local, which is held only
   through 60 kohm, from 1.89 V to 1.97 V. The ct_local track now lies
   between the vss and vdd tracks, and its coupling to phi_local fell from
   0.98 fF to 0.22 fF in the extraction.

Device stress above its design target as continuous track ends
   On the layout with xrbs at l = 20 um, the stress bench at
   ss_100C_1v71_rhi with temp=0 and vdd=1.89 gave 1.927 V on the extracted
   core, between the top plate tn and the gate xn
   of xtgn. The row allows 1.95 V, against a design target of 1.92 V. With
   inn at 0.55 V, ctb rises over about 2 ns as continuous track ends, and
   xcvn and xctn let go of gn and tn at 1.897 V. The rising ctb lifts bsn
   and bn by 18 mV above inn, and the boost capacitor passes that step to
   tn and gn, which reach 1.915 V. At the following hold edge xn dips to
   -17 mV while tn is still at 1.91 V. In the extraction bsn couples to ctb
   by 1.08 fF and xn to dn by 2.25 fF, and the MIM's fringe adds 10.3 fF
   between tn and bn, which passes more of the bn step to tn. Moving the
   top-plate track away from the bottom-plate track would lower the peak
   but raise the switch on-resistance, which then missed its row, so the
   layout was left as it is. Section 2.4 has the figures after xrbs was
   shortened.

Switch on-resistance over its row on the extracted core
   The ron bench at ss_000C_1v71_rlo gave 221.8 ohm on the first layout of
   the repaired netlist (extracted), against 139.2 ohm on the schematic.
   Hand runs of that deck in ngspice, on the extracted netlist with some of
   its capacitors taken out, separate the causes. Without those on gp, tp
   and bp, the gate stood at 1.676 V at the end of track, against 1.581 V
   with them and 1.680 V on the schematic. The boost charge is shared with
   about 27 fF of gate and top-plate wiring to nodes that stay still in
   track, and the repaired netlist has less boost to spare than the first.
   Placing the continuous-track pull-up of each top plate beside the other
   top-plate devices (it stood 24 um away), and the gate track between the
   input and top-plate tracks, gave 206.6 ohm (same bench and corner,
   extracted). Moving ct_local off phi_local (above) also took phib_slow
   away from phib_local, and the figure rose to 282.4 ohm. The extracted
   wiring of phib_slow (about 28 fF, most of it the 126 um track across
   both sides) delays the release of the bottom plates. While a bottom
   plate is still held, part of the boost charge is lost, and the gate
   ended 40 mV lower. With phib_slow between the phib_local and phib
   tracks, which fall with it, the bench gave 198.5 ohm at
   ss_000C_1v71_rlo and 184.2 ohm at ss_100C_1v71_rhi (extracted), both
   above the row's 180 ohm. A hand run of the ss_000C_1v71_rlo deck on that
   extraction without the capacitors on phib_slow gave 151.0 ohm. Placing
   xbg beside xbi shortened the phib_slow track to 98 um but also its
   coupling to phib_local and phib, and gave 200.1 ohm, so it was not kept.
   The row is missed on the extracted core, and the repair belongs in the
   netlist (section 2.3).

1.7 th_sampler after the first whole-circuit review
---------------------------------------------------

Each figure below is from the stress bench unless another bench is named, run
on the schematic. "At 1.89 V" means ss_100C_1v71_rhi run at 0 C and 1.89 V.

Top-plate well forward-biased in track
   xchp and xctp had their n-well on the top plate and a p+ drain at vdd. The
   top plate sits at the input plus the shared boost voltage, so at low input
   it stays 0.45 V below vdd through the whole track phase, and it fell to
   1.16 V at each sampling edge. junction_forward_v was 0.65 V at
   tt_027C_1v80, 0.73 V at ff_000C_1v89_rlo and 0.65 V at 1.89 V. No boost
   ratio can keep the top plate within 0.3 V of vdd at low input and under
   1.92 V at high input, so both devices moved into an n-well at vdd, where
   the top plate stays within 30 mV of the well. The figure fell to 0.29 V at
   tt_027C_1v80.

Bottom plate below vss at the start of track
   The 2/0.15 bottom-plate pull-down let go with the hold-down, before the gate
   had turned xbip on, and the boost charge shared onto the gate pulled the
   floating bottom plate to -0.40 V at tt_027C_1v80 and -0.37 V at 1.89 V. The
   pull-down is now 8/0.15 on its own 21 kohm phib filter and lets go about
   0.3 ns later. The largest forward bias left in the five corners is
   0.16 V, on the bottom plate in the first track phase after the operating
   point at ss_000C_1v71_rlo.
   After the core was drawn, the filter was shortened so that the switch
   on-resistance met its row with the drawn phib_slow wiring (section 2.3),
   and part of this dip came back on the extracted core (section 2.5). The
   filter is now about 16 kohm.

Clock filter resistor against its well
   The phi and phib filter resistors were placed over the vdd n-well, and the
   phi driver's undershoot put 1.954 V between resistor and well at 1.89 V.
   Each well is now tied to the resistor's driven end.

ct driver bump
   The ct driver bumps 55 mV above vdd before each edge, which gave 1.946 V
   from gate to source on the continuous-track inverter at 1.89 V. ct now
   reaches the inverter through about 60 kohm.

Input step in continuous track
   The gate is held at vdd in continuous track, and a 0.5 V input step in
   0.1 ns lifted it through the switch's own capacitance by 46 mV to 1.934 V
   at 1.89 V, with the gate held through xtgp and xctp alone. A direct 8/0.15
   clamp from vdd to the gate brings the peak to 1.911 V.

Entering and leaving continuous track
   With the clamp, the top plates rose so fast on entering continuous track
   that they lifted phi_local to 1.953 V through the gate capacitance of xxup
   at ff_000C_1v89_rlo, and on leaving it the clamps' channel charge lifted
   the gates to 1.93 V. A slower inverter (1/1.5 pull-down, 1/0.3 pull-up) cut
   the first but let the gate swing coupled through the clamps push ctb to
   1.949 V. A 100 fF MIM capacitor on ctb with the original 1/0.15 inverter
   slows both edges and holds ctb.

Turn-off instant followed the signal
   With the hold-down gated by xp and xp pulled up from the top plate, the
   pull-up's drive and so the turn-off instant followed the input: the gate
   fell 268 ps after phi at 0.55 V input and 474 ps at 0.05 V, in a short
   sfdr run at tt_027C_1v80 with the internal nodes saved. The sfdr bench gave
   51.75 dB at tt_027C_1v80. xp is now pulled up from vdd, and the hold-down
   is timed by the phib filter alone, which gives 77.8 dB there.

Turn-off charge of the top-plate PMOS
   With xp pulled up from vdd and the hold-down gated by xp, xtgp went off
   before the gate was pulled down, and its channel charge lifted the gate by
   about 70 mV. After continuous track the gate is at vdd, so it reached
   1.978 V at ff_000C_1v89_rlo. Gating both hold-down devices by xp left the
   cascode node floating in track and gave 2.29 V, and gating only the upper
   one still gave 2.01 V. The hold-down is timed by the phib filter again and
   engages slightly before xp rises, and a 4/0.15 device gated by xp keeps it
   on at the start of track until xtgp conducts, so the gate never floats.
   The top plate is therefore still pulled down with the gate for a moment:
   at 0.55 V input it falls from 1.70 V to 1.40 V at tt_027C_1v80 and from
   1.82 V to 1.45 V at 1.89 V before xtgp is off, against 0.65 V before the
   change. That charge comes back through xchp within the hold phase, and no
   junction is forward-biased by it.

xp above vdd at the start of track
   The phi_local edge, coupled through xxup and xxdp, lifted xp to 1.935 V
   while the gate was at vss. xxcp, kept at 4/0.15 in the vdd well, ties xp to
   the recharged top plate in hold and brings it under 1.92 V.

1.8 th_ctrl
-----------

Strobe one tck edge late
   The first cut loaded the full wait on the edge after the synchroniser
   showed the acknowledge, and the logic bench found 30 strobe-timing
   misses, each exactly one edge late. The counter now loads the wait less
   one, so strobe rises exactly (wait + 1) x 16 edges after the
   acknowledge.

Enumerated state could not be forced
   Icarus refuses to force an enumerated variable from another scope, so
   the reset test could not start the state register at random. The state
   is now a plain 2-bit register with named constants. Synthesis is
   unaffected.

Reset test too short
   With four cycles after release the reset test missed a state register
   left out of reset. It now runs 2100 quiet cycles, longer than the 11-bit
   counter, and the same slip then gives two unknown outputs.

Fanout count crashed the timer
   OpenSTA's fanout violation count ended with signal 11 when called before
   report_check_types. Once a limit was set, eight fanout violations showed
   on clock buffers and one buffer. The SDC now sets a fanout limit of 16
   before the flow, and the count is taken after report_check_types.

First Netgen comparison mismatched
   Five fill and tap instances, which hold no device, were left in the
   routed netlist that Netgen compares with the extracted GDS. The netlist
   is now written without them.

Kit DRC deck asks for four threads
   A one-thread copy of the flow's KLayout deck is run instead.

Infinite slack read as a figure
   The flow's report reader took "INF" as a slack. pytest caught it, and
   slacks must now be finite and no larger than the clock period.

1.9 Model and its characterisation
----------------------------------

Start state read as samples
   With two warm-up periods the first characterisation edge fell while
   th_clock was still flushing its start state, and gave 290 mV errors. The
   warm-up is now four periods.

Ramps in place of a tone
   Ramps through each level 2.5 ns before the edge gave a turn-off delay
   term 45 % too large at ss_000C_1v71_rlo (-0.194 against -0.134 ns/V2
   from a continuous tone), and the model read 60.7 dB against 63.7 dB on
   transistors. A tone restarted at a new phase each period still read 62.2
   to 62.7 dB. The sampler keeps part of the previous period, so the
   characterisation uses continuous tones. One at 10/21 of the clock gave
   63.7 dB.

RC lag counted twice
   Fitting the sampling error as pedestal(x) + slope x delay(x) left the
   in-phase part of the track lag in the pedestal, where the model's own RC
   added it again, and the model was 1.34 dB high at ff_100C_1v89_rlo. The
   turn-off instant and pedestal are now fitted through the model's own
   track equation, which gave 0.75 dB there.

Follower current floor for one side
   The characterisation compared one side's follower current (297 uA at
   tt_027C_1v80) with the 300 uA floor meant for both sides together and
   reported a dead bias. The check now uses the total.

Bias copy sign
   The current into the tester's 0.45 V source read negative. The model
   parameter now takes the current as it flows into that source.

Crossings without the controller image
   After the droop bench began to run th_ctrl through d_cosim, ``make
   crossings`` still built only the layout, and signoff refused the droop
   runs at every crossing ("sim_args: there is no file"). The target now
   builds the controller image first, and the crossings were run again.

Droop figure taken for a unit slip
   At the crossings away from 100 C the droop bench reads 4.5 to 7.1 uV,
   and signoff judged such a figure as printed without its unit prefix, so
   the droop row read "not measured" there. The bench now lists droop_mv
   as printed in mV, as the forced_hold bench does for its error, and the
   crossings were run again.

Model low at 13/128
   The review of the built circuit (item R4.1) found the model on the
   typical parameters at 72.69 dB for a tone at 13/128 of the clock, where
   the transistors gave 76.22 dB at tt_027C_1v80, while the two agreed
   within 0.3 dB at 61/128. With the sampler fitted at one tone, every term
   in the square of the hold node's slope was folded into the pedestal
   polynomial, where it does not fall with frequency. The sampler is now
   fitted at 61/128 and 13/128 together, with a turn-off term and two
   pedestal terms in the square of the slope, and the agreement bench
   compares both tones. At tt_027C_1v80 the model now reads 76.21 dB
   against 76.22 dB at 13/128 and 69.03 dB against 68.68 dB at 61/128
   (agreement bench, revision 804f112).

Two tones with one set of linear terms
   The first joint fit gave both tones the same linear terms. It left 90 to
   140 uV of residual, against 15 uV at one tone, and predicted the hold
   node at 68.3 dB for 13/128 against 78.9 dB on transistors. The input's
   coupling into the hold node during hold is linear in level and slope but
   differs between the tones, so the 13/128 points now get linear terms of
   their own. With the level-times-slope-squared pedestal term alone, and no
   turn-off term, the output was predicted 1.5 dB high at 13/128 (77.95
   against 76.49 dB). Both figures come from the fit redone in Python on
   tone runs made by hand with plain ngspice at tt_027C_1v80, revision
   8ce4f46.

Agreement bench over its run time
   The first two-tone agreement bench (50 ps at 61/128, 200 ps at 13/128,
   21 sampling edges a tone, run uncommitted on revision 8ce4f46) took
   400 s of CPU at tt_027C_1v80, against 302 s for the one-tone bench, and
   the model bench 124 s against 98 s. It agreed within 0.10 dB at 61/128
   and 0.46 dB at 13/128. Each cut below moved a figure by more than its
   last printed digit. With them, the agreement and model benches and the
   model fault take 469.6 s together at tt_027C_1v80 against 475.7 s before,
   each pair run side by side on the shared machine (revisions 690f696 and
   8ce4f46, user and system time).

   .. list-table::
      :header-rows: 1
      :widths: 50 50

      * - Cut
        - Figure at tt_027C_1v80
      * - 61/128 tone run at a 100 ps step, where the sfdr bench takes 50 ps
        - transistor SFDR 68.92 to 68.68 dB, and 67.53 to 66.36 dB at
          ss_100C_1v71_rhi (the one-tone agreement bench at revision c3672d7
          against the two-tone one at revision 804f112)
      * - 13/128 tone run at a 500 ps step in place of 50 ps
        - transistor SFDR 76.24 to 76.21 dB
      * - 10 sampling edges at 13/128 in place of 21
        - model SFDR 76.32 to 76.20 dB at 13/128, in the fit redone in
          Python on the agreement bench's runs
      * - droop window 70 to 120 ns in place of 80 to 200 ns, 200 ps step
        - leak_v_per_ns -2.7e-9 to -1.7e-8 V/ns (the step alone 0.13 %)
      * - on-resistance run at a 20 ps step in place of 10 ps
        - ron_ohm 101.50 to 101.47 ohm

   The 3 warm-up holds in place of 4 (three falling edges flush th_clock's
   start state) moved both transistor SFDRs by 0.004 dB or less.

   Sixteen sampling edges at 61/128 were tried as well. They fall in eight
   pairs of nearby phases, and the model read 66.40 dB against 63.84 dB on
   transistors at ss_000C_1v71_rlo (agreement bench, revision a7d1c9c), an
   error of 2.57 dB. The 21 edges kept at 61/128 fall at nearly evenly
   spread phases, as 10/21 is within 1/2688 of 61/128, and the same runs
   refitted with them read 64.58 dB.

Model high at 13/128 after the redraw
   On the redrawn core the agreement bench at revision a055142 read the
   model at 80.66 dB against 74.52 dB on transistors at 13/128 at
   ff_000C_1v89_rlo, an error of 6.14 dB, while the other four corners and
   the 61/128 tone stayed within 1.6 dB. The followers were not the cause,
   as the output's cubic against the hold node from the transistor records
   was within 1 dB of the model's. The 13/128 tone run took steps of up to
   500 ps, about four track time constants of the 24/0.15 switch at that
   corner, and the integration error in track reached the held values. They
   scattered by 31 uV rms about a smooth function of the tone's phase, and
   the differential error carried 13 to 27 uV at the 5th, 7th and 9th
   harmonics beside 62 uV at the 3rd. The 10 sampling edges at 13/128 lie
   about a tenth of a cycle apart, so the 7th harmonic folded onto the 3rd
   in the fit. A hand run of that deck with steps of up to 50 ps over the
   first 64 holds put the hold node's 3rd harmonic at -85.1 dBc and the
   5th to 7th at -96 dBc or lower, against -77.9 dBc at 500 ps. The 13/128 run
   now takes 100 ps steps, as the 61/128 run does, and the follower is
   fitted as the next entry gives. The table below gives the agreement
   bench at revision bc7414e (``signoff sim`` at each corner, -j 1) in dB,
   with the row's figure at revision a055142 for comparison.

   .. list-table::
      :header-rows: 1
      :widths: 28 12 12 12 12 12 12

      * - Corner
        - 61/128 model
        - 61/128 transistors
        - 13/128 model
        - 13/128 transistors
        - Figure
        - Before
      * - tt_027C_1v80
        - 70.79
        - 71.21
        - 75.78
        - 75.61
        - 0.42
        - 0.29
      * - ss_100C_1v71_rhi
        - 68.76
        - 68.63
        - 75.43
        - 75.33
        - 0.13
        - 0.28
      * - ss_000C_1v71_rlo
        - 66.53
        - 65.11
        - 73.73
        - 73.14
        - 1.42
        - 1.42
      * - ff_000C_1v89_rlo
        - 71.80
        - 71.95
        - 74.51
        - 75.50
        - 0.98
        - 6.14
      * - ff_100C_1v89_rlo
        - 64.81
        - 64.90
        - 64.88
        - 64.97
        - 0.09
        - 1.56

   The CPU of the agreement bench at tt_027C_1v80 went from 381.4 to
   397.3 s and that of the model bench from 90.6 to 95.5 s (user and
   system time, revisions a055142 and bc7414e, each beside one other run),
   4.4 % for the two together. The model bench reads 70.79 dB there.

   The 100 ps step is not converged at ff_000C_1v89_rlo. Over the same 64
   holds it puts the hold node's 3rd harmonic at -79.2 dBc and the output's
   at -75.3 dBc, against -85.1 and -79.9 dBc at 50 ps, so the transistor
   figure at 13/128 at that corner depends on the step by about 4 dB.
   50 ps steps would add about 120 s of CPU to each agreement run.

Follower fitted about the input's common mode
   The hold nodes sit a pedestal below 0.3 V, 16.2 mV at tt_027C_1v80 on
   the redrawn core against 10.5 mV before. The follower cubic had been
   fitted over 0.3 V plus and minus 0.27 V, and a cubic cannot follow the
   change of curvature over that shift. From the records of the agreement
   bench at revision a055142, the output's cubic against the hold node
   was 6 to 20 % larger than the model's, and the model read 1.56 and
   1.39 dB high at ff_100C_1v89_rlo, where the followers set the SFDR. The
   DC sweep evaluated about the held common mode matched the records'
   3rd harmonic within 0.3 dB at every corner. The follower is now fitted
   over the same window centred on the held common mode (the mean of both
   hold nodes at the sampling edges). With the sampler fit redone in Python
   on those runs, the errors at ff_100C_1v89_rlo fell to 0.09 and 0.26 dB.

Model 1.4 dB high at 61/128 at ss_000C_1v71_rlo
   On the redrawn core the model reads 66.53 dB against 65.11 dB on
   transistors at 61/128 at ss_000C_1v71_rlo (agreement bench at revisions
   a055142 and bc7414e), where the old core agreed within 0.75 dB. The
   followers add nothing there. The held values of the 61/128 run scatter
   by 96 uV rms about a smooth function of the tone's phase at that corner,
   against 31 to 46 uV at the others, and the fit takes 21 edges. Refitted
   in Python on the 131 holds of the revision a055142 run, the error at
   61/128 spread from -1.15 to +1.44 dB over five starting holds. From the
   first hold, 42 edges at 61/128 and 59 at 13/128 gave 0.46 dB, and 128 at
   both gave 0.00 dB. The error is inside the 3 dB of model_agreement, and
   the edge count at 61/128 is unchanged.

More sampling edges at 13/128 (not kept)
   The fit was redone in Python on the tone runs of the agreement bench at
   revision a055142, with the 13/128 edges taken from five starting holds
   (0, 16, 32, 48 and 64 after the warm-up) and the follower fitted as
   above. At ff_000C_1v89_rlo the error
   at 13/128 spread from -2.40 to +5.74 dB with 10 edges, -1.79 to
   +1.74 dB with 40, and -0.19 to +0.32 dB with 64, where the 64 phases are
   evenly spread. Each added edge costs the model bench about 1.2 s of CPU,
   so 64 edges would add about 63 s (13 % of both benches), and the model
   would fit the 500 ps step's error. On the 100 ps runs at revision
   bc7414e the same refit spread from -1.75 to +0.73 dB with 10 edges,
   -1.21 to +0.88 dB with 30 and -0.45 to +0.41 dB with 40. The model
   bench keeps 10 edges.

First sampling edge after a held warm-up
   With the tone runs on the KLU solver (section 1.11), the agreement bench
   read 3.77 dB at ff_100C_1v89_rlo, over the 3 dB of model_agreement
   (``signoff sim`` at revision b38aef7). The model gave 69.29 dB at 7/64
   against 65.52 dB on transistors. In that run th_clock started in a state
   that held through all three warm-up periods, so the hold node stayed at
   its start value of 0.119 V and the first sampling edge's track phase
   began 0.4 V away from the input. That edge read 0.47 mV off the Sparse
   run, in which the sampler tracked from the first period. The 9-edge fit
   took it as a cubic pedestal term of +0.0138 V/V³ (-0.0015 on Sparse),
   which cancelled part of the followers' third harmonic in the model. The
   same run on KLU with 50 ps and 10 ps steps read 3.18 and 3.39 dB, and
   with trtol=1 3.45 dB, where Sparse with 50 ps steps read 0.47 dB, so the
   step was not the cause.

   The first edge after the warm-up is now left out of every fit. The
   agreement bench also fits every later edge of its own records (127 at
   61/128 and 63 at 7/64), which costs no simulation. The model bench keeps
   21 and 9 edges from short runs, each one period longer than before. The
   table below gives model_agreement's figure in dB for each choice. The
   first column is the bench on KLU at revision b38aef7, and the others are
   the fit redone in Python on the same runs.

   ================  ================  ==================  ==================
   Corner            21 and 9 edges    21 and 9 edges,     Every edge,
                                       first left out      first left out
   ================  ================  ==================  ==================
   tt_027C_1v80      0.11              0.08                0.12
   ss_100C_1v71_rhi  0.16              0.23                0.15
   ss_000C_1v71_rlo  2.21              2.11                0.40
   ff_000C_1v89_rlo  2.04              0.77                0.04
   ff_100C_1v89_rlo  3.77              0.72                0.70
   ================  ================  ==================  ==================

   The bench at revision 7dc4584 read 0.71 dB at ff_100C_1v89_rlo. The
   model bench's short fit puts the model's SFDR at 61/128 up to 0.8 dB away
   from the agreement bench's, so the typical parameters are now taken
   from the agreement bench.

1.10 th_sampler after the review of the built circuit
-----------------------------------------------------

The review of the built circuit asked for cross-coupled dummy switches
(R4.2) and for a compact bootstrap loop with a slow phib filter on each side
(R4.3). Each figure below names its bench, corner and revision, run with
``signoff sim signoff/cunning_hold.toml`` on the extracted core unless
another configuration is named. "Hand runs" are runs of a deck written by
``signoff sim`` in ngspice, with the extracted netlist of the named
revision changed as the entry says.

Bottom plate released at once by the local filters
   With each side's slow phib filter at the former l = 16 um beside its own
   pull-down (19441d1), phib_slowp and phib_slown came out at 6 fF against
   the 28 fF of the shared track, and the bottom plates were let go
   earlier. The stress bench at ss_000C_1v71_rlo gave junction_forward_v of
   0.417 V at the source of xbip, and 1.954 V on xcgp at 0 C and 1.89 V at
   that corner. In hand runs of that deck the gate was still held about
   0.4 ns into track while the top plate shared its charge, and the
   released bottom plate followed the top plate down. The filters are now
   l = 40 um (section 2.7).

Top-plate keeper drained the boost capacitor
   Hand runs of the stress deck at ss_000C_1v71_rlo on 19441d1 with the
   filters at l = 32 um showed the top plate falling by 0.47 V before the
   gate rose. At the start of track xxcp, on while the gate is low,
   conducts from tp into xxdp as xp is pulled down. Hand runs of the ron
   deck at ss_000C_1v71_rlo on 19441d1 with the filters at l = 40 um gave
   194.0 ohm with the 4/0.15 keeper and 165.1 ohm with a 1/0.15 one. At
   l = 24 um a 4/0.5 keeper gave 138.5 ohm and a 1/0.15 one 133.6 ohm, but
   the transistor procedure of the script sets the strip pitch for
   l = 0.15 um, and the first build of the 4/0.5 keeper shorted its strips
   (LVS and DRC failed). The keeper is 1/0.15 in one finger.

Wider bottom-plate pull-down
   Hand runs of the ron deck at ss_000C_1v71_rlo on 19441d1 with xbgp and
   xbgn widened to 12 and 16 um gave 140.5 and 159.2 ohm at l = 16 um, and
   224.0 and 303.1 ohm at l = 32 um, against 131.2 and 164.8 ohm at 8 um.
   A stronger pull-down fights the input for longer, and the width stays
   8 um.

Slow phib filter too long for the upper row
   At l = 40 um the filter is about 43 um long and its ends may not drop
   through a boost capacitor. It lies in the top row, and its driven end
   reaches the phib track along the top of its ring, beyond the capacitor.
   Its n-well first stood 1.0 um from the ct filter's well, where both
   rule decks ask for 1.27 um, and it moved 0.5 um outwards.

1.11 Bench run times
--------------------

The benches were shortened so that CI fits its CPU budget, mostly by letting
the step follow the truncation error between the clk edges. Each trial below
moved a figure by more than its resolution and was not kept. Unless stated,
it was run at tt_027C_1v80 with ngspice on the deck that ``signoff sim`` wrote
for the bench at revision f8865f8, with only its analysis line or options
changed, on the extracted core.

Stress peaks between steps
   With steps of up to 1 ns, and again up to 50 ps, the stress bench read
   junction_forward 1.5 mV low (0.1722 V against 0.1737 V with 10 ps steps).
   The peak is a bump about 200 ps wide after a track start, and the coarser
   steps straddled its top. Steps of up to 20 ps read 0.1729 V and are kept.

SFDR with coarser steps
   The sfdr bench read 68.81 dB with steps of up to 100 ps, and 68.68 dB at
   trtol=3 with steps of up to 200 ps, against 68.92 dB with its 50 ps steps.
   At trtol=1 with steps of up to 200 ps it read 68.93 dB but took as long
   as before. The bench keeps its 50 ps steps.

SFDR at 100 ps steps on the redrawn core
   The first clean-clone CI run with the redrawn core and the two-tone
   agreement bench (revision a055142) took 107.4 CPU minutes, over the
   100 that CI is allowed. The sfdr deck of that run was then run by hand
   in ngspice at three step limits, with nothing else changed. The figures
   are given in the table below, in dB, with the CPU time of each run.

   ================  ===============  ===============  ===============
   Corner            10 ps            50 ps            100 ps
   ================  ===============  ===============  ===============
   tt_027C_1v80      71.59 (749 s)    71.26 (246 s)    71.20 (193 s)
   ss_100C_1v71_rhi  69.24 (729 s)    68.94 (229 s)    68.63 (181 s)
   ================  ===============  ===============  ===============

   The 50 ps steps of the bench already read 0.3 dB below 10 ps steps, on
   the low side, so the figure's error is set by the step and not by its
   printed digits. The bench now takes steps of up to 100 ps, which read
   0.4 to 0.6 dB low, and 3 warm-up holds in place of 8, as the tone runs
   of the agreement bench do. The sfdr bench and the agreement bench's
   61/128 run are now the same record. A clk source with smooth tanh edges
   in place of the pulse was tried as well, to take the breakpoints out of
   every edge, and it saved nothing (197 s against 193 s at tt_027C_1v80).

Agreement bench's low tone on 128 samples
   After the sfdr cut above, the agreement bench was still the longest in
   CI: its 13/128 run took as long as its 61/128 one (about 150 s each at
   tt_027C_1v80) once its step was brought to 100 ps (section 1.9). The low
   tone is now 7/64 of the clock on a 64-sample record, with 9 sampling
   edges for the characterisation in place of 10, which halves that run.
   ``signoff sim signoff/cunning_hold.toml agreement`` at the five corners,
   five runs at once on the changes committed as 8777fb0, took 304 s a run
   from first file to last, where the 13/128 bench had taken 397 s of CPU
   at tt_027C_1v80 (revision bc7414e). The row's figure is 1.42 dB at
   ss_000C_1v71_rlo as before, where the 61/128 tone sets it, and the low
   tone's error is 0.26 to 1.36 dB, the largest at ff_000C_1v89_rlo.

CI over its CPU budget after the cuts
   CI is allowed 100 CPU minutes. The clean-clone runs of ``.ci/run`` with
   an empty HOME on eight cores gave the figures below, each the CPU time
   that ``runs/ledger.py`` prints for ``make test``.

   ========  ==========================================  ===========
   Revision  Change                                      CPU (min)
   ========  ==========================================  ===========
   a055142   bench cuts above, redrawn core, two tones   107.4
   4f7e0ca   sfdr at 100 ps, low tone at 7/64 on 64      110.5
   c67c82e   as 4f7e0ca, held to two cores (taskset)     102.4
   9e19ada   KLU solver for the transient benches        84.8
   ========  ==========================================  ===========

   The run held to two cores took 56 minutes of wall time, and the run at
   9e19ada 14 min 49 s on eight cores. The budget is met from 9e19ada on
   (KLU solver for the transient benches, below).

   The second run cut about 4 minutes from the sfdr bench and 3 from the
   agreement bench's low tone, but benches left unchanged between the two
   runs took 5 to 30 % longer in the second (stress 7.84 against
   10.19 minutes), so the figure moves by several minutes from run to run
   on this machine, where eight runs share the cores. Until 9e19ada the
   budget was not met. The longest benches at 4f7e0ca were the agreement
   (28.6 minutes), testmode (20.0), sfdr (14.9), stress (10.2) and the
   model bench with its planted fault (15.2). The sfdr bench
   and the agreement bench's 61/128 run are the same simulation, and the
   model bench repeats the agreement bench's characterisation, but signoff
   shares no results between benches.

KLU solver for the transient benches
   Every whole-circuit transient deck now runs on KLU, set in
   ``benches/harness.inc`` and ``benches/ctrl_harness.inc``. The noise deck,
   which KLU breaks, and the small block decks stay on Sparse. Each bench
   that moved was run at tt_027C_1v80 with ``signoff sim`` on both solvers,
   eight runs at once on eight cores, at revision 2af979c and with only the
   solver line added (revision b38aef7). The table below gives each figure
   and the bench's run time in minutes, summed over its runs.

   ===========  ======================  ==========  ==========  ======  ======
   Bench        Figure                  Sparse      KLU         Sparse  KLU
   ===========  ======================  ==========  ==========  ======  ======
   function     gain                    0.960682    0.960681    0.43    0.36
   sfdr         sfdr_db                 71.208      71.453      2.86    2.23
   settle       settle_ns               2.4352      2.4352      0.30    0.24
   feedthrough  feedthrough_db          -90.416     -90.416     0.42    0.32
   droop        droop_mv                0.011497    0.011497    1.96    1.56
   offset       offset_mv, 30 samples   -2.7105     -2.7089     3.92    3.20
   power        power_mw                1.4788      1.4788      0.19    0.15
   stress       stress_v, 0 C, 1.89 V   1.9248      1.9248      3.49    2.66
   forced_hold  error_mv                0.01363     0.00294     0.99    0.74
   testmode     hold_error_mv           0.38754     0.38754     9.52    7.81
   model        sfdr_db                 70.798      71.567      1.39    1.16
   agreement    sfdr_error_db           0.416       0.115       4.94    3.85
   all                                                          30.39   24.29
   ===========  ======================  ==========  ==========  ======  ======

   KLU took 20 % less time. The sfdr figure moved by 0.25 dB, towards the
   71.59 dB that 10 ps steps gave in the study above, and junction_forward
   at 100 C by 0.6 mV. The model's figures moved by up to 4.4 dB at other
   corners, which is the fault of its fit described in section 1.9 (first
   sampling edge after a held warm-up).

Forced-hold error at the default trtol
   The forced_hold bench read 0.0142 mV with steps of up to 100 ps, against
   0.0035 mV with its 10 ps steps, and with steps of up to 1 ns it read
   0.0462 mV at ff_000C_1v89_rlo against 0.0058 mV (``signoff sim`` at
   revision fdf9511). The figure is the difference of two held values near
   0.384 V, and the KLU solver in place of Sparse alone moved it by
   0.005 mV at tt_027C_1v80. At trtol=1 with steps of up to 1 ns it reads
   0.0036 mV at tt_027C_1v80 and 0.0081 mV at ff_000C_1v89_rlo, and that
   setting is kept.

Function gain at the default trtol
   With steps of up to 1 ns the function bench read a gain of 0.95621 at
   ff_100C_1v89_rlo against 0.95632 with 10 ps steps (``signoff sim`` at
   revision fdf9511, and the same deck with its old analysis line). At
   trtol=1 it reads 0.95625, and that setting is kept.

Test modes at reltol 1e-3
   reltol=1e-3 halved the testmode run time but moved testmode_hold at
   update_clk=1 from 0.290 to 0.259 mV. ngspice drops trtol to 1 in any deck
   with XSPICE devices, and setting it back to 7 with xtrtol gave the same
   saving with 0.2975 mV. The th_ctrl decks now set xtrtol instead.

Sampler on-resistance with 1 ns steps
   The ron bench of the th_sampler configuration read 172.25 ohm at
   ss_000C_1v71_rlo with steps of up to 1 ns, against 173.60 ohm (``signoff
   sim`` at revision b4809d8 with the analysis line changed). The figure is
   a drop of about 9 mV between two nodes near 0.3 V. The bench keeps its
   10 ps steps, at about 5 s a run.

Ledger run times of the th_ctrl benches
   ``runs/ledger.py`` took each run folder's time from its first file to its
   last, and the d_cosim image that signoff links into the testmode and
   droop folders carries the time it was built, so each such run read
   about 2500 s. Links are now left out.

1.12 The interleaved pair
------------------------

These came up while th_pair_clock and the pair's benches were built, each
checked with ``signoff sim`` at tt_027C_1v80 on the schematic.

* The channel flop did not advance at the falling edge where continuous
  track was entered, so after a sample of channel A newest_b still named
  B. Its advance term was the inverse of the continuous-track request
  alone. It is now the inverse of forced hold or of the request together
  with the selected channel's continuous-track register, so the flop
  advances at every edge where the selected channel really samples.
* Under mismatch the channel flop stood still at the first clk edge in 3 of
  30 samples, so one channel sampled twice running and the pair's
  measurements read the wrong order. The flop starts at random, and the
  benches now leave out four edges and check the alternation after them.
* The first forced-hold schedule of the pair_forced_hold bench met only one
  state of the channel flop from continuous track, because the flop also
  stops while continuous track is requested. The second request moved by one
  clk period, and the measurement fails if any of the four cases is
  missing.
* The pair's first top level wrote a metal resistor's size with a ``u``
  suffix, which the kit's scale applied again and gave a resistance near
  zero. Sizes are written without it, as elsewhere.

2 Attempts at missed rows
=========================

2.1 device_stress at ff_000C_1v89_rlo
-------------------------------------

The row was missed at 2.129 V by the first sampler in the whole circuit. Each
attempt below was run with the stress bench at ff_000C_1v89_rlo on the
schematic, and the figure is the peak it printed.

The attempts are listed in the table below, in the order they were made.

.. list-table::
   :header-rows: 1
   :widths: 70 20

   * - Change
     - Peak (V)
   * - first sampler, bottom plate on the input in continuous track
     - 2.129
   * - 100 fF more on phi and phib, nothing else
     - 2.006
   * - top-plate PMOS gate pull-up 3 um and bottom-plate pull-down 4 um
     - 2.014
   * - hold-down cut to 2 um
     - 1.978
   * - skewed local inverter driving the hold-down
     - 1.978
   * - per-side latch keeping the bottom plate off until the next hold
     - 2.146
   * - shared latch with a three-input gate for the series switch
     - 2.05
   * - phib filter alone, no phi filter
     - 1.970
   * - phi filter of 1 um, 2 um and 6 um length
     - 1.954, 1.945, 1.945
   * - phi filter 4 um, phib filter 2 um
     - 1.944
   * - series switch on ctb with a 29 kohm follower path, both filters 3 um, shared ct inverter, wider continuous-track and gate pull-ups
     - 1.942

The last line is the design now in ``circuits/th_sampler.spice``, and the row
is met with 8 mV of margin.

2.2 device_stress with 30 mV of margin, and junction_forward
------------------------------------------------------------

The review of the first circuit asked for stress_v of 1.92 V or less wherever
device_stress runs, including ss_100C_1v71_rhi at 0 C and 100 C with 1.89 V,
and for junction_forward_v of 0.3 V or less. Each attempt below was run with
the stress bench on the schematic. "tt" is tt_027C_1v80, "ff" is
ff_000C_1v89_rlo and "ss, 0 C" is ss_100C_1v71_rhi at 0 C and 1.89 V.

The attempts are listed in the table below, in the order they were made.

.. list-table::
   :header-rows: 1
   :widths: 52 14 14 20

   * - Change
     - stress_v (V)
     - junction_forward_v (V)
     - Run
   * - first circuit
     - 1.852, 1.942, 1.954
     - 0.649, 0.730, 0.650
     - tt, ff, ss, 0 C
   * - xchp and xctp in a vdd well, 152 fF boost capacitor, hold-down gated
       by xp, 4/0.15 xxup, phib filter 12 um, filter wells on the driven
       ends, ct filtered through 12 um
     - 1.851, 1.984
     - 0.288, 0.366
     - tt, ss, 0 C
   * - 160 fF, 8/0.15 bottom-plate pull-down on a 20 um phib filter, xctp
       8/0.15, xchp and xxcp 4/0.15, xxup 3/0.15, ct filter 20 um,
       continuous-track bottom-plate path 15 um
     - 1.845, 1.936
     - 0.121, 0.248
     - tt, ss, 0 C
   * - 170 fF, phi filter 5 um, xctp back to 4/0.15, 8/0.15 gate clamp in
       continuous track
     - 1.953, 1.945
     - 0.105, 0.107
     - ff, ss, 0 C
   * - 200 fF, ct filter 60 um
     - 1.942, 1.931
     - 0.106, 0.108
     - ff, ss, 0 C
   * - continuous-track inverter pull-down 1/0.5
     - 1.929
     - 0.106
     - ff
   * - inverter pull-down 1/1.5, pull-up 1/0.3
     - 1.949
     - 0.105
     - ff
   * - xp pulled up from vdd, xxcp removed, 1/0.15 inverter with 100 fF on
       ctb
     - 1.978
     - 0.088
     - ff
   * - both hold-down devices gated by xp, xtgp 6/0.15, phi filter 7 um
     - 2.289
     - 0.351
     - ff
   * - only the upper hold-down device gated by xp, xtgp 8/0.15
     - 2.007
     - 0.117
     - ff
   * - hold-down on a 3 um phib filter, bottom-plate pull-down on its own
       20 um filter
     - 1.941
     - 0.122
     - ff
   * - 2/0.15 hold device gated by xp, phi filter 5 um
     - 1.942
     - 0.078
     - ff
   * - phi filter 10 um
     - 1.948
     - 0.212
     - ff
   * - phi filter 5 um, xxcp back at 4/0.15 in the vdd well
     - 1.921, 1.937
     - 0.114, 0.123
     - ff, ss, 0 C
   * - hold device 4/0.15, phi filter 6 um
     - 1.921, 1.927
     - 0.142, 0.170
     - ff, ss, 0 C
   * - phib filter 4 um
     - 1.912, 1.920
     - 0.112, 0.115
     - ff, ss, 0 C
   * - continuous-track bottom-plate path 12 um
     - 1.919, 1.914
     - 0.115, 0.098
     - ss, 0 C; ss_100C_1v71_rhi at 100 C and 1.89 V

The last line is the design now in ``circuits/th_sampler.spice``. With it the
stress bench gave stress_v of 1.739 to 1.912 V and junction_forward_v of 0.098
to 0.164 V at the five corners, and 1.919 V and 1.914 V at ss_100C_1v71_rhi at
0 C and 100 C with 1.89 V. The same sweep at ss_000C_1v71_rlo, which no row
asks for, gave 1.926 V at 0 C: the low resistor filters less of the phi
driver's overshoot on phi_local.

2.3 switch_ron on the extracted core
------------------------------------

The row of ``signoff/th_sampler.toml`` was missed by the first layout of
the repaired netlist. Each attempt below was run with the ron bench at
ss_000C_1v71_rlo on the extracted core, and the figure is the worst
on-resistance it printed. The schematic gives 139.2 ohm at that corner.

The attempts are listed in the table below, in the order they were made.

.. list-table::
   :header-rows: 1
   :widths: 70 20

   * - Change
     - Ron (ohm)
   * - first layout of the repaired netlist
     - 221.8
   * - top-plate devices side by side, gate track between the input and top-plate tracks
     - 206.6
   * - ct_local between the supply tracks, phib_slow beside vss
     - 282.4
   * - phib_slow between phib_local and phib
     - 198.5
   * - xbg beside xbi, shorter phib_slow track
     - 200.1
   * - fourth layout, xrbs shortened from l = 20 um to l = 12 um in the netlist and the script
     - 149.7
   * - xrbs at l = 16 um, for the junction row (section 2.5)
     - 173.6

The last line is the design now in ``circuits/th_sampler.spice`` and
``layout/th_sampler.tcl``, and the row is met at every corner: 128.7, 172.6,
173.6, 103.7 and 126.3 ohm at tt_027C_1v80, ss_100C_1v71_rhi,
ss_000C_1v71_rlo, ff_000C_1v89_rlo and ff_100C_1v89_rlo (``signoff run
signoff/th_sampler.toml``). The layout held no further large saving on gp,
tp or phib_slow, so the repair was made in the netlist, where it counts the
drawn phib_slow wiring. At l = 12 um the bottom plates were released so early
that the junction row was missed at ss_000C_1v71_rlo (section 2.5), and
l = 16 um is the compromise between the two rows.

2.4 device_stress margin on the extracted core
----------------------------------------------

The review of the first circuit asked that device_stress hold with at least
30 mV of margin, that is at most 1.92 V, where the row allows 1.95 V. The
schematic meets it (section 2.2). The extracted core does not, at
ss_100C_1v71_rhi with 0 C and 1.89 V, where the boost ratio is highest. Each
attempt below was run with the stress bench at that point on the extracted
core (``signoff sim signoff/cunning_hold.toml stress --corner
ss_100C_1v71_rhi --at temp=0 --at vdd=1.89``). The figure is the peak it
printed, with the junction row's figure from the same run, and the switch
on-resistance at ss_000C_1v71_rlo and ss_100C_1v71_rhi from the ron bench of
``signoff/th_sampler.toml`` on the same layout.

The attempts are listed in the table below, in the order they were made.

.. list-table::
   :header-rows: 1
   :widths: 52 14 14 20

   * - Change
     - Peak (V)
     - Junction (V)
     - Ron (ohm)
   * - xrbs at l = 20 um
     - 1.927
     - 0.093
     - 198.5, 184.2
   * - xrbs at l = 12 um
     - 1.932
     - 0.262
     - 149.7, 157.1
   * - as above, xxdp and xxdn 4/0.15 in two fingers instead of 2/0.15
     - 1.975
     - 0.231
     - 162.3 (worst of the five corners)
   * - as above, xxcp and xxcn 2/0.15 instead of 4/0.15
     - 1.964
     - 0.213
     - 147.8 (worst of the five corners)
   * - xrbs at l = 16 um, for the junction row (section 2.5)
     - 1.928
     - 0.184
     - 173.6, 172.6
   * - a slow phib filter a side at l = 40 um, 1/0.15 top-plate keeper,
       24/0.15 switches with their dummy switches (sections 2.6 and 2.7),
       revision 6ae798b
     - 1.930
     - 0.118
     - 137.8, 114.8

The next to last line was the design before the review of the built
circuit, 1.928 V, 22 mV under the limit. The last line is the design now,
1.930 V, 20 mV under the limit. The earlier design was also run with
``make crossings`` at ss_000C_1v71_rhi with 0 C and 1.89 V, which is the
same point, since both corners have slow devices and high res and cap. The
peak of the second line is the cascode xcgn between its gate
at vdd (1.89 V) and the hold-down node dn. At the start of track phib_slow
releases the bottom plate bn before xbin conducts, while xxdn is still
pulling xn down against xxcn, which holds xn at tn until gn rises. For about
0.3 ns the top plate tn loses charge through xxcn and xxdn, bn dips to
-0.26 V, and gn and dn follow it to -0.04 V through the device overlaps. The
stronger pull-down of xn in the third and fourth lines turns xtgn on sooner,
so less boost charge is lost and the gate is boosted higher, but it drives xn
itself 74 mV below vss, and xxun then sees more than vdd. The 30 mV target
stays open in ``signoff/pending`` with the design's figure, while the row
itself is met.

2.5 junction_forward at the slow cold corner and the crossings
---------------------------------------------------------------

With xrbs at l = 12 um, the whole stress bench found junction_forward over
its 0.3 V row at the CI corner ss_000C_1v71_rlo, 0.338 V (``signoff sim
signoff/cunning_hold.toml stress`` at four of the CI corners), and ``make
crossings`` found it over at two crossings, 0.318 V at ss_000C_1v71_rhi and
0.301 V at fs_027C_1v80. Each is at the source of a bottom-plate pull-down
(xbgp or xbgn), in the first track phase after the operating point. At the
start of track xxcp still holds xp at tp while xxdp pulls it down, so tp
loses charge to vss through both for about 0.4 ns, and the bottom plate,
already let go by phib_slow, follows tp down to -0.34 V. The attempts below
were run on the extracted core with the stress bench, at ss_000C_1v71_rlo or
at the crossing ss_000C_1v71_rhi as the table says. Each also runs the
device_stress_boost points, and the peak at 0 C and 1.89 V is given beside
it. The on-resistance is the worst of the five CI corners from the ron bench
of ``signoff/th_sampler.toml`` on the same layout.

The attempts are listed in the table below, in the order they were made.

.. list-table::
   :header-rows: 1
   :widths: 44 16 12 12 16

   * - Change
     - Corner
     - Junction (V)
     - Peak (V)
     - Ron (ohm)
   * - xrbs at l = 12 um
     - ss_000C_1v71_rhi
     - 0.318
     - 1.932
     - 157.1
   * - xxcp and xxcn gated by phi_local instead of the switch gate
     - ss_000C_1v71_rhi
     - 0.353
     - 2.005
     - 125.0
   * - as above, xrbs at l = 16 um
     - ss_000C_1v71_rhi
     - 0.296
     - 2.001
     - 128.8
   * - as above, xrbs at l = 20 um
     - ss_000C_1v71_rhi
     - 0.239
     - 1.998
     - 131.5
   * - xrbs at l = 12 um
     - ss_000C_1v71_rlo
     - 0.338
     - 1.942
     - 157.1
   * - 2/0.15 keeper on each bottom plate, gated by xp or xn
     - ss_000C_1v71_rlo
     - 0.324
     - 1.942
     - 161.4
   * - xrbs at l = 14 um
     - ss_000C_1v71_rlo
     - 0.307
     - 1.938
     - 165.3
   * - xrbs at l = 16 um
     - ss_000C_1v71_rlo
     - 0.276
     - 1.935
     - 173.6

The last line is the design. Gating xxcp and xxcn by phi_local ends their
fight with xxdp and xxdn, so the top plate no longer loses charge before the
switch PMOS conducts, and the on-resistance fell by some 30 ohm. But xn then
falls without that fight while the top plate drops by 0.73 V as it shares
its charge, and the PMOS overlap drives xn 108 mV below vss, so that xxcn
sees 2.0 V from drain to well, over the 1.95 V device_stress row. The keeper
could not hold the bottom plate against the current of that fight. A longer
xrbs holds the bottom plates until the gates rise, at the cost of
on-resistance, and l = 16 um leaves 6 ohm of that row. The crossings with
this design are given in cunning_hold crossings and mismatch, section 1:
every row is met there, junction_forward at 0.252 V at ss_000C_1v71_rhi and
0.223 V at fs_027C_1v80.

2.6 SFDR aim of 66 dB on the extracted core
-------------------------------------------

The project aims at 66 dB of SFDR on the extracted core at every corner,
where the sfdr row asks for 54 dB. The worst corner is ss_000C_1v71_rlo,
and each attempt below was run there with the sfdr bench. The spur is the
third harmonic (bin 55) in every run.

The attempts are listed in the table below, in the order they were made.

.. list-table::
   :header-rows: 1
   :widths: 62 14 24

   * - Change
     - SFDR (dB)
     - Revision
   * - as reviewed, one slow phib filter on a 126 um track
     - 63.81
     - c3672d7
   * - cross-coupled dummy switches, a slow phib filter at l = 16 um beside
       each bottom-plate pull-down, the bottom-plate devices beside the
       switch, the boost capacitor between the top-plate and bottom-plate
       devices
     - 63.42
     - 19441d1
   * - slow phib filters at l = 40 um in the top row, 1/0.15 top-plate
       keeper (section 2.7)
     - 64.16
     - 55dea2e
   * - switches and dummy switches 24/0.15 in twelve fingers
     - 65.03
     - 6ae798b

With the last line the sfdr bench gave 71.26, 68.94, 71.95 and 64.81 dB at
tt_027C_1v80, ss_100C_1v71_rhi, ff_000C_1v89_rlo and ff_100C_1v89_rlo
(revision 6ae798b), against 68.92, 67.53, 70.05 and 64.21 dB before. At
ff_100C_1v89_rlo the followers' third-order term sets the spur, as the
hold-node column of cunning_hold 100 MS/s differential track-and-hold,
section 4, shows, so the sampler alone cannot lift that corner to the aim.
The aim is missed after three attempts, and it stays open in
``signoff/pending``. In the clean-clone CI run at revision 4f7e0ca, whose
sfdr bench takes steps of up to 100 ps (section 1.11), the same design gives
65.11 dB at ss_000C_1v71_rlo and 64.90 dB at ff_100C_1v89_rlo. Hand runs of the sfdr deck at the same corner separate
the causes. On 55dea2e, taking out every extracted capacitor of gp, gn, tp,
tn, bp and bn gave 76.99 dB, taking out only those of gp, gn, tp and tn to
nets that do not follow the input gave 72.50 dB, and taking out only their
capacitors to vdd and vss (about 19 fF a side) gave 74.04 dB. That
capacitance comes mostly from the devices on those nets and their guard
rings rather than from the tracks, and no placement tried here moved it.
The other hand runs are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 66 14 20

   * - Change in the extracted netlist
     - SFDR (dB)
     - Revision
   * - slow phib filters at l = 32 um
     - 65.09
     - 19441d1
   * - boost capacitors 11.5 um square
     - 62.74
     - 19441d1
   * - switches and dummy switches 20 um, 24 um
     - 64.03, 64.79
     - 55dea2e
   * - switches 24 um, filters at l = 48 um and 64 um
     - 64.99, 64.11
     - 55dea2e
   * - switches 32 um, filters at l = 48 um
     - 65.51
     - 55dea2e
   * - a diode-connected 1/0.15 nfet across each slow filter, for a fast
       rising edge
     - 64.49
     - 55dea2e
   * - hold-down devices xcg and xhd 1.5 times wider
     - 62.40
     - 55dea2e
   * - gate clamps xcvp and xcvn 2/0.15
     - 64.21
     - 55dea2e

A larger boost capacitor lowered the figure, and a smaller one missed the
on-resistance row (section 2.7), so the boost capacitor stays 9.84 um
square. The 32 um switch was not drawn, because it would add about 8 um to
each side of the row for 0.5 dB.

2.7 junction_forward and switch_ron with a slow phib filter a side
-------------------------------------------------------------------

The slow phib filter of each side trades the junction row against the
on-resistance row. Held too briefly, the bottom plate dips below vss as the
top plate shares its charge. Held too long, the boost capacitor is short of
charge at the next track phase. The junction figure below is from the stress
bench at ss_000C_1v71_rlo, and the on-resistance from the ron bench of
``signoff/th_sampler.toml`` at the same corner. Rows marked "hand" are hand
runs on the extraction of the named revision with the filters and the
keeper changed.

The attempts are listed in the table below, in the order they were made.

.. list-table::
   :header-rows: 1
   :widths: 48 16 14 22

   * - Change
     - Junction (V)
     - Ron (ohm)
     - Revision
   * - l = 16 um, 4/0.15 keeper
     - 0.417
     - 131.2
     - 19441d1
   * - l = 32 um
     - 0.329
     - 164.8
     - 19441d1, hand
   * - l = 40 um
     - not run
     - 194.0
     - 19441d1, hand
   * - l = 24 um, 4/0.5 keeper
     - 0.376
     - 138.5
     - 19441d1, hand
   * - l = 36 um, 1/0.15 keeper
     - 0.271
     - 157.4
     - 19441d1, hand
   * - l = 40 um, 1/0.15 keeper
     - 0.235
     - 165.1
     - 19441d1, hand
   * - l = 40 um, 1/0.15 keeper, drawn
     - 0.190
     - 170.0
     - 55dea2e
   * - boost capacitors 8.84 um and 9.34 um square
     - not run
     - 249.0, 201.1
     - 55dea2e, hand
   * - switches and dummy switches 24/0.15
     - 0.207
     - 137.8
     - 6ae798b

The last line is the design. With the same changes the stress bench at
ss_100C_1v71_rhi at 0 C and 1.89 V gave 1.933 V with the 1/0.15 keeper at
l = 40 um and 1.934 V with the 4/0.5 keeper at l = 24 um (hand runs on
19441d1), and 1.932 V on 55dea2e, all under the row's 1.95 V.

2.8 pair_skew and the shared turn-off edge
------------------------------------------

The pair's skew row asks for at most 8 ps of sampling-instant difference
between channels A and B, as mean plus 3 sigma of 30 mismatch samples. Its
limit needs the difference under about 2 ps sigma. The single channel's
sampling instant was measured first with the instant bench
(``benches/instant.sp``, a 25 MHz tone whose zero crossings fall at the
sampling edges, 30 samples at tt_027C_1v80 on the extracted core, revision
6faf6a6): 4.57 ps sigma. That edge passes th_clock's gating, the phib
drivers and the 0.35 um res_high_po filter xrpb before the hold-down, and
each of them differs between two channels.

The fix taken from the architecture (section 11, clocking) was a turn-off
edge shared by both channels. A driver block th_turnoff made a net off,
high while clk is low, and each side of th_sampler got an NMOS pull-down
from the hold-down's cascode node dp to vss on off, in series with an
enable on the sampler's ctb, so that continuous track does not see it. The
edge then set the instant about 0.2 ns earlier than the filtered hold-down.
The pull-downs matched as intended, but each version moved the stress rows
or the SFDR, because the gate is pulled down while the top-plate PMOS still
ties it to the boost capacitor, and the stack's middle node couples the off
edges into whatever holds it. The attempts are in the table below, each
run with ``signoff sim`` at the corner named, on the schematic unless it
says extracted. Stress means device_stress_boost at ss_100C_1v71_rhi at
0 C and 1.89 V, or device_stress at ff_000C_1v89_rlo where that is named.

.. list-table::
   :header-rows: 1
   :widths: 44 36 20

   * - Change
     - Figures
     - Limits
   * - 8/0.3 pull-down below an 8/0.15 enable on ctb, kit clkinv_2 and
       buf_8 as the driver
     - in the pair, pair_skew 2.49 ps (30 samples) and pair_sfdr 64.48 dB
       at ff_100C_1v89_rlo; device_stress 1.993 V and junction_forward
       0.334 V at ff_000C_1v89_rlo, extracted
     - 8 ps, 54 dB, 1.95 V, 0.3 V
   * - 8/1.0 pull-down above the enable, kit driver
     - device_stress 1.941 V and junction_forward 0.169 V at
       ff_000C_1v89_rlo; stress 1.977 V (the top-plate PMOS gate xp is
       pulled below vss); sfdr 65.57 dB at ff_100C_1v89_rlo
     - 1.95 V, 0.3 V, 54 dB
   * - as above with 4/0.15 top-plate gate pull-downs xxdp and xxdn
     - stress 1.952 V (off above vdd), junction_forward 0.511 V at the
       stack's middle node, device_stress 1.960 V at ff_000C_1v89_rlo,
       sfdr 66.02 dB at ff_100C_1v89_rlo
     - 1.95 V, 0.3 V
   * - as the second with a 1/0.15 PMOS holding the middle node at vdd in
       continuous track
     - stress 2.006 V and device_stress 1.996 V, at that PMOS and the
       pull-down's source
     - 1.95 V
   * - enable above the pull-down, a 2/0.15 keeper on the middle node
       gated by the filtered ct, or by a local inverter from ctb
     - stress 2.013 V (ct_local pulled below vss) and 2.011 V (keeper
       drain to gate); device_stress 2.040 and 2.023 V
     - 1.95 V
   * - 8/0.3 pull-down, off delayed by a clkdlybuf4s25_1, and xrpb
       lengthened to 8 um
     - stress 2.048 and 1.992 V at ctb and the bottom-plate switch gate;
       sfdr 61.84 dB at ss_000C_1v71_rlo
     - 1.95 V, 54 dB
   * - 8/1.0 pull-down, off delayed as above
     - stress 2.045 V at the cascode, junction_forward 0.507 V
     - 1.95 V, 0.3 V
   * - 8/1.5 pull-down
     - stress 1.945 V, junction_forward 0.581 V at the first clk edge,
       device_stress 1.981 V at ff_000C_1v89_rlo
     - 1.95 V, 0.3 V
   * - a driver of its own wide devices in place of the kit cells, 6/0.75
       pull-down and a 12/0.3 cascode, extracted
     - instant 1.42 to 1.48 ps sigma a channel (the driver and the bias
       shared by a pair carry most of it), sfdr 56.49 dB at
       ff_100C_1v89_rlo and 53.56 to 54.18 dB at ss_000C_1v71_rlo, stress
       1.998 V in the driver
     - 54 dB, 1.95 V

A tenth version was drawn and run on the extracted core at one corner a
row: a 6/0.75 pull-down above the 8/0.15 enable (enable at vss), the
cascode back at 6/0.15, a driver of its own skewed inverters with MIM loads
on its inner nodes, both new devices placed outside the hold-downs and the
off track between the middle-node track and vss. It gave 1.37 ps sigma of
the instant, sfdr 62.86 dB at ss_000C_1v71_rlo and 60.70 dB at
ff_100C_1v89_rlo, device_stress 1.938 V, device_stress_boost 1.945 V,
junction_forward at most 0.257 V, switch_ron 150.6 ohm at ss_000C_1v71_rlo,
and testmode_hold 0.440 mV at tt_027C_1v80. Its rows were met where they
were run, but it was not run at the other corners or in the pair, and it
costs 2.8 to 4.1 dB of SFDR, 13 ohm of on-resistance and most of the
stress margin, so it was not taken.

None of these was taken, so the sampler is unchanged and the pair samples
on each channel's own filtered phib. The
pair_skew row is missed and stays open in ``signoff/pending``
(section 5 of the review record, P1). What the runs show is that the
pull-down must act only after the top-plate PMOS has let the gate go, so
that it does not drain the boost capacitor, and that the stack's middle node
needs a driven level in every mode. A turn-off stage that is drawn with the
sampler's own gate clamp, rather than added to the hold-down's stack, is the
next attempt.

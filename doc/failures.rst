..
   ------------------------------------------------------------------------
   failures.rst    design failures, their causes and fixes
   ------------------------------------------------------------------------

=======================
cunning_hold failures
=======================

Each failure met while designing is kept here with its cause and its fix.
Section 2 records every attempt at a row that is still missed.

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
   the plan, and the body-effect allowance is still met (section 2).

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

1.4 Benches and measurements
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
   top plate and the gate. FIX_CT

2 Rows still missed
===================

No attempt is recorded yet.

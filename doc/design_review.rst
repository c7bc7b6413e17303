..
   ------------------------------------------------------------------------
   design_review.rst    review findings and the runs that cover them
   ------------------------------------------------------------------------

=================================
cunning_hold design review record
=================================

1 Findings on the plan
======================

The plan was reviewed by reading and hand calculation before any design work.
Each finding below was taken into the architecture. The table gives the failing
case, its severity, the fix, and the test or run that covers it in this
project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Five deterministic third-order terms land in bin 55 and add as
       amplitudes, so an allocation summed as powers reaches -50 dBc.
     - high
     - Amplitude allocation summing to -57 dBc, tone at exactly
       47.65625 MHz, ``reltol=1e-4``.
     - ``sfdr`` row at every corner (``benches/sfdr.sp``, tone at
       47.65625 MHz, ``[spice] options``), and the model bench, which prints
       each mechanism's spur alone at every corner. Those spurs are printed
       and not held to the allowances: Ron variation alone gives 65.6 dB at
       ss_000C_1v71_rlo against its 70 dB allowance, and the pedestal term
       misses 80 dB at four corners, while the sum meets the row.
   * - DR2
     - A 55 us whole-circuit start-up run takes 74 to 190 minutes a corner.
     - high
     - Start-up deck with th_bias and th_follower alone, no clock.
     - ``startup`` row at every corner and both ramps
       (``benches/startup.sp``).
   * - DR3
     - At ss, 0 C, 1.71 V with the resistor low the follower's cascode
       source leaves saturation at 0.55 V input.
     - high
     - Slow cold corner is ss_000C_1v71_rlo, headroom set there.
     - ``sfdr`` and ``function`` rows at ss_000C_1v71_rlo.
   * - DR4
     - The resistor alone spans 0.84 to 1.17 of typical, so an exact
       constant-gm law leaves gm outside 20 %.
     - high
     - K = 4 loop in moderate inversion, resistor 2.85 um wide.
     - ``gm_spread`` row at every corner (``measure/gm.py``), and the gm
       bench at the five crossings by ``make crossings`` (cunning_hold
       crossings and mismatch, section 1).
   * - DR5
     - Clock path, cap-high MIM, follower gate coupling and the cut-off
       follower push settling past 4 ns.
     - high
     - Ron under 180 ohm, followers at about 300 uA.
     - ``settling`` row at every corner, both step signs, followers and
       loads attached (``benches/settle.sp``).
   * - DR6
     - At sigma 2.2 mV the 30-sample statistic exceeds 8 mV in one seed
       set of ten.
     - medium
     - Sigma under 1.8 mV, follower W L of 150 um2.
     - ``offset`` row, 30 samples, and the 300-sample run of ``make
       mismatch`` (cunning_hold crossings and mismatch, section 2).
   * - DR7
     - start_us, a signed SFDR difference and one side's droop could pass a
       lone maximum by their sign.
     - medium
     - Magnitudes in the measurements.
     - pytest cases of ``measure.startup`` and ``measure.droop`` with both
       signs and both orders, and of ``measure.agreement`` in both
       orders.
   * - DR8
     - Mode changes entered clk unsynchronised and could cut a track phase
       or leave a runt.
     - medium
     - Two-flop synchronisers and a falling-edge mode register in
       th_clock, acknowledges back to th_ctrl.
     - ``testmode`` bench: each mode entered and left with the update
       landing while clk is high and while it is low, and
       ``testmode_stopped_clk`` (no strobe while clk is stopped) on
       transistors with th_ctrl. The logic bench stops clk low and high
       around the model.
   * - DR9
     - A droop bench that starts in forced hold has no opposite full scale to
       droop towards.
     - medium
     - Track +full scale, enter forced hold at a clk edge, step to -full
       scale, then the 1 us window.
     - ``droop`` row (``benches/droop.sp``); the measurement fails when the
       +full-scale sample was not held.
   * - DR10
     - No transistor run contained the controller.
     - medium
     - th_ctrl through d_cosim in the mode-changing benches.
     - ``testmode`` and ``droop`` benches, with th_ctrl in Icarus through
       d_cosim and a delay on every bridge. The forced_hold and stress
       benches still drive track_on and hold_on from bench sources through
       1 kohm, to place the mode changes at chosen clk phases.
   * - DR11
     - With a boost ratio near 8, about 2.0 V appears gate to hold node, and
       an uncascoded hold-down sees 2.2 V.
     - medium
     - Boost ratio bounded, cascoded hold-down, continuous track through the
       top-plate PMOS.
     - ``device_stress`` row at ff_000C_1v89_rlo (``benches/stress.sp``).
   * - DR12
     - kT/C alone understates the noise by about three times.
     - medium
     - Noise bench reporting both, as estimates from .noise.
     - ``noise`` bench at tt_027C_1v80 and ss_100C_1v71_rhi with the rows
       ``noise_held`` and ``noise_poly`` (the kit's poly resistor makes
       kT/C of noise in .noise). The datasheet quotes its figures.
   * - DR13
     - The droop leakage budget used the nominal capacitor.
     - low
     - 3.5 nA at cap low.
     - ``droop`` row at ff_100C_1v89_rlo.

2 Cases from the second review
==============================

A second reading of the plan raised the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The reference fails to start on the ramp, so its dead level becomes
       the "final value" and start_us reads 0.
     - high
     - ``measure.startup`` takes the final value from the live operating
       point at the same corner, fails the figure unless the ramped
       follower current ends within 1 % of it, and fails the run when the
       operating point itself is dead.
     - ``startup`` row; pytest cases of a reference that never starts and
       one that starts after the record; planted fault
       ``tests/faults/startup_release_gate.patch``.
   * - R2.2
     - A 20 pF tester pin connected at the same tck edge as hold_on pulls
       outp down, so the hold node floats while the follower is still off
       and the held value shifts by about 70 mV for each 100 mV of missing
       Vsg.
     - high
     - th_ctrl must raise out_sel first, keep tracking for the programmed
       wait, and only then raise hold_on. The testmode bench loads test_p
       and test_n with a stated tester load and compares the reading with
       the sampled input.
     - Logic bench checks of out_sel first, the sampler tracking during the
       wait and hold_on exactly (wait + 1) x 16 tck edges later; the planted
       fault ``tests/faults/ctrl_hold_on_update.patch``, which raises
       hold_on on the update and fails the logic bench; and the
       ``testmode_hold`` row on transistors with 20 pF on test_p and test_n,
       at most 2 mV at both clk phases.

3 Cases from the review of the first circuit
============================================

A review of the whole first circuit, with short simulations on the schematic,
raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The top-plate PMOS is still on when the hold-down pulls the gate
       down, so the top plate falls to 1.16 V on every sample and the p+
       drains at vdd inside the top-plate well are forward-biased by up to
       0.65 V. At the start of track the bottom plate swings to -0.40 V.
     - high
     - xchp and xctp sit in an n-well at vdd, so no diffusion at vdd is left
       in the top-plate well. xp is pulled up from vdd and turns the
       top-plate PMOS off within the hold-down's edge, which is timed by its
       own phib filter. The hold-down engages slightly first, because the
       reverse order let the PMOS turn-off charge lift a gate left at vdd by
       continuous track to 1.97 V, so the top plate still falls by up to
       0.30 V at tt before the PMOS is off. The bottom-plate pull-down is
       8/0.15 on a slower phib filter and holds the bottom plate until xbip
       conducts. Since the review of the built circuit each side has its
       own filter of about 40 kohm on a short local net (R4.3), and the
       bottom plate dips to 0.207 V below vss at ss_000C_1v71_rlo in the
       first track phase on the extracted core, within the row.
     - ``junction_forward`` row at every corner (``measure/stress.py``);
       pytest cases of known forward bias in both device types and both
       orders, and of a missing node.
   * - R3.2
     - The stress row runs where the boost ratio is lowest. At
       ss_000C_1v89 with res and cap high stress_v is 1.954 V, and the
       boosted gate is 1.922 V in plain track.
     - high
     - Boost ratio lowered (1.826 V in plain track there), clock filter
       resistors over wells tied to their driven ends, gate clamp to vdd in
       continuous track, ct filtered and ctb slowed by 100 fF. This gives
       1.919 V on the schematic. On the extracted core the stress bench gives
       1.930 V at ss_100C_1v71_rhi at 0 C and 1.89 V: the row is met, but
       the margin is 20 mV where 30 mV was asked for. That target stays open
       in ``signoff/pending``, with its attempts in the failure notes.
     - ``device_stress_boost`` row at ss_100C_1v71_rhi, 0 C and 100 C at
       1.89 V, beside ``device_stress`` at ff_000C_1v89_rlo.
   * - R3.3
     - Forced hold entered straight from continuous track (tt_027C_1v80,
       0.4 V differential input). Each switch gate falls from vdd instead of
       from its bootstrapped level, so the injected charge follows the
       input. The differential error of the held value is 3.94 mV, against
       0.96 mV for a normal sample.
     - medium-high
     - th_clock enters forced hold only through normal mode. The request is
       held off until two falling clk edges have passed without continuous
       track, so the boost capacitors are recharged in one normal hold phase
       and the gates fall from their bootstrapped level.
     - ``forced_hold_error`` row at every corner, at most 1 mV
       (``benches/forced_hold.sp``), entered from normal mode and from
       continuous track by bench edges on track_on and hold_on.
   * - R3.4
     - The test-pin transmission gates are nearly off in mid-range at
       ss_000C_1v71_rlo: 18 kohm at 0.9 V and 11 kohm at 1.0 V, so 20 pF on
       a tester pin needs about 2.2 us to settle to 1 mV. The project's
       testmux bench found 22.1 kohm as the largest value from 0.4 to 1.6 V.
     - medium
     - Both halves of the test_p and test_n gates in lvt, 8 um NMOS and
       16 um PMOS (0.35 um, the lvt PMOS minimum). The largest on-resistance
       is now 331 to 817 ohm over the five corners.
     - ``testmux_ron`` row at every corner, at most 2 kohm
       (``benches/testmux.sp``, both outputs swept from 0.4 to 1.6 V).

4 Cases from the review of the built circuit
============================================

The circuit as built, with the sampler drawn and extracted, was reviewed
from its netlists, the extracted sampler netlist and its capacitances, reruns
of the sfdr and settle benches with chosen extracted capacitances removed,
and the model against the transistors at a second tone. The cases below
came of it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The model's SFDR is off by more than 3 dB away from 61/128 of the
       clock. At 13/128 and tt_027C_1v80 the transistors give 76.22 dB
       (third harmonic) and the model on its typical parameters 72.69 dB,
       the figure its published curve showed near 10 MHz, while at 61/128
       the two agree (68.92 and 68.66 dB). Fitted at one tone, every term in
       the square of the hold node's slope was folded into the pedestal
       polynomial, where it does not fall with frequency.
     - medium
     - The sampler is characterised at 61/128 and at a low tone together,
       with a turn-off term and two pedestal terms in the square of the
       slope, and the model carries them. The low tone is 7/64 of the clock
       on a 64-sample record, which halves its run against 13/128 on 128
       samples. The agreement bench runs both tones, fits the sampler to
       every edge of its own records after the first, and takes the larger
       difference as its figure. The published SFDR curve spans 7/64 to
       61/128 only, where agreement is shown.
     - ``model_agreement`` row at every corner, at most 3 dB, the larger
       of the two tones' differences (``measure/agreement.py``), 0.71 dB at
       worst in the CI run at revision 9e19ada; ``make model-plots`` for
       the curve.
   * - R4.2
     - In the extracted core inp couples 2.994 fF to hold_p and inn
       2.993 fF to hold_n, inside the switch's own alternating strips and
       the m2 straps across them. Hold-mode feedthrough is -50.81 dB at
       ss_000C_1v71_rlo against the row's -50 dB.
     - low
     - A cross-coupled dummy switch a side (xdsp from inp to hold_n, xdsn
       from inn to hold_p), gate at vss, drawn by the same procedure as the
       real switch. Each input now couples 4.5 fF to both hold nodes alike,
       and the feedthrough is -89.4 to -91.4 dB at the five corners (CI run
       at revision 9e19ada).
     - ``feedthrough_cancelled`` row at every corner, at most -66 dB
       (``benches/feedthrough.sp``), beside ``feedthrough``.
   * - R4.3
     - The wiring on the bootstrap nodes takes the SFDR margin: 63.81 dB at
       ss_000C_1v71_rlo as extracted, 75.76 dB with the extracted
       capacitance of gp, gn, tp, tn, bp and bn removed, 68.17 dB with only
       phib_slow's 28 fF removed. One phib_slow filter at one end of a
       126 um track releases the far bottom plate late.
     - low
     - A slow phib filter a side (about 40 kohm) above its bottom-plate
       pull-down, the bottom-plate devices beside the switch with the boost
       capacitor between them and the top-plate devices, a 1/0.15 top-plate
       keeper and 24/0.15 switches. In the CI run at revision 9e19ada SFDR
       is 65.69 dB at ss_000C_1v71_rlo and 64.80 dB at ff_100C_1v89_rlo,
       where the followers set the spur, settling 3.07 ns at
       ss_100C_1v71_rhi, device_stress_boost 1.930 V and junction_forward
       0.207 V. The 66 dB aim stays open in
       ``signoff/pending`` with its attempts in the failure notes. The
       boost capacitor keeps its size: larger lowered the SFDR and smaller
       missed the on-resistance row.
     - ``sfdr`` (54 dB), ``settling``, ``device_stress``,
       ``device_stress_boost`` and ``junction_forward`` rows at their
       corners, and ``switch_ron`` of ``signoff/th_sampler.toml``.

5 Cases from the review of the pair's plan
==========================================

The plan of the two-way interleaved pair (architecture, section 11) was
reviewed by reading and hand calculation before the pair was designed. The
cases below were taken into the plan and then into the pair.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The skew budget left out the sampler's own clock filters. The
       sampling edge passes each channel's phib gating and drivers and the
       0.35 um res_high_po filter xrpb before the hold-down, which give one
       channel 4.57 ps sigma of its sampling instant (30 samples at
       tt_027C_1v80, extracted core), so two channels differ by 12 to 20 ps
       at mean plus 3 sigma.
     - high
     - Not fixed. The shared turn-off edge of the architecture (section 11,
       clocking) was built as an NMOS pull-down a side on the hold-down's
       cascode node, driven by one driver for both channels. It matched
       (pair_skew 2.49 ps in its first version), but none of nine versions
       kept device_stress, device_stress_boost, junction_forward and sfdr
       within their limits (failure notes, pair_skew and the shared
       turn-off edge), so the sampler is unchanged. The pair_skew row is
       open in ``signoff/pending``.
     - ``make mismatch``, the single channel's sampling instant over 30
       samples (4.57 ps sigma with this bench at revision 6faf6a6, run by
       hand; not yet in doc/corners.rst); ``pair_skew`` (at most 8 ps, mean
       plus 3 sigma of 30 samples, -20.53 to +19.92 ps in the CI run at
       b6c1f8c, missed) and ``pair_skew_nominal`` (systematic skew, -0.49
       ps), with the planted fault ``tests/faults/pair_phib_driver.patch``
       (-23.11 ps, caught).
   * - P2
     - CI was over its time before the pair, and the pair adds 40 to 80
       CPU minutes.
     - high
     - The whole-circuit transient benches run on KLU, the pair's skew, gain
       and offset come from one short fitted run a sample, pair_power from
       the pair's tone run, the planted skew fault reruns one nominal run
       rather than the 30 samples, and the pair has no loop-gain row. The
       README keeps a ledger of each bench's CPU time.
     - The CPU minutes that ``make test`` prints at its end, at most 150
       with the pair. Not yet shown: 188.4 in the CI run at b6c1f8c, on a
       machine shared with two other simulations (README, section 1.1,
       and ``signoff/pending``).
   * - P3
     - With the single channel's two-edge guard, after continuous track one
       channel would enter forced hold with an unbootstrapped sample, and
       the channel flop would keep toggling between frozen samples.
     - medium-high
     - th_pair_clock releases continuous track to each channel at its own
       falling edge, enters forced hold three falling edges after the
       first channel leaves continuous track, and stops the channel flop
       while a test mode is in force.
     - ``pair_forced_hold_error`` at every corner, entered from normal mode
       and from continuous track at both states of the channel flop, both
       channels (at most 1 mV).
   * - P4
     - Crosstalk worded as a step on the other channel measured hold
       feedthrough, since both channels share the input.
     - medium
     - The input is held constant from the victim's track phase to its
       read, the other channel tracks it from an older sample a full scale
       away, and the victim is compared with a run without that step.
     - ``pair_crosstalk`` at every corner (at most 0.25 mV).
   * - P5
     - Removing each channel's mean in the converter would also remove a DC
       input such as a supply monitor.
     - medium
     - The converter removes each channel's deviation from the mean of both
       channels, which leaves DC untouched. The README and the datasheet
       say so.
     - The datasheet's section on the pair; ``make mismatch`` prints the
       pair's SFDR over 20 samples with the fs/2 bin left out and counted
       (doc/corners.rst).

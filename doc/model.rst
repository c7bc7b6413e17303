..
   ------------------------------------------------------------------------
   model.rst    real-number model, its parameters and benches
   ------------------------------------------------------------------------

==============================
cunning_hold real-number model
==============================

``model/cunning_hold_model.sv`` is a real-number SystemVerilog model of the
whole track-and-hold. Each side's hold node follows its input through a
first-order lag while the switch is on, is released after a turn-off delay
that depends on the input level and the hold node's slope at the falling clk
edge, takes a pedestal that depends on the same two, and then leaks towards
the input. Each
output is the follower's transfer of its hold node. The clk-domain logic is
that of th_clock, written as flops and one latch. The model runs in Icarus
(``iverilog -g2012``) and takes its parameters from a file.

1 Ports
=======

The ports are given in the table below. The analog ports are ``real``.

==================  =========  ===============================================
Port                Direction  Description
==================  =========  ===============================================
inp, inn            in         source voltages in V, behind the bench's 50 ohm
clk                 in         track while high, sample on the falling edge
track_on, hold_on   in         mode requests, asynchronous to clk
out_sel, bias_sel   in         test-mux enables
outp, outn          out        follower outputs in V
test_p, test_n      out        outputs through the test gates in V, 0 when off
test_i              out        bias copy into the tester's 0.45 V in A, 0 when off
ack_track           out        continuous track in force
ack_hold            out        forced hold in force
==================  =========  ===============================================

The source resistance is the module parameter ``SOURCE_OHM`` (50 ohm), which
is part of the track time constant. A bench that drives the pin voltages
sets it to 0. The analog state is advanced every ``STEP_NS`` (5 ps), half a
step off the grid on which a bench updates its inputs, with an exact solution
for an input that is linear over the step.

2 Modes
=======

track_on and hold_on pass through two flops on the falling clk edge, and the
mode register changes on the falling edge after them. Forced hold wins when
both lines are high, and it is entered only after two falling edges without
continuous track. Continuous track reaches the switch through a latch that is
open while clk is high, as in th_clock. The mode register starts unknown, so
ack_track and ack_hold are X until three falling clk edges have flushed it,
as the circuit starts at random.

===================  ==========================  ===========================
Mode                 Switch                      Analog state
===================  ==========================  ===========================
normal               on while clk is high        track, then held value
continuous track     on                          track
forced hold          off                         held value with leakage
bias measure         on while clk is high        as normal, test_i on
===================  ==========================  ===========================

3 Equations
===========

Every polynomial is in x, the level less the 0.3 V common mode, and r is the
hold node's slope in V/ns at the falling clk edge, (input - V) / tau(x) on
the last step before the edge. r is limited to 0.08 V/ns, a little above the
slope of a full-scale tone at half the clock, so an input step just before an
edge does not carry the slope terms beyond the range that was fitted. The
parameters are read at time 0 from the file named by ``+params=FILE``, one
name and value a line. A missing file, an unknown or repeated name, a line
that is not a name and a number, or a missing parameter stops the run with
``$fatal``.

The equations and their parameters are given in the table below.

===================  ============================================================  ==============================
Mechanism            Equation                                                      Parameters
===================  ============================================================  ==============================
track                tau(x) = (SOURCE_OHM + Ron(x)) C, Ron = r0 + r1 x + r2 x²     hold_farad, ron_*
turn-off instant     t_off = t0 + t1 x + t2 x² + u r² after the falling edge        turnoff_*
pedestal             p = p0 + p1 x + p2 x² + p3 x³ + (q0 + q1 x) r²                pedestal_*
leakage in hold      dV/dt = g (input - V) + c                                     leak_per_ns, leak_v_per_ns
follower             f(x) = f0 + g x + a2 x² + a3 x³ - k max(0, x - xk)²           follower_*, compression_*
bias copy            test_i                                                        bias_test_a
===================  ============================================================  ==============================

The terms in r² are those that a single tone cannot tell from the pedestal.
On a tone of amplitude A, r² is close to w² (A² - x²), so x r² adds to p1
and takes from p3 in proportion to the square of the frequency. u r² is the
turn-off delay that grows with the slope, and q0 r² cancels between the sides
but is kept so that the constant pedestal of each tone is fitted. Their
parameters are given in the table below.

============================  ======  ======  ==========================================
Parameter                     Symbol  Unit    Term
============================  ======  ======  ==========================================
turnoff_slope2_ns3_per_v2     u       ns³/V²  turn-off delay u r², in ns
pedestal_slope2_ns2_per_v     q0      ns²/V   pedestal q0 r², in V
pedestal_slope2_x_ns2_per_v2  q1      ns²/V²  pedestal q1 x r², in V
============================  ======  ======  ==========================================

4 Characterisation
==================

``measure/characterise.py`` simulates the blocks through the header and
netlist that signoff gives a command bench, at that bench's corner, and
checks first that th_sampler in that netlist is the core extracted by Magic
with its wiring capacitance. It makes five runs.

1. th_follower with th_bias, DC sweep of both hold nodes from 0 to 0.6 V,
   and the bias copy into 0.45 V. The follower polynomial is fitted over the
   swing about the held common mode, the mean of both hold nodes at the
   sampling edges of runs 3 and 4, which lies a pedestal below 0.3 V. When
   the follower current falls 1 % below its straight line, a compression
   term is fitted above a knee.
2. th_sampler alone with the on-resistance bench's staircase and 50 uA sink
   (the sampler sign-off's own stimulus) at a 20 ps step. Ron at the common
   mode sets the hold capacitance below.
3. The whole circuit with the extracted core and the bench harness, driven
   with the sfdr bench's own tone (1.0 Vppd at 61/128 of the clock) at a
   100 ps step, for 3 warm-up holds, one edge left out and 21 sampling
   edges.
4. The same with a 1.0 Vppd tone at 7/64 of the clock at a 100 ps step,
   for 3 warm-up holds, one edge left out and 9 sampling edges. Both counts
   put the edges at nearly evenly spread phases of their tone.
5. The whole circuit in forced hold with each side held 0.5 V away from its
   input, for the leakage of each side over 50 ns.

The first edge after the warm-up is left out because th_clock can start in
a state that holds through every warm-up period. That edge's track phase
then starts from the hold node's start value, and 0.5 mV of the 0.4 V step
was left at the edge at ff_100C_1v89_rlo. The agreement bench passes its own
whole records for runs 3 and 4, and the sampler is then fitted to every edge
after the first, 127 at 61/128 and 63 at 7/64.

Runs 3 and 4 give points of level x, slope and error at the end of hold on
both sides. The slope term of the lag in track at 61/128 is tau(x). tau at
the common mode and Ron give C, and tau(x) gives Ron(x). The turn-off
instant, the pedestal and the terms in r² are then fitted to both tones at
once through the model's own track equation, so that the model gives the
measured error at every edge. The input keeps moving during hold and couples
into the hold node by an amount linear in level and slope that differs
between the tones, so the 7/64 points get linear terms of their own, and
the model keeps the linear terms of 61/128.

A tone that jumps to a new phase each period, or a ramp, gave a delay term up
to 45 % larger than the continuous tone at ss_000C_1v71_rlo, because the
sampler keeps some memory of the previous period. A fit of the error to
p(x) + s d(x) alone left the in-phase part of the track lag (tau squared
times the tone's curvature) in the pedestal, where the model added it a
second time. A fit at 61/128 alone folded the terms in r² into p1 and p3,
and the model read 3.5 dB low at 13/128 of the clock, the low tone first
used. On the redrawn core a 13/128 run
at 500 ps steps carried integration error into the held values and put the
model 6.1 dB high at ff_000C_1v89_rlo, and a follower fitted about 0.3 V
put its third harmonic up to 1.6 dB low at ff_100C_1v89_rlo (cunning_hold
failures, section 1.9).

5 Benches
=========

The model bench characterises at its corner and runs the model on the
specification's record (1.0 Vppd at 61/128 of 100 MHz, 8 warm-up periods,
128 samples at the end of hold). It prints the model's SFDR, which the row
model_sfdr holds to 54 dB, and the SFDR with each mechanism alone, every
other mechanism's nonlinear terms set to zero in the parameters. The terms
in r² count with the turn-off instant and the pedestal. The mechanism figures
are printed and gate nothing.

The agreement bench runs the whole circuit after 3 warm-up holds with the
steps of section 4, on a 128-sample record at 61/128 with the sfdr bench's
own sources and analysis, and on a 64-sample record at 7/64 with its own.
The shorter low record halves that run, and its third harmonic (bin 21)
lies apart from every other low-order product. The bench characterises
from its own records, fitted to six times as many edges as the model
bench's short runs hold. The fit's noise at 100 ps steps puts the model
bench's SFDR at 61/128 up to 0.8 dB away from the agreement bench's
(cunning_hold failures, section 1.9). It then runs the model on both tones
and prints the magnitude
of each difference, and the larger of the two as sfdr_error_db, which the
row model_agreement holds to 3 dB. It also prints all four SFDRs and the
SFDR of the differential hold node on transistors, which separates the
sampler from the followers. Its 61/128 record is the sfdr bench's own run,
so the two benches print the same transistor figure.

The figures of the agreement bench are given in the table below.

==========================  ==================================================
Figure                      Meaning
==========================  ==================================================
sfdr_error_db               larger of the two errors, judged by model_agreement
high_error_db               model against transistors at 61/128, magnitude
low_error_db                the same at 7/64
high_model_sfdr_db          model at 61/128
low_model_sfdr_db           model at 7/64
high_transistor_sfdr_db     whole circuit at 61/128, output
low_transistor_sfdr_db      whole circuit at 7/64, output
\*_transistor_hold_sfdr_db  whole circuit, differential hold node
\*_transistor_spur_bin      bin of the largest spur at the output
==========================  ==================================================

``make model-params`` writes ``model/params_typical.txt`` from the
agreement bench at tt_027C_1v80, whose fit the row model_agreement
judges. ``make model-plots`` runs a 4096-point spectrum and
SFDR against input frequency on those parameters, and writes
``doc/model_spectrum.png`` and ``doc/model_sfdr_frequency.png``. The
frequency sweep runs from 7/64 to 61/128 of the clock (10.9 to 47.7 MHz),
the range between the two tones at which the agreement bench holds the
model to the transistors. Outside it the model is not compared.

6 Results
=========

The table below gives the agreement bench at the five corners, from
``signoff run signoff/cunning_hold.toml`` in ``.ci/run`` on a clean clone at
revision 9e19ada with the redrawn extracted core. Every figure is in dB.
Model figures come from the model with parameters characterised at the
corner, and transistor figures from the whole circuit's output. The row's
figure is the larger of the two errors.

================  =====  ===========  =====  =====  ===========  =====  ======
Corner            61/128                     7/64                       Figure
----------------  -------------------------  -------------------------  ------
\                 Model  Transistors  Error  Model  Transistors  Error
================  =====  ===========  =====  =====  ===========  =====  ======
tt_027C_1v80      71.42  71.45        0.03   76.30  76.19        0.11   0.11
ss_100C_1v71_rhi  68.81  68.85        0.04   75.13  74.99        0.14   0.14
ss_000C_1v71_rlo  65.68  65.69        0.01   73.26  72.88        0.38   0.38
ff_000C_1v89_rlo  71.75  71.77        0.01   75.99  75.96        0.03   0.03
ff_100C_1v89_rlo  64.44  64.80        0.36   64.82  65.52        0.71   0.71
================  =====  ===========  =====  =====  ===========  =====  ======

The model is fitted to the same records that it is compared with, so the
table shows that the model's form holds the transistors' distortion, not
that it predicts a record it was not fitted to. The SFDR of the
differential hold node on transistors is given in the table below, from
the same runs. It separates the sampler from the followers.

================  ======  ======
Corner            61/128  7/64
================  ======  ======
tt_027C_1v80      73.34   79.68
ss_100C_1v71_rhi  70.68   79.53
ss_000C_1v71_rlo  66.17   73.56
ff_000C_1v89_rlo  74.08   79.11
ff_100C_1v89_rlo  83.98   84.87
================  ======  ======

At ff_000C_1v89_rlo the low-tone transistor figure is not shown converged
in the step. At 13/128 over the first 64 holds, 50 ps steps put the output's
third harmonic at -79.9 dBc against -75.3 dBc at 100 ps (cunning_hold
failures, section 1.9). The 7/64 record was not run at 50 ps there. At
ff_100C_1v89_rlo it read 65.52, 65.47 and 65.61 dB at steps of up to 100,
50 and 10 ps (``signoff sim`` at revision b38aef7 with the step changed).

The table below gives the model bench from the same run. The model's figure
is held to 54 dB by model_sfdr, and the last four columns give the model's
SFDR with that mechanism alone. The model bench fits 21 and 9 edges of short
runs, so its figures differ from the agreement bench's model at 61/128 by
up to 0.8 dB.

================  ======  =====  ========  ========  ========
Corner            Model   Ron    Turn-off  Pedestal  Follower
================  ======  =====  ========  ========  ========
tt_027C_1v80      71.53   78.49  83.46     76.36     84.64
ss_100C_1v71_rhi  68.82   75.17  77.62     75.94     81.18
ss_000C_1v71_rlo  66.35   66.31  89.72     70.93     89.97
ff_000C_1v89_rlo  72.54   83.67  78.18     79.63     82.61
ff_100C_1v89_rlo  64.13   77.05  81.85     80.85     65.33
================  ======  =====  ========  ========  ========

The pedestal sets the model's spur at tt_027C_1v80, the track-phase Ron
variation at ss_100C_1v71_rhi and ss_000C_1v71_rlo, the turn-off instant at
ff_000C_1v89_rlo, and the followers' third-order term at ff_100C_1v89_rlo.
Current-source compression is not found at any corner (the follower current
stays within 1 % of its straight line up to 0.57 V in), so it is printed at
the numerical floor of the model.

The 4096-point spectrum on the typical parameters is shown below.

.. image:: model_spectrum.png

SFDR against input frequency on the typical parameters, from 7/64 to
61/128 of the clock, is shown below (``make model-plots`` at revision
828091a). At its ends it reads 76.30 and 71.42 dB, where the agreement bench
gives 76.19 and 71.45 dB on transistors at tt_027C_1v80.

.. image:: model_sfdr_frequency.png

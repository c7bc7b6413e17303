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
that depends on the input level at the falling clk edge, takes a pedestal
that depends on the same level, and then leaks towards the input. Each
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

Every polynomial is in x, the level less the 0.3 V common mode. The
parameters are read at time 0 from the file named by ``+params=FILE``, one
name and value a line. A missing file, an unknown or repeated name, a line
that is not a name and a number, or a missing parameter stops the run with
``$fatal``.

The equations and their parameters are given in the table below.

===================  =========================================================  ==============================
Mechanism            Equation                                                   Parameters
===================  =========================================================  ==============================
track                tau(x) = (SOURCE_OHM + Ron(x)) C, Ron = r0 + r1 x + r2 x²  hold_farad, ron_*
turn-off instant     t_off(x) = t0 + t1 x + t2 x² after the falling edge         turnoff_*
pedestal             p(x) = p0 + p1 x + p2 x² + p3 x³                           pedestal_*
leakage in hold      dV/dt = g (input - V) + c                                  leak_per_ns, leak_v_per_ns
follower             f(x) = f0 + g x + a2 x² + a3 x³ - k max(0, x - xk)²        follower_*, compression_*
bias copy            test_i                                                     bias_test_a
===================  =========================================================  ==============================

4 Characterisation
==================

``measure/characterise.py`` simulates the blocks through the header and
netlist that signoff gives a command bench, at that bench's corner, and
checks first that th_sampler in that netlist is the core extracted by Magic
with its wiring capacitance. It makes four runs.

1. th_follower with th_bias, DC sweep of both hold nodes from 0 to 0.6 V,
   and the bias copy into 0.45 V. The follower polynomial is fitted over the
   swing. When the follower current falls 1 % below its straight line, a
   compression term is fitted above a knee.
2. th_sampler alone with the on-resistance bench's staircase and 50 uA sink
   (the sampler sign-off's own stimulus). Ron at the common mode sets the
   hold capacitance below.
3. The whole circuit with the extracted core and the bench harness, a
   full-scale tone at 10/21 of the clock, 4 warm-up periods and 21 samples.
   Both sides give 42 points of level x and slope s at the falling edge.
   The slope term of the lag in track is tau(x). tau at the common mode and
   Ron give C, and tau(x) gives Ron(x). The turn-off instant and the
   pedestal are then fitted through the model's own track equation, so that
   the model gives the measured error at the end of hold at every edge.
4. The whole circuit in forced hold with each side held 0.5 V away from its
   input, for the leakage of each side over 120 ns.

The tone of run 3 is within 0.1 % of the specification's. A tone that jumps
to a new phase each period, or a ramp, gave a delay term up to 45 % larger
than the continuous tone at ss_000C_1v71_rlo, because the sampler keeps some
memory of the previous period. A fit of the error to p(x) + s d(x) alone
left the in-phase part of the track lag (tau squared times the tone's
curvature) in the pedestal, where the model added it a second time, and the
model's SFDR was 1.3 dB high at ff_100C_1v89_rlo.

The sampler's parameters hold best for tones near the specification's
frequency. At other frequencies the model's track lag and turn-off instant
scale with the slope, but effects that scale with the square of the slope
(the lag of the boost capacitor's bottom plate, for example) were fitted
into the pedestal at the characterisation tone and do not scale.

5 Benches
=========

The model bench characterises at its corner and runs the model on the
specification's record (1.0 Vppd at 61/128 of 100 MHz, 8 warm-up periods,
128 samples at the end of hold). It prints the model's SFDR, which the row
model_sfdr holds to 54 dB, and the SFDR with each mechanism alone, every
other mechanism's nonlinear terms set to zero in the parameters. The
mechanism figures are printed and gate nothing.

The agreement bench characterises likewise, runs the model, then runs the
whole circuit on the sfdr bench's record, and prints the magnitude of the
difference as sfdr_error_db. It also prints the SFDR of the differential
hold node on transistors, which separates the sampler from the followers.

``make model-params`` writes ``model/params_typical.txt`` from the model
bench at tt_027C_1v80. ``make model-plots`` runs a 4096-point spectrum and
SFDR against input frequency from 1 to 49 MHz on those parameters and
writes ``doc/model_spectrum.png`` and ``doc/model_sfdr_frequency.png``.

6 Results
=========

The table below gives the agreement and model benches at the five corners,
from ``signoff run`` in ``.ci/run`` on a clean clone at revision c3672d7,
with the extracted core. Every figure is in dB. Model figures come from the
model with parameters characterised at the corner, and transistor figures
from the whole circuit, whose hold node is also given. The last four columns
give the model's SFDR with that mechanism alone.

================  ======  ===========  =====  =========  =====  ========  ========  ========
Corner            Model   Transistors  Error  Hold node  Ron    Turn-off  Pedestal  Follower
================  ======  ===========  =====  =========  =====  ========  ========  ========
tt_027C_1v80      68.66   68.92        0.27   70.05      73.1   81.6      75.5      85.4
ss_100C_1v71_rhi  67.48   67.53        0.04   68.94      71.7   80.5      78.4      81.8
ss_000C_1v71_rlo  63.98   63.81        0.17   64.16      65.6   79.7      73.9      90.0
ff_000C_1v89_rlo  71.19   70.05        1.15   71.60      76.3   83.3      80.2      83.5
ff_100C_1v89_rlo  64.74   64.21        0.53   77.10      72.1   78.7      78.5      67.1
================  ======  ===========  =====  =========  =====  ========  ========  ========

The track-phase Ron variation dominates at every corner but ff_100C_1v89_rlo,
where the followers' third-order term does. Current-source compression is
not found at any corner (the follower current stays within 1 % of its
straight line up to 0.57 V in), so it is printed at the numerical floor of
the model.

The 4096-point spectrum on the typical parameters is shown below.

.. image:: model_spectrum.png

SFDR against input frequency on the typical parameters is shown below.

.. image:: model_sfdr_frequency.png

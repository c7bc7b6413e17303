..
   ------------------------------------------------------------------------
   datasheet.rst    cunning_hold track-and-hold datasheet
   ------------------------------------------------------------------------

=======================================================
cunning_hold 100 MS/s differential track-and-hold
=======================================================

1 Description
=============

cunning_hold is a fully differential track-and-hold for SKY130 at 1.8 V. It
samples at 100 MS/s in front of a shared on-die 10-bit ADC and drives that
converter's 200 fF input on each side. Each side has a bootstrapped NMOS
sampling switch onto a 1 pF MIM hold capacitor and a PMOS source follower
whose well is tied to its source. The follower current comes from a
self-biased constant-gm reference through wide-swing cascode mirrors, so the
follower gm is set by a res_high_po resistor and not by threshold. A serial
controller selects four modes, and transmission gates route the held outputs
and a copy of the bias current to test pins for production test.

The block diagram below shows the five analog blocks and the controller.

.. code-block:: text

              50 ohm                                              200 fF
     inp ----/\/\----+-[th_sampler]--hold_p--[th_follower]--outp--||-- ADC
     inn ----/\/\----+-[  p and n ]--hold_n--[  p and n  ]--outn--||-- ADC
                          ^ phi, phib, ct        ^ vbp, vbpc   |
     clk --[th_clock]-----+                      |             +--[th_testmux]-- test_p, test_n
              ^ track_on, hold_on          [th_bias]--itest-------^          \-- test_i
              |                                                  ^ out_sel, bias_sel
     tck, tdi, tsen, trst_n --[th_ctrl]-- mode lines, strobe, tdo

The analog blocks are hand-written SPICE subcircuits. th_sampler is drawn
and extracted, and every whole-circuit figure in this datasheet comes from the
extracted th_sampler core with the other four analog blocks from their
schematics and estimated wiring. th_ctrl is synthesisable SystemVerilog,
placed and routed on sky130_fd_sc_hd.

2 Pins
======

The pins of the track-and-hold and of its controller are listed in the table
below.

===============  =========  ==============================================================
Pin              Direction  Function
===============  =========  ==============================================================
vdd, vss         supply     1.8 V and ground, vss is the only substrate tie
inp, inn         in         differential input, common mode 0.3 V
outp, outn       out        held outputs into the ADC, about 0.6 to 1.5 V
clk              in         sample clock, track while high, sample on the falling edge
test_p, test_n   out        held outputs through transmission gates, for the tester
test_i           out        copy of the reference current, into a forced 0 to 0.9 V
tck              in         tester clock of th_ctrl, at most 50 MHz
trst_n           in         asynchronous reset of th_ctrl, active low
tdi, tsen        in         serial data and shift enable
tdo              out        last bit of the shift register, for read-back
strobe           out        high when a reading on the test pins is valid
===============  =========  ==============================================================

track_on, hold_on, out_sel, bias_sel, ack_track and ack_hold run between
th_ctrl and the analog part and are not pins of the finished block.

3 Operating conditions
======================

Every figure in section 4 holds over the conditions in the table below.

=====================  ===========================================================
Quantity               Value
=====================  ===========================================================
Supply                 1.71 to 1.89 V, typical 1.80 V
Temperature            0 to 100 C, typical 27 C
Input                  0.3 V common mode, 1.0 Vppd full scale (0.05 to 0.55 V a side)
Source                 50 ohm on each input
Clock                  100 MHz, 100 ps edges, 50 % duty
Load                   200 fF on each output
Tester load            20 pF on test_p and test_n, test_i forced to 0.45 V
=====================  ===========================================================

The sign-off corners combine process, supply, temperature and the passive
corners (rhi: resistor and capacitor high, rlo: low). They are
tt_027C_1v80, ss_100C_1v71_rhi, ss_000C_1v71_rlo, ff_000C_1v89_rlo and
ff_100C_1v89_rlo.

4 Electrical characteristics
============================

The table below gives every row of the specification and of the project,
from ``signoff run signoff/cunning_hold.toml`` in ``.ci/run`` on a clean
clone at revision 9e19ada with an empty HOME, which ended in SIGNOFF PASS,
with the switch_ron row of ``signoff/th_sampler.toml`` from the same run at
the end. Each figure is the worst over the row's corners and conditions,
and the margin is its distance from the limit. The basis column says what
was simulated: "core extracted" is the whole circuit with the th_sampler
core extracted from its layout (capacitance only) and the other analog
blocks from their schematics, which signoff labels a schematic run. Rows
marked stretch are goals and gate nothing. The rows from device_stress on
are the project's own.

=====================  ======================  ==========  ==================================  ========  ========================
Row                    Limit                   Worst       Where                               Margin    Basis
=====================  ======================  ==========  ==================================  ========  ========================
function_typical       0.90 to 1.05            0.9607      tt_027C_1v80                        0.0607    core extracted
function               0.90 to 1.05            0.9597      ff_100C_1v89_rlo                    0.0597    core extracted
sfdr                   at least 54 dB          64.80 dB    ff_100C_1v89_rlo                    10.80 dB  core extracted
sfdr_stretch           at least 60 dB          64.80 dB    ff_100C_1v89_rlo                    4.80 dB   core extracted, stretch
settling               at most 4 ns            3.068 ns    ss_100C_1v71_rhi                    0.932 ns  core extracted
feedthrough            at most -50 dB          -89.37 dB   ss_000C_1v71_rlo                    39.37 dB  core extracted, stretch
droop                  at most 4 mV            0.286 mV    ff_100C_1v89_rlo                    3.71 mV   core extracted, th_ctrl
offset                 -8 to 8 mV              -2.711 mV   tt_027C_1v80, 3 sigma, 30 samples   5.29 mV   core extracted
gm_spread              0.80 to 1.20            1.172       ss_000C_1v71_rlo                    0.028     th_bias, th_follower
bias_stability         at most -2 dB           -5.46 dB    ff_100C_1v89_rlo                    3.46 dB   th_bias, th_follower
startup                at most 2 us            0.0007 us   ss_000C_1v71_rlo, 1 us ramp         2.00 us   th_bias, th_follower
power                  at most 3.2 mW          1.479 mW    tt_027C_1v80                        1.72 mW   core extracted
model_agreement        at most 3 dB            0.71 dB     ff_100C_1v89_rlo                    2.29 dB   model against core extracted
logic_bench            0 failures              0           no corner                           0         RTL and model
logic_reset            0 unknown outputs       0           no corner                           0         RTL
flow_setup             at least 0 ns           10.09 ns    slow corner, 5 % derate             10.09 ns  routed th_ctrl
flow_hold              at least 0 ns           0.182 ns    fast corner, 5 % derate             0.182 ns  routed th_ctrl
flow_violations        0                       0           both corners                        0         routed th_ctrl
device_stress          at most 1.95 V          1.925 V     ff_000C_1v89_rlo                    25 mV     core extracted
device_stress_boost    at most 1.95 V          1.930 V     ss_100C_1v71_rhi, 0 C, 1.89 V       20 mV     core extracted
junction_forward       at most 0.3 V           0.2068 V    ss_000C_1v71_rlo                    93 mV     core extracted
feedthrough_cancelled  at most -66 dB          -89.37 dB   ss_000C_1v71_rlo                    23.37 dB  core extracted
testmux_ron            at most 2000 ohm        817.3 ohm   ss_000C_1v71_rlo                    1183 ohm  th_testmux
forced_hold_error      at most 1 mV            0.0127 mV   ff_000C_1v89_rlo, test gates off    0.987 mV  core extracted
testmode_hold          at most 2 mV            0.388 mV    tt_027C_1v80, clk low               1.61 mV   core extracted, th_ctrl
testmode_bias          at most 2 %             1.455 %     ss_000C_1v71_rlo, clk high          0.55 %    core extracted, th_ctrl
testmode_stopped_clk   0 strobe rises          0           tt_027C_1v80 and ss_000C_1v71_rlo   0         core extracted, th_ctrl
flow_netlist           0 failures              0           no corner                           0         routed netlist and model
flow_lvs               0 mismatches            0           no corner                           0         routed th_ctrl
noise_poly             0.95 to 1.05            0.9941      ss_100C_1v71_rhi                    0.044     .noise estimate
noise_held             at most 282 uV          215.3 uV    ss_100C_1v71_rhi                    67 uV     .noise estimate
model_sfdr             at least 54 dB          64.13 dB    ff_100C_1v89_rlo                    10.13 dB  model
switch_ron             at most 180 ohm         137.8 ohm   ss_000C_1v71_rlo                    42.2 ohm  th_sampler extracted
=====================  ======================  ==========  ==================================  ========  ========================

forced_hold_error and testmode_hold are differential. Each compares outp
minus outn, or test_p minus test_n, with outp minus outn in normal mode, at
0.5 and 0.1 V on the inputs. forced_hold_error is taken with the test gates
off (out_sel low), because its bench drives the mode lines directly and not
through th_ctrl. In forced hold through th_ctrl the gates are on and the
tester's load is attached, and that reading is the one of testmode_hold.

SFDR at each corner is given in the table below, on transistors with the
core extracted and from the model with its parameters characterised at the
same corner, from the sfdr and agreement benches of the same run. The
sfdr bench and the agreement bench's 61/128 tone are the same record, and
the model is the agreement bench's, characterised from its whole records.
The largest spur is the third harmonic (bin 55) at every corner.

================  =============  ==========  ==============  ==============
Corner            sfdr bench     model       hold node       7/64, T / M
================  =============  ==========  ==============  ==============
tt_027C_1v80      71.45 dB       71.42 dB    73.34 dB        76.19 / 76.30
ss_100C_1v71_rhi  68.85 dB       68.81 dB    70.68 dB        74.99 / 75.13
ss_000C_1v71_rlo  65.69 dB       65.68 dB    66.17 dB        72.88 / 73.26
ff_000C_1v89_rlo  71.77 dB       71.75 dB    74.08 dB        75.96 / 75.99
ff_100C_1v89_rlo  64.80 dB       64.44 dB    83.98 dB        65.52 / 64.82
================  =============  ==========  ==============  ==============

The hold-node column is the SFDR of the differential hold node in the
agreement bench. It shows that the sampler sets the spur at four corners and
the followers' third-order term at ff_100C_1v89_rlo. The last column gives
the agreement bench's low tone, 7/64 of the clock on 64 samples, in dB on
transistors (T) and from the model (M). The sfdr bench takes steps of up to
100 ps on the KLU solver, which read 0.14 and 0.39 dB below 10 ps steps at
tt_027C_1v80 and ss_100C_1v71_rhi (cunning_hold failures, section 1.11).

Power at tt_027C_1v80 is 1.479 mW with the full-scale tone, within the
architecture's 2.0 mW plan. The switch on-resistance of the extracted core
is 82.7, 114.8, 137.8, 63.9 and 77.8 ohm at tt_027C_1v80,
ss_100C_1v71_rhi, ss_000C_1v71_rlo, ff_000C_1v89_rlo and ff_100C_1v89_rlo.

5 Operating modes
=================

th_ctrl drives four mode lines. th_clock takes track_on and hold_on through
two flip-flops on the falling clk edge into a mode register that changes only
on the falling edge, so a mode change never cuts a track phase short, and
returns the register on ack_track and ack_hold. The modes are given in the
table below.

=================  ====  =======================================  ===============  ========
Mode               Code  Switches                                 test_p, test_n   test_i
=================  ====  =======================================  ===============  ========
normal             00    track while clk is high                  off              off
continuous track   01    on, gates driven statically from vdd     on               off
forced hold        10    off, gates held at vss                   on               off
bias measure       11    track while clk is high                  off              on
=================  ====  =======================================  ===============  ========

Forced hold is entered only from normal mode. th_clock waits for two falling
clk edges without continuous track before it opens the switches, because at
the end of continuous track the boost capacitors are not charged and a sample
taken then is not bootstrapped.

5.1 Serial frame
----------------

While tsen is high, an 8-bit frame is shifted in on tdi at the rising tck
edge, most significant bit first. The frame is given in the table below.

======  =====  ==================================================
Bits    Reset  Field
======  =====  ==================================================
7:6     00     mode, as in the table above
5:0     0      wait, in units of 16 tck cycles
======  =====  ==================================================

tdo carries the last bit of the shift register, so the frame can be read
back by shifting it out again.

5.2 Timing
----------

The tck edge after tsen falls copies the frame into the mode register and
takes strobe low. The mode lines change on that edge, except on entry to
forced hold. The two acknowledge lines cross into tck through two flip-flops,
and strobe rises (wait + 1) x 16 tck cycles after the edge at which they
first show the new mode. strobe stays high until the next update. While clk
is stopped, a mode that needs the clock is never acknowledged, so strobe
stays low.

On entry to forced hold, out_sel rises on the update edge and hold_on rises
(wait + 1) x 16 tck cycles later. During that wait the sampler keeps
tracking while the follower recharges the tester's pin through the test gate.
The wait before strobe is then counted again from the acknowledge of forced
hold.

The timing of a mode change is given in the table below, counted in rising
tck edges from the update edge (U) and from the edge at which the
synchronised acknowledge first shows the new mode (A). th_clock takes a
mode line through two flip-flops and its mode register, so the acknowledge
follows on the third falling clk edge, and two edges later again when forced
hold follows continuous track. The acknowledge then crosses into tck through
two more flip-flops.

=====================================  ====================================
Event                                  Edge
=====================================  ====================================
tdi sampled                            every rising tck edge while tsen is high
frame taken, strobe falls              U, the first rising edge after tsen falls
track_on, out_sel, bias_sel change     U
hold_on rises (forced hold)            U + (wait + 1) x 16
hold_on falls (leaving forced hold)    U
strobe rises                           A + (wait + 1) x 16
=====================================  ====================================

With wait = 0 and tck at 50 MHz, the testmode bench of section 4 gives the
times in the table below, from the update edge, at tt_027C_1v80 and
ss_000C_1v71_rlo alike within 2 ns.

=====================  ============  ============
Frame                  hold_on       strobe
=====================  ============  ============
bias measure           not raised    321 ns
continuous track       not raised    382 ns
forced hold            320 ns        702 ns
=====================  ============  ============

Wait = 0 is enough for the test pins. With 20 pF on test_p and test_n
starting from 0 V, test_p minus test_n at the rise of strobe is within
0.39 mV of outp minus outn in normal mode at both corners and both clk phases
(row testmode_hold). It is 14.4 to 15.7 mV below the differential input,
which is the follower gain of about 0.96.

Each pin alone reads 0.76 to 1.45 mV above its own side's normal-mode held
output, mostly in common mode, so the pins must be read
differentially. This error comes from the tester's 20 pF, which loads each
follower while out_sel is high. With 1 fF on the pins instead, each side reads
within 0.02 mV of its normal-mode output. These figures are from the testmode
bench in ``signoff sim`` at revision 03561fc with the core extracted, at
tt_027C_1v80 and ss_000C_1v71_rlo and both clk phases, and the 1 fF figure
from a copy of that bench with the pin capacitors changed, at tt_027C_1v80
and clk low only.

The first sample after continuous track ends is taken with the switch gates
falling from vdd and not from their bootstrapped level, and it is 8.97 to
9.19 mV off the settled value of the same input (testmode bench, continuous
track, both corners and both clk phases). The wider switches of the redrawn
core inject more charge than the first drawing's, which gave 7.14 to
7.22 mV. The next sample is settled. The
converter must discard that first sample. A tester that waits for strobe
never reads it, because strobe rises at least 16 tck cycles, 32 clk periods
at 50 MHz, after the acknowledge of normal mode.

5.3 Reset
---------

trst_n is asynchronous and active low. After it every output of th_ctrl is
known: mode normal, strobe low, tdo low. The mode register starts at random
at power-up, so trst_n must be held low from power-up until the chip's own
power-on reset releases.

6 Noise
=======

The noise figures below are estimates from ngspice .noise, integrated from
1 kHz to 100 GHz, because ngspice has no periodic noise analysis and its
devices are silent in transient. They were made by the noise bench
(``benches/noise.sp``, ``measure/noise.py``) in the sign-off run of section 4,
on the extracted th_sampler core. The switches are held on by the
continuous-track levels, so that the hold node sees the on-resistance that
tracks it, and the clock block is left out because its flip-flops have no DC
state. The kit's res_high_po alone into 1 pF integrates to 0.995 and 0.994
of kT/C at the two corners, so the poly resistors make noise in these runs.

The table gives the rms noise in uV. The hold figures are the noise on the
hold capacitors at the end of track, which the switch samples. The follower
figures are the noise that the followers, their current sources and th_bias
put on the outputs into 200 fF. The held estimate adds the two in power and
leaves out the follower gain of about 0.96, so it overstates slightly.

===========================  ==============  ===================
Figure (uV rms)              tt_027C_1v80    ss_100C_1v71_rhi
===========================  ==============  ===================
hold node, each side         59.8            63.7
hold node, differential      84.8            90.4
follower, each side          171.7           190.2
follower, differential       177.9           195.4
held output, each side       181.9           200.6
held output, differential    197.1           215.3
===========================  ==============  ===================

The follower dominates, as the architecture expected. The noise of the bias
chain, 28.5 uV on each side from the reference resistor alone at
tt_027C_1v80, is common to both sides and cancels in the differential
output, so the differential follower figure is well under 1.41 times one
side's. The held differential estimate stays under 282 uV, the
quantisation noise of a 10-bit converter at 1.0 Vppd full scale, at both
corners. This is the project's own row noise_held.

7 Corners and mismatch
======================

Each block's benches were also run outside CI at the crossings of the
operating ranges, and the offset and SFDR under mismatch, by ``make
crossings`` and ``make mismatch`` at revision d660048 on the redrawn
extracted core, with the Sparse solver before the benches moved to KLU.
Their full tables are in cunning_hold crossings and
mismatch, sections 1 and 2. Every row is met at all five crossings
(ff_100C_1v71_rlo, ff_100C_1v89_rhi, ss_000C_1v71_rhi, sf_027C_1v80,
fs_027C_1v80) and, for device stress, at ss_000C_1v89_rhi. The figures with
the least margin there are given in the table below.

=====================  ==============  ===============  =====================
Row                    Limit           Worst            Crossing
=====================  ==============  ===============  =====================
sfdr                   at least 54 dB  63.83 dB         ff_100C_1v71_rlo
settling               at most 4 ns    2.982 ns         ss_000C_1v71_rhi
gm_spread              0.8 to 1.2      0.8534           ff_100C_1v89_rhi
device_stress_boost    at most 1.95 V  1.929 V          ss_000C_1v71_rhi
junction_forward       at most 0.3 V   0.1671 V         ss_000C_1v71_rhi
feedthrough            at most -50 dB  -89.59 dB        ff_100C_1v71_rlo
=====================  ==============  ===============  =====================

Over 300 mismatch samples at tt_027C_1v80 the differential offset, pedestal
included, has a mean of -0.016 mV and a sigma of 1.078 mV, so mean plus and
minus 3 sigma lies between -3.25 and +3.22 mV against the specification's
8 mV. Over 20 mismatch samples the lowest SFDR is 70.71 dB, with its largest
spur in bin 55, the third harmonic.

8 Layout
========

The drawn th_sampler core holds both bootstrapped switches with their boost
capacitors and the two hold capacitors, each split into four unit MIMs
interleaved between the sides, and mirrored about the centre line. It is
built by ``layout/th_sampler.tcl`` from the kit's Magic device generators,
and passes Magic and KLayout DRC and Netgen LVS in the sign-off run of
section 4 (``signoff/th_sampler.toml``). A cross-coupled dummy switch on
each side, drawn like the real switch with its gate at vss, joins each input
to the other side's hold node. Its extraction, capacitance only, adds 561 fF
of wiring (th_sampler.wiring_fF of the same run), and each input couples
4.5 fF to each hold node alike, so the feedthrough cancels. The
other analog blocks are not drawn yet. th_ctrl is placed and routed by the
kit's stock OpenROAD flow on sky130_fd_sc_hd. The areas are given in the
table below.

===============  =====================  ===========================================
Block            Area                   Source
===============  =====================  ===========================================
th_sampler core  164.46 x 69.00 um      11348 um2, th_sampler.area_um2 of signoff
th_ctrl          2270 um2               38 flip-flops, 29 % placement utilisation
===============  =====================  ===========================================

.. image:: th_sampler_layout.png
   :width: 600

The picture is written by ``make layout-png``.

9 Typical curves
================

The curves below are the main ones of the design. Each caption names the
make target that writes the picture and where its figures come from.

.. image:: sfdr_spectrum.png
   :width: 600

Held-output spectrum, 1.0 Vppd at 47.65625 MHz, 128 samples at the end of
hold, whole circuit with the extracted core at tt_027C_1v80 (``make sim``).

.. image:: model_sfdr_frequency.png
   :width: 600

SFDR against input frequency from 10.9 to 47.7 MHz (7/64 to 61/128 of the
clock), from the real-number model on the typical parameters (``make
model-plots``). The model is characterised at both ends of that range, and
the agreement bench holds it to the transistors there (cunning_hold
real-number model, sections 4 and 5). It is not shown outside the range.

.. image:: model_spectrum.png
   :width: 600

4096-point spectrum of the model on the typical parameters
(``make model-plots``).

.. image:: settle_waveform.png
   :width: 600

Full-scale steps on the hold nodes at ss_100C_1v71_rhi, the slowest corner,
with the error against the source on a 1 mV band below (``make
settle-png``).

10 Interleaved pair
===================

cunning_hold_pair is two channels of the track-and-hold, A and B, that
share the input, the clock and th_bias, whose vbp and vbpc feed all four
followers. A and B sample on alternate falling edges of the 100 MHz clock,
each at 50 MS/s, and hold for one and a half clock cycles, so the converter
has about 13 ns to read each held sample. th_pair_clock, in the same kit
cells as th_clock, carries a channel flop on the falling clk edge and one
gate and driver chain a channel, of the same cells and loads. The operating
conditions of section 3 apply unchanged.

The pair's pins that differ from the single channel's are listed below.

===============  =========  ==============================================================
Pin              Direction  Function
===============  =========  ==============================================================
outpa, outna     out        held outputs of channel A, 200 fF each
outpb, outnb     out        held outputs of channel B, 200 fF each
newest_b         out        high while channel B holds the newer sample
===============  =========  ==============================================================

The converter must read the channel that newest_b names, and must remove
each channel's deviation from the mean of both channels (half the
difference of the two channels' mean codes, subtracted from one and added
to the other). That removes the fs/2 tone of the channels' offset
difference and leaves a DC input, such as a supply monitor, untouched.
Removing each channel's own mean would remove the DC input as well.

Continuous track and forced hold act on both channels. Continuous track is
released to each channel at its own falling edge, so neither turns off
between sampling edges, and forced hold begins three falling edges after
the first channel leaves continuous track, so that each channel holds a
bootstrapped sample. The channel flop stops while a test mode is in force,
and newest_b keeps naming the channel with the last normal sample. The pair
has no test path and no controller channel yet.

The table below gives the pair's rows from ``signoff/cunning_hold_pair.toml``
in the CI run of revision b6c1f8c. Every run simulates both channels with
the drawn th_sampler core extracted, and the other blocks from their
schematics.

======================  ============  ==========  ==================================  ========
Row                     Limit         Worst       Where                               Status
======================  ============  ==========  ==================================  ========
pair_sfdr               min 54 dB     62.13 dB    ss_000C_1v71_rlo                    met
pair_sfdr_stretch       min 60 dB     62.13 dB    ss_000C_1v71_rlo                    met
pair_skew               +-8 ps        -20.53 ps   tt_027C_1v80, 3 sigma of 30         missed
pair_gain_mismatch      +-0.2 %       -0.045 %    tt_027C_1v80, 3 sigma of 30         met
pair_offset_mismatch    +-8 mV        3.71 mV     tt_027C_1v80, 3 sigma of 30         met
pair_skew_nominal       +-8 ps        -0.49 ps    tt_027C_1v80                        met
pair_crosstalk          max 0.25 mV   0.055 mV    ff_000C_1v89_rlo                    met
pair_forced_hold_error  max 1 mV      0.109 mV    ff_100C_1v89_rlo                    met
pair_power              max 3.2 mW    2.588 mW    tt_027C_1v80                        met
pair_startup            max 2 us      0.165 us    ss_000C_1v71_rlo, 1 us ramp         met
======================  ============  ==========  ==================================  ========

SFDR of the interleaved outputs at each corner, with nominal devices, is
given in the table below. The largest spur is the third harmonic (bin 55)
at every corner, and the image of a channel difference (bin 3) and the fs/2
tone stay far below it.

================  ==========  ============  ==========  ========
Corner            pair_sfdr   image (dBc)   fs/2 (dBc)  Power
================  ==========  ============  ==========  ========
tt_027C_1v80      69.52 dB    -82.8         -103.4      2.59 mW
ss_100C_1v71_rhi  66.67 dB    -89.8         -109.7      2.29 mW
ss_000C_1v71_rlo  62.13 dB    -76.9         -99.4       2.64 mW
ff_000C_1v89_rlo  70.17 dB    -99.3         -109.7      3.18 mW
ff_100C_1v89_rlo  63.28 dB    -89.6         -104.6      3.86 mW
================  ==========  ============  ==========  ========

The skew between the channels is not met under mismatch. Each channel's
sampling edge passes its own gating, its own drivers and its sampler's
hold-down filter, and the difference reaches -20.53 to +19.92 ps as mean
plus and minus 3 sigma, which puts the image near -50 dBc at 47.66 MHz.
The skew at nominal devices is -0.49 ps, and the gain and offset
differences are met. Until the turn-off edge is shared between the
channels, the pair is not fit for its SFDR under mismatch. Power is held
at the typical corner only, and the figures at the other corners are for
information.

11 Items not met or not run
===========================

The items below are not met, not run, or run in a reduced form. Each is
also kept in ``signoff/pending`` or in the document named.

* The stress rows are met, but with 20 mV of margin (1.930 V against
  1.95 V at ss_100C_1v71_rhi, 0 C and 1.89 V, on the extracted core), where
  the review of the first circuit asked for 30 mV. The attempts are recorded
  in cunning_hold failures, section 2.4, and the target stays in
  ``signoff/pending``.
* SFDR is 64.80 dB at ff_100C_1v89_rlo and 65.69 dB at ss_000C_1v71_rlo,
  where the project aims at 66 dB on the extracted core. Three attempts are
  recorded in cunning_hold failures, section 2.6, and the aim stays in
  ``signoff/pending``.
* The agreement bench's low tone on transistors at ff_000C_1v89_rlo is not
  shown converged in its 100 ps step. At 13/128, 50 ps steps put the third
  harmonic 4.6 dB lower, and the 7/64 record was not run at 50 ps.
* The spur of each mechanism alone is printed by the model bench and not
  held to the architecture's allowances. The track-phase Ron variation alone
  exceeds its allowance at ss_000C_1v71_rlo, and the pedestal term at four
  corners, while the total meets the sfdr row.
* Only th_sampler is drawn. th_follower, th_bias, th_clock and th_testmux
  are simulated from their schematics with estimated wiring.
* Noise is an estimate from .noise, not a transient noise simulation.
* The flow's own LVS (``make lvs``) fails on the CDL that the flow writes.
  th_ctrl's routed GDS is compared with its routed netlist by Magic and
  Netgen instead (row flow_lvs). The flow has nominal extraction rules only,
  so its slow and fast corners are timed with R and C scaled by 11 %.
* The model uses one follower transfer for both sides, passes the test pins
  ideally, and is checked against the transistors on SFDR alone (row
  model_agreement).
* The crossings and the mismatch runs are made outside CI by ``make
  crossings`` and ``make mismatch``.
* pair_skew is missed (-20.53 to +19.92 ps against 8 ps) and stays open in
  ``signoff/pending``. The attempts at a shared turn-off edge are recorded in
  cunning_hold failures, section 2.8.
* The pair's controller channel, test path, real-number model and drawn
  top level are not built, and are listed in ``signoff/pending``.
* ``make mismatch`` (the pair's SFDR over 20 samples and the single
  channel's sampling instant over 30) and ``make pair-skew-fault`` were not
  run on revision b6c1f8c, so doc/corners.rst gives no pair figures.
* CI used 188.4 CPU minutes at b6c1f8c on a machine shared with other
  simulations, over the 150 allowed with the pair; the item is open in
  ``signoff/pending``.

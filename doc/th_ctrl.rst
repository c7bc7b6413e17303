..
   ------------------------------------------------------------------------
   th_ctrl.rst    serial test controller, function and verification
   ------------------------------------------------------------------------

=========================
th_ctrl serial controller
=========================

th_ctrl (``rtl/th_ctrl.sv``) selects the test mode of cunning_hold from a
serial frame that the tester shifts in on its own clock tck (at most 50 MHz).
Its registered mode lines drive th_clock and th_testmux, and its strobe tells
the tester when a reading is valid.

1 Function
==========

While tsen is high an 8-bit frame is shifted in on tdi, most significant bit
first, on the rising tck edge. tdo carries the last bit of the shift register,
so the previous frame comes out on tdo while the next one goes in. Only the
last eight bits of a longer shift count. On the first rising tck edge after
tsen falls (the update edge), the frame is copied into the mode register and
strobe falls.

The frame is given in the table below.

======  ======  =================================
Bits    Reset   Field
======  ======  =================================
7:6     00      mode: normal 00, continuous track 01, forced hold 10, bias measure 11
5:0     0       wait, in units of 16 tck cycles
======  ======  =================================

The mode lines are registered outputs, as in the table below.

=================  ==========  ==========  ========  =========
Mode               track_on    hold_on     out_sel   bias_sel
=================  ==========  ==========  ========  =========
normal             0           0           0         0
continuous track   1           0           1         0
forced hold        0           1           1         0
bias measure       0           0           0         1
=================  ==========  ==========  ========  =========

ack_track and ack_hold from th_clock pass through a two-flop synchroniser.
The wait starts on the tck edge at which the synchroniser's output first
matches track_on and hold_on, and strobe rises exactly (wait + 1) x 16 tck
edges later. It stays high until the next update edge. Normal mode and bias
measure leave both acknowledges low, so between them the wait starts on the
update edge itself. A stopped clk gives no acknowledge and keeps strobe low.
An acknowledge that drops again before strobe rises restarts the wait.

trst_n is asynchronous and active low. After it every output is low (mode
normal, strobe low, tdo low), whatever the registers held before. The chip
must hold trst_n low from power-up until its own power-on reset releases.

2 Entering forced hold
======================

A tester pin of about 20 pF on test_p or test_n pulls the follower output down
when the transmission gate closes, and the follower turns off until its
300 uA source has recharged the pin (about 70 ns for 1 V). If hold_on rose on
the same tck edge, th_clock would open the switch 15 to 25 ns later, while the
follower is still short of its Vsg. The hold node would then float while the
follower gate capacitance (0.8 pF against about 1.15 pF) shifts it by about
70 mV for each 100 mV of missing Vsg. A longer wait before strobe cannot repair
that.

th_ctrl therefore enters forced hold in two steps. On the update edge out_sel
rises and track_on and bias_sel fall, while the sampler goes on tracking in
normal mode. hold_on rises exactly (wait + 1) x 16 tck edges later, and the
wait before strobe is then counted again from the acknowledge of forced hold.
A frame that asks for forced hold while hold_on is already high keeps it high.

3 Verification
==============

The controller's own benches are listed in the table below. Each is a command
bench of ``signoff/cunning_hold.toml`` with no corner of its own.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Bench
     - Run
     - Figures
   * - logic
     - th_ctrl with the real-number model in Icarus: every ordered pair of
       the four modes and each mode again with another wait (waits 0 to 63),
       clk stopped low and high, a frame shifted and taken while a wait runs,
       a long shift across the rise of strobe, and trst_n during a wait. Once
       strobe is high, the model's outputs and test pins are checked against
       the mode: an input step taken at the next sample in normal mode and
       bias measure and at once in continuous track, the held value in forced
       hold within 1 mV of the last normal sample and unmoved by a full-scale
       step, and test_i equal to the model's bias copy
     - failures (each failed check is listed by name in
       ``build/logic/bench.log``)
   * - logic (reset test)
     - every register of th_ctrl set at random from eight fixed seeds, and
       once left unknown, then trst_n asserted with tck stopped, with tck and
       the inputs moving, and released for 2100 quiet tck cycles
     - reset_unknowns, the outputs that were ever x, z or off their reset
       value
   * - flow
     - the kit's stock OpenROAD flow on sky130hd, tck at 50 MHz, repaired at
       the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, which
       bracket the specification's supply and temperature range; then each
       corner timed alone on the routed layout with a 5 % derate, early and
       late, on cells and nets, and KLayout's DRC of the GDS
     - setup_slack_ns, hold_slack_ns, violations (timing, slew, capacitance
       and fanout at both corners, antennas, the detailed router's and
       KLayout's DRC)
   * - flow (LVS)
     - Magic extracts the final GDS and Netgen compares it with the routed
       netlist written with its supplies, fill and tap cells (which hold no
       device) left out, because the flow's own LVS stops on the CDL that it
       writes
     - lvs_mismatch
   * - flow (netlist)
     - the logic bench run on the routed netlist with the kit's cell models
     - netlist_failures
   * - testmode
     - th_ctrl in Icarus through ngspice's d_cosim inside the whole transistor
       circuit, with 20 pF on test_p and test_n and test_i forced to 0.45 V,
       at tt_027C_1v80 and ss_000C_1v71_rlo. Each mode is entered with the
       update landing while clk is high and while it is low, and left again.
       Continuous track and forced hold are also requested while clk is
       stopped
     - hold_error_mv (test_p minus test_n at the rise of strobe against the
       normal-mode held output of the same input, because the follower gain
       of about 0.96 is common to both), bias_error_pct (test_i against the
       current of the reference's resistor branch), stopped_strobes,
       first_sample_mv

The bench checks the lines and strobe against the edges that it records
itself. The expected strobe edge is (wait + 1) x 16 edges after the later of
the edge that set the mode lines and the edge after the one on which the
synchroniser's first flop took the last acknowledge. The flow's extraction
rules are nominal only, so each corner is timed with R and C scaled by 11 %,
the distance of the kit's max and min rules from nominal, up at the slow
corner and down at the fast one.

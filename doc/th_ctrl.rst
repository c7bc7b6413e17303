..
   ------------------------------------------------------------------------
   th_ctrl.rst    serial test controller, description ahead of its RTL
   ------------------------------------------------------------------------

=========================
th_ctrl serial controller
=========================

th_ctrl is not built yet. This description fixes what its RTL
(``rtl/th_ctrl.sv``), its self-checking bench and the testmode bench must do,
and it is listed as open in ``signoff/pending``.

1 Function
==========

th_ctrl runs on the tester clock tck (at most 50 MHz). While tsen is high an
8-bit frame is shifted in on tdi, most significant bit first. On the tck edge
after tsen falls the frame is copied into the mode register and strobe falls.
ack_track and ack_hold from th_clock pass through a two-flop synchroniser, and
the wait counter starts only once they show the new mode, so a stopped clk
keeps strobe low. strobe rises after (wait + 1) x 16 further tck cycles and
stays high until the next update. tdo carries the last bit of the shift
register. trst_n is asynchronous and active low, and after it every output is
known (mode normal, strobe low, tdo low).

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

th_ctrl must therefore raise out_sel first, keep the sampler tracking for the
programmed wait, and raise hold_on only after it. The wait before strobe is
counted again from the acknowledge of forced hold.

3 Testmode bench
================

The testmode bench runs th_ctrl through d_cosim (Icarus) with a delay on every
bridge, enters and leaves each mode at both clk phases, and loads test_p and
test_n with 20 pF each, the stated tester load. In forced hold it compares the
reading at test_p minus test_n, taken after strobe rises, with the sampled
differential input, and it reads the bias copy at test_i into a forced 0.45 V.

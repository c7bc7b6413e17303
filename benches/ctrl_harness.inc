* ------------------------------------------------------------------------
* ctrl_harness.inc    track-and-hold driven by th_ctrl through d_cosim
* ------------------------------------------------------------------------

* The deck sets tck_delay (first tck rise), clk_stop (rising clk edges before
* the clock stops), clk_restart (first rise after the gap) and clk_stop_high
* (1 holds clk high while stopped), and drives tdi and tsen.

.include ../circuits/cunning_hold.spice

* KLU solver
* KLU runs these transient decks about a fifth faster than Sparse. It breaks
* .noise, so a noise deck must not include this file.
.options klu

* supply
vsup     vdd       0  {vdd}

* clock, 100 MHz through 50 ohm, track while high
* Three sources in series: the clock up to the stop, the level held while it
* is stopped, and the clock again from the restart.
vclock   clocksrc  clockmid  pulse(0 {vdd} 2n 100p 100p 4.9n 10n {clk_stop})
vclkstop clockmid  clockrun  pwl(0 0 {2n + 10n*clk_stop} 0 {2.1n + 10n*clk_stop} {vdd*clk_stop_high}
+                                {clk_restart} {vdd*clk_stop_high} {clk_restart + 100p} 0)
vclkrun  clockrun  0         pulse(0 {vdd} {clk_restart} 100p 100p 4.9n 10n)
rclock   clocksrc  clk       50

* inputs through 50 ohm
rinp     sourcep   inp  50
rinn     sourcen   inn  50

* track-and-hold with its next stage and the tester
xdut     vdd 0 inp inn outp outn clk track_on hold_on ack_track ack_hold out_sel bias_sel
+        test_p test_n test_i  cunning_hold
cloadp   outp      0  200f
cloadn   outn      0  200f
ctestp   test_p    0  20p
ctestn   test_n    0  20p
vtesti   test_i    0  0.45
cackt    ack_track 0  10f
cackh    ack_hold  0  10f

* ---------------------------------------------------------------- tester
* tck at 50 MHz, tdi and tsen change on its falling edge
* tck is a sine that crosses vdd/2 where a pulse with 200 ps edges from
* tck_delay would, rising at tck_delay + 100 ps. Only the bridge into th_ctrl
* sees it, and a pulse's corners forced short steps at every tck edge, about
* a sixth of the run time.
vtck     tcksrc    0  sin({vdd/2} {vdd/2} 50meg 0 0 {-1.8e10*(tck_delay + 100p)})
rtck     tcksrc    tck     50
ctck     tck       0  1p
rtdi     tdisrc    tdi     50
ctdi     tdi       0  1p
rtsen    tsensrc   tsen    50
ctsen    tsen      0  1p
vtrst    trstsrc   0  pwl(0 0 {tck_delay + 10n} 0 {tck_delay + 10.2n} {vdd})
rtrst    trstsrc   trst_n  50
ctrst    trst_n    0  1p

* ---------------------------------------------------------------- th_ctrl
* One input and one output vector, in the order of the module's ports.
* Every bridge and the controller get their own delays, because XSPICE
* defaults to 1 ns. 300 ps stands for the registers' clock-to-output.
actlin   [tck trst_n tdi tsen ack_track ack_hold]
+        [tck_d trst_n_d tdi_d tsen_d ack_track_d ack_hold_d]  ctl_in
actl     [tck_d trst_n_d tdi_d tsen_d ack_track_d ack_hold_d]
+        [tdo_d strobe_d track_on_d hold_on_d out_sel_d bias_sel_d]  ctl
actlout  [tdo_d strobe_d track_on_d hold_on_d out_sel_d bias_sel_d]
+        [tdo_q strobe_q track_on_q hold_on_q out_sel_q bias_sel_q]  ctl_out
.model ctl_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model ctl      d_cosim simulation="ivlng" sim_args=["$ROOT/build/th_ctrl/th_ctrl.vvp"] delay=300p
.model ctl_out  dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)

* output drivers of the controller, kit cells at transistor level
xdtdo    tdo_q       0 0 vdd vdd tdo       sky130_fd_sc_hd__buf_1
xdstrobe strobe_q    0 0 vdd vdd strobe    sky130_fd_sc_hd__buf_1
xdtrack  track_on_q  0 0 vdd vdd track_on  sky130_fd_sc_hd__buf_1
xdhold   hold_on_q   0 0 vdd vdd hold_on   sky130_fd_sc_hd__buf_1
xdout    out_sel_q   0 0 vdd vdd out_sel   sky130_fd_sc_hd__buf_1
xdbias   bias_sel_q  0 0 vdd vdd bias_sel  sky130_fd_sc_hd__buf_1

* wiring from the controller and the tester's pins
cwtdo    tdo       0  50f
cwstrobe strobe    0  50f
cwtrack  track_on  0  10f
cwhold   hold_on   0  10f
cwout    out_sel   0  10f
cwbias   bias_sel  0  10f

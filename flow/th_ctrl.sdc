# ------------------------------------------------------------------------
# th_ctrl.sdc    tester clock and port timing of th_ctrl
# ------------------------------------------------------------------------

current_design th_ctrl

# tester clock, 50 MHz
set period 20.0
create_clock -name tck -period $period [get_ports tck]
set_clock_uncertainty 0.1 [get_clocks tck]
set_clock_transition 0.2 [get_clocks tck]

# tester and th_clock ports
set tester_inputs [get_ports {tdi tsen trst_n}]
set acknowledges  [get_ports {ack_track ack_hold}]
set outputs       [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs
set_max_fanout 16 [current_design]

set_input_delay  -clock tck -max 6.0 $tester_inputs
set_input_delay  -clock tck -min 0.5 $tester_inputs
set_output_delay -clock tck -max 6.0 $outputs
set_output_delay -clock tck -min 0.0 $outputs

# The acknowledges come from the clk domain and enter a two-flop synchroniser,
# so only their delay is bounded, by one tck period, and they get no hold check.
set_input_delay -clock tck 0.0 $acknowledges
set_false_path -hold -from $acknowledges

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------
# lvs.tcl    Netgen comparison of extracted layout and routed netlist
# ------------------------------------------------------------------------

set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set setup $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

readnet spice th_ctrl_layout.spice
set netlist [readnet spice $cells]
readnet verilog th_ctrl.v $netlist
lvs "th_ctrl_layout.spice th_ctrl" "th_ctrl.v th_ctrl" $setup lvs_report.txt

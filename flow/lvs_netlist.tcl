# ------------------------------------------------------------------------
# lvs_netlist.tcl    routed th_ctrl netlist with supplies, for Netgen
# ------------------------------------------------------------------------

read_db $::env(RESULTS_DIR)/6_final.odb

# Fill and tap cells hold no device, so the extracted layout has none of them.
write_verilog -include_pwr_gnd -remove_cells [concat $::env(FILL_CELLS) $::env(TAP_CELL_NAME)] \
    $::env(WORK_HOME)/lvs/th_ctrl.v

# ------------------------------------------------------------------------
# timing.tcl    routed th_ctrl timed at one corner
# ------------------------------------------------------------------------

# one corner, named by TIMING_CORNER
set corner $::env(TIMING_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)
set results $::env(RESULTS_DIR)

read_db $results/6_final.odb
foreach library $libraries {
    read_liberty $library
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# RC at the corner
# The platform's extraction rules are nominal only. R and C are scaled by the
# 11 % that the kit's max and min rules lie from nominal, up at the slow corner
# and down at the fast one.
set rc_scale [dict get {slow 1.11 fast 0.89} $corner]
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $rc_scale -cc_factor $rc_scale -gndc_factor $rc_scale
write_spef $::env(WORK_HOME)/timing_$corner.spef
read_spef $::env(WORK_HOME)/timing_$corner.spef

# The SDC must have brought its clock, or every slack would read as infinite.
if {[llength [all_clocks]] != 1 || [sta::endpoint_count] == 0} {
    puts "error: no clock or no timed endpoint"
    exit 1
}

# The limit counts below crash unless this report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "rc_scale = $rc_scale"
puts "period_ns = [get_property [get_clocks tck] period]"
puts "endpoints = [sta::endpoint_count]"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "setup_violations = [sta::endpoint_violation_count max]"
puts "hold_violations = [sta::endpoint_violation_count min]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
puts "antenna_violations = [check_antennas]"

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

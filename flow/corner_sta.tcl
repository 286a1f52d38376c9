# ==============================================================================
# corner_sta.tcl  Routed lo_cal timed at one Liberty corner
# ==============================================================================

set corner $::env(TIMING_CORNER)
set out    $::env(TIMING_DIR)

# ------------------------------------------------------------------------------
# Design and constraints
# ------------------------------------------------------------------------------

read_liberty $::env(TIMING_LIB)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

# The platform's extraction rules hold one nominal corner. The wires are
# scaled by the factor given for this corner (more at slow, less at fast), so
# that the Liberty corner is not timed against nominal wires.
define_process_corner -ext_model_index 0 X
set wire_factor $::env(TIMING_WIRE_FACTOR)
adjust_rc -res_factor $wire_factor -cc_factor $wire_factor -gndc_factor $wire_factor
extract_parasitics -ext_model_file $::env(TIMING_RCX)
write_spef $out/$corner.spef
read_spef  $out/$corner.spef

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

if {![check_setup -verbose]} {
    error "constraints of lo_cal are incomplete at the $corner corner"
}

report_checks -path_delay max -group_path_count 10 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $out/$corner.max.rpt
report_checks -path_delay min -group_path_count 10 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $out/$corner.min.rpt
report_check_types -violators -max_slew -max_capacitance -max_fanout \
    -min_pulse_width -min_period > $out/$corner.violators.rpt

# The written constraints are the timer's own view, from which the clock
# and the derates are read back.
write_sdc -no_timestamp -digits 6 $out/$corner.sdc

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set figures [open $out/$corner.figures w]
puts $figures [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts $figures [format "hold_slack_ns = %.4f"  [worst_slack -min]]
puts $figures [format "div_clk_period_ns = %.6f" [get_property [get_clocks div_clk] period]]
close $figures

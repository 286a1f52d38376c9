# ==============================================================================
# lo_cal.sdc  Clocks, crossings and derates of lo_cal
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# The divided clock runs at the VCO frequency over 8. Code 1, the highest code
# that any window counts at, oscillates at or below 6.0 GHz at the fast corner
# (large-signal frequency). After done the kit's clock gate (div_gate) stops
# the clock of every divided-clock register, so a VCO pulled higher by vtune
# clocks no register. The gate's enable is timed by its clock-gating check.
set vco_ceiling_ghz 6.0
set ref_period      20.0
set div_period      [expr {8.0 / $vco_ceiling_ghz}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# Every output must settle within one period of the clock that launches it.
set_output_delay 0.0 -clock ref_clk [get_ports {done hold}]
set_output_delay 0.0 -clock div_clk [get_ports {code[*] count[*]}]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# A renamed register would drop its exception silently, so a missing or
# doubled match stops the read.
proc first_stage {register} {
    set cells [get_cells -regexp [format {%s\[0\].*} $register]]
    if {[llength $cells] != 1} {
        error "no single first stage of $register"
    }
    return $cells
}

set ref_stages [list [first_stage running_sync] [first_stage finished_sync]]
set div_stages [list [first_stage window_sync]]

# running and finished cross into the reference domain, and window into the
# divided-clock domain, each into the first flop of a two-flop synchroniser.
# Each crossing gets one period of the receiving clock, clock latency aside,
# so that it stays bounded without being timed as synchronous. Hold does not
# apply between the unrelated clocks.
set_max_delay $ref_period -ignore_clock_latency \
    -from [get_clocks div_clk] -to $ref_stages
set_max_delay $div_period -ignore_clock_latency \
    -from [get_clocks ref_clk] -to $div_stages
set_false_path -hold -from [get_clocks div_clk] -to $ref_stages
set_false_path -hold -from [get_clocks ref_clk] -to $div_stages

# en clears both domains at any time, and each domain releases its own reset
# through ref_sync or div_sync. The input delay only names a clock for the
# port. The clear must reach the registers of a domain within one period of
# its clock, and its release is left to the synchronisers, so removal is not
# checked.
set_input_delay 0.0 -clock ref_clk [get_ports en]
set_max_delay $ref_period -ignore_clock_latency \
    -from [get_ports en] -to [get_clocks ref_clk]
set_max_delay $div_period -ignore_clock_latency \
    -from [get_ports en] -to [get_clocks div_clk]
set_false_path -hold -from [get_ports en]

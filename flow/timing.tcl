# Routed timing at one corner

set results $::env(SAR_LOGIC_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(SAR_LOGIC_LIB)

set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read parasitics after the SDC's loads, which OpenSTA would otherwise time wrongly
read_spef $results/6_final.spef

# Report the worst slacks, failing where nothing was timed
foreach {name side} {setup_ns max hold_ns min} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1e-3} {
    error "no $name path was timed"
  }
  puts "$name [format %.4f [sta::time_sta_ui $slack]]"
}

# Count antenna nets and slew violations
puts "antenna_nets [check_antennas]"
puts "slew_pins [sta::max_slew_violation_count]"

set results $::env(RESULTS)
set corner $::env(CORNER)
set libraries [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib]

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc flow/constraints.sdc

# CONSTRAINTS
check_setup -verbose -unconstrained_endpoints -loops -generated_clocks -multiple_clock

# PATHS
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# CELLS
# Filler cells carry no logic and are left out of the count and the area.
set cells 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]

puts "cells_$corner = $cells"
puts "cell_area_${corner}_um2 = [format %.1f [expr {$area / $micron / $micron}]]"
puts "setup_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"

# CLOCK GATE
# The kit's gate is timed by the library's clock-gating check on GATE against the rise of CLK.
set gate [get_pins monitor_gate.integrated_gate/GATE]
puts "gate_setup_slack_${corner}_ns = [format %.4f [get_property $gate slack_max]]"
puts "gate_hold_slack_${corner}_ns = [format %.4f [get_property $gate slack_min]]"

set results $::env(FLOW_RESULTS)

# routed design at three corners
read_db $results/6_final.odb
define_corners slow fast typical
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner typical $::env(TYPICAL_LIB)
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# worst slack with the derate of the constraints
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts "slack setup $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]"
  puts "slack hold $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]"
}

# cells and unrouted nets
set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE" || [string match "*decap*" [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
set die [$block getDieArea]
puts "cells $cells"
puts "area $area"
puts "unrouted $unrouted"
puts "die [expr {double([$die dx]) / $units}] [expr {double([$die dy]) / $units}]"

# power at typical, with fb at the reference rate as in lock
create_clock -name fb_clk -period 20.0 [get_ports fb_clk]
set_propagated_clock [all_clocks]
report_power -corner typical

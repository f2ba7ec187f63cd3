# One OpenROAD session on the routed block: timing at one Liberty corner, or layout checks and power at typical
# GYREX_RESULTS holds the flow's results, GYREX_LIBERTY the corner's Liberty, GYREX_REPORT is timing or layout.

set results $::env(GYREX_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(GYREX_LIBERTY)
set ::clock_tree_built 1
source $::env(GYREX_SDC)
read_spef $results/6_final.spef

if {$::env(GYREX_REPORT) eq "timing"} {
  puts "== check_setup"
  check_setup -verbose
  puts "== worst_slack"
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4

  # each Gray bit's arrival at its sampling flop, clock latency included
  puts "== gray_arrival"
  foreach pin [get_pins -hierarchical {fb_counter.gray_meta*/D}] {
    set early [expr {min([get_property $pin arrival_min_rise], [get_property $pin arrival_min_fall])}]
    set late [expr {max([get_property $pin arrival_max_rise], [get_property $pin arrival_max_fall])}]
    puts "[get_full_name $pin] [format %.4f $early] [format %.4f $late]"
  }
} else {
  puts "== antennas"
  check_antennas

  # signal nets with two or more pins and no wire
  puts "== routing"
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
      continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] >= 2 && [$net getWire] eq "NULL"} {
      incr unrouted
    }
  }
  puts "unrouted $unrouted"

  # In lock fb runs with the reference at 50 MHz.
  create_clock -name fb -period 20.0 [get_ports fb]
  set_power_activity -input -activity 0.1 -duty 0.5
  puts "== power"
  report_power -digits 6
  puts "== area"
  report_design_area
  puts "== cells"
  set count 0
  foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isFiller] && [[$instance getMaster] getType] ne "CORE_WELLTAP"} {
      incr count
    }
  }
  puts "cells $count"
}
puts "== end"

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_vcd -scope $::env(SCOPE) $::env(VCD)

set reports $::env(REPORTS)
report_power > $reports/power.rpt
report_activity_annotation -report_unannotated > $reports/activity_annotation.rpt

# nets by the origin of their driver's activity, where the clock tree keeps the SDC clock's
set from_vcd 0
set from_clock 0
set defaulted 0
foreach net [get_nets *] {
  # get_pins crashes on the supply nets
  if {[$net is_power] || [$net is_ground]} continue
  set drivers [concat [get_pins -quiet -of_objects $net -filter "direction == output"] \
                 [get_ports -quiet -of_objects $net -filter "direction == input"]]
  set origin ""
  if {[llength $drivers]} {
    set origin [lindex [get_property [lindex $drivers 0] activity] 2]
  }
  switch -- $origin {
    vcd { incr from_vcd }
    clock { incr from_clock }
    default { incr defaulted }
  }
}

# standard cells only, without fill and taps
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set area 0.0
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
  set area [expr {$area + [$master getWidth] * [$master getHeight] / $micron / $micron}]
  incr cells
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / $micron / $micron}]

set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "logic_power_uw = %.2f" [expr {$total * 1e6}]]
puts "nets_from_vcd = $from_vcd"
puts "nets_from_clock = $from_clock"
puts "nets_defaulted = $defaulted"
puts "cells = $cells"
puts [format "logic_area_um2 = %.1f" $area]
puts [format "core_area_um2 = %.1f" $core_area]

# Final figures of the routed logic, read back by read_reports.py
set results $::env(DOBBIT_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set ::clock_tree_built 1
read_sdc $::env(DOBBIT_FLOW)/dobbit.sdc

# worst slack of every path group, recovery and removal included
proc worst_slack_of {corner min_max} {
  set worst ""
  foreach path [find_timing_paths -corner $corner -path_delay $min_max \
                  -group_path_count 1 -endpoint_path_count 1] {
    set slack [get_property $path slack]
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  return $worst
}

puts "section constraints"
check_setup -verbose
puts "end constraints"

puts "section timing"
foreach corner {slow fast} {
  puts "setup $corner [worst_slack_of $corner max]"
  puts "hold $corner [worst_slack_of $corner min]"
}
puts "end timing"

puts "section antenna"
puts "violations [check_antennas]"
puts "end antenna"

# logic cells alone: fill, decap and tap cells are left out
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
  if {[regexp {__(decap|fill|tapvpwrvgnd)_} [$master getName]]} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "section area"
puts "cells $cells"
puts "area_um2 [format %.1f $area]"
puts "end area"

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
}

foreach library $::env(JINREL_LIBS) {
  read_liberty $library
}
read_db $::env(JINREL_ODB)
set ::clock_tree_built 1
read_sdc $::env(JINREL_SDC)
read_spef $::env(JINREL_SPEF)
report_units

if { $::env(JINREL_REPORT) == "timing" } {
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05

  puts "check_setup begin"
  check_setup -verbose
  puts "check_setup end"

  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_checks -path_delay max -format end -group_path_count 5
  report_checks -path_delay min -format end -group_path_count 5

  # phase samplers, whose setup and hold slacks bound the monitor's guard band
  set phase_samplers [get_pins {lockdet.rise_sample*/D lockdet.fall_sample*/D}]
  foreach delay {max min} {
    report_checks -to $phase_samplers -path_delay $delay -format full_clock_expanded \
      -group_path_count 2 -endpoint_path_count 1 -digits 1
  }
} elseif { $::env(JINREL_REPORT) == "power" } {
  # locked at 2.0 GHz, where N = 8 puts clk_div at the reference rate
  create_clock -name clk_div -period 4000 [get_ports clk_div]
  set_propagated_clock [all_clocks]
  set_power_activity -input -activity 0.1
  report_power -digits 4

  # logic cells, with ties but without taps and fill
  set block [ord::get_db_block]
  set microns [$block getDbUnitsPerMicron]
  set cells 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master getType] in {CORE_SPACER CORE_WELLTAP} } {
      continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $microns / $microns}]
  }
  set core [$block getCoreArea]
  set core_area [expr {double([$core dx]) * [$core dy] / $microns / $microns}]
  puts [format "layout cells %d cell_area_um2 %.3f core_area_um2 %.3f" $cells $area $core_area]
} else {
  error "JINREL_REPORT must be timing or power"
}

puts "report complete"

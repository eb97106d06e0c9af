# fagus_ctrl routed figures

source $::env(SCRIPTS_DIR)/util.tcl

# load the routed design at both corners, with the SDC as after the tree and the extracted parasitics
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(FAGUS_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

set reports $::env(REPORTS_DIR)
set figures [open $reports/fagus_flow.rpt w]

# worst paths of each check, worst slack (ps) and power (an estimate, default activity) by corner
foreach scene [sta::scenes] {
  report_checks -path_delay max -scenes $scene -group_path_count 5 -format full_clock_expanded \
    > $reports/fagus_setup_$scene.rpt
  report_checks -path_delay min -scenes $scene -group_path_count 5 -format full_clock_expanded \
    > $reports/fagus_hold_$scene.rpt
  set found [sta::find_scene $scene]
  puts $figures [format "slack %s setup %.2f" $scene [expr {[sta::worst_slack_scene $found max] * 1e12}]]
  puts $figures [format "slack %s hold %.2f" $scene [expr {[sta::worst_slack_scene $found min] * 1e12}]]
  report_power -scene $scene > $reports/fagus_power_$scene.rpt
}
report_checks -path_delay max -from [get_clocks fb] -to [get_clocks ref_clk] -group_path_count 20 \
  -format full_clock_expanded > $reports/fagus_crossing.rpt

# the tree's skew by clock, and anything the constraints leave untimed
report_clock_skew -setup > $reports/fagus_skew.rpt
report_clock_skew -hold >> $reports/fagus_skew.rpt
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks \
  > $reports/fagus_check_setup.rpt

# size
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
puts $figures "cells $cells"
puts $figures [format "cell_area_um2 %.2f" [expr {$area / $dbu / $dbu}]]
puts $figures [format "core_area_um2 %.2f" $core_area]

# antenna violations and signal nets left without wire
set antenna [check_antennas -report_file $reports/fagus_antenna.rpt]
puts $figures "antenna_nets $antenna"
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts $figures "unrouted_nets $unrouted"

puts $figures "end"
close $figures

# Sign-off timing of the routed pievfc_trim at one corner, in OpenSTA (sta), for scripts/trim_flow.py.
# Environment: TRIM_STA_CORNER (a name), TRIM_STA_LIB (that corner's Liberty), TRIM_STA_NETLIST
# (the flow's 6_final.v), TRIM_STA_SPEF (the flow's 6_final.spef, OpenRCX on the routed wires),
# TRIM_STA_SDC (flow/pievfc_trim.sdc, as committed) and TRIM_STA_REPORTS (a folder for the paths).
# Prints 'TRIM_STA name value' lines that the script reads; any Tcl error ends the run non-zero.

foreach name {CORNER LIB NETLIST SPEF SDC REPORTS} {
  if {![info exists ::env(TRIM_STA_$name)] || $::env(TRIM_STA_$name) eq ""} {
    error "TRIM_STA_$name is not set"
  }
}
set corner $::env(TRIM_STA_CORNER)
set reports $::env(TRIM_STA_REPORTS)

read_liberty $::env(TRIM_STA_LIB)
read_verilog $::env(TRIM_STA_NETLIST)
link_design pievfc_trim
read_spef $::env(TRIM_STA_SPEF)

# The committed SDC on the built tree: propagated clock, port budgets from the mean clock arrival
set ::clock_tree_built 1
source $::env(TRIM_STA_SDC)
# The bench's 5% derate, early and late, on cells and nets (the SDC sets the same)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every driver with a load must carry the routed parasitics. The clock tree's dummy loads
# (clkload*, CTS balancing) drive no net, so SPEF has nothing for them; they are counted apart.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
set floating 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+/\S+)\s*$} $line -> name]} continue
  set pin [sta::find_pin $name]
  if {$pin eq "NULL"} { error "report_parasitic_annotation names $name, which is no pin" }
  set net [$pin net]
  if {$net eq "NULL" || [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] < 2} {
    incr floating
  } else {
    incr unannotated
    puts "TRIM_STA unannotated $name"
  }
}
if {![regexp {Found (\d+) unannotated drivers} $annotation -> listed] || $listed != $unannotated + $floating} {
  error "report_parasitic_annotation was not read: $annotation"
}
puts "TRIM_STA unannotated_drivers $unannotated"
puts "TRIM_STA floating_drivers $floating"

# Unconstrained endpoints, missing clocks, loops: the script fails on any line between these
puts "TRIM_STA check_setup_follows"
check_setup -verbose
puts "TRIM_STA check_setup_ends"

set fmt {-format full_clock_expanded -fields {slew cap input_pins} -digits 4}
report_checks -path_delay max -group_path_count 5 {*}$fmt > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 {*}$fmt > $reports/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical_$corner.rpt

# The timed block: leaf cells (the netlist leaves fillers out) and their Liberty area
set cells 0
set cell_area 0.0
foreach inst [get_cells *] {
  incr cells
  set cell_area [expr {$cell_area + [get_property [get_lib_cells -of_objects $inst] area]}]
}
puts "TRIM_STA cells $cells"
puts "TRIM_STA cell_area_um2 [format %.1f $cell_area]"

# Worst slack over every check of its kind: setup, recovery and max_delay; hold and removal
puts "TRIM_STA corner $corner"
puts "TRIM_STA setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "TRIM_STA hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "TRIM_STA max_slew_violations [sta::max_slew_violation_count]"
puts "TRIM_STA max_cap_violations [sta::max_capacitance_violation_count]"
puts "TRIM_STA max_fanout_violations [sta::max_fanout_violation_count]"
puts "TRIM_STA end"

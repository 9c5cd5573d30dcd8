# ROUTED DESIGN AT ONE CORNER
read_liberty $env(FLOW_LIBERTY)
read_verilog $env(FLOW_RESULTS)/6_final.v
link_design kowtr_seq
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_RESULTS)/6_final.spef

# CHECKS
# The clock tree's dummy loads drive no net, so they are the only drivers
# allowed to stay without parasitics.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set missing 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  if {[[get_pins $name] net] ne "NULL"} { incr missing }
}
puts "Drivers on nets without parasitics: $missing"
with_output_to_variable setup { check_setup -verbose }
puts $setup
puts "Timing setup problems: [llength [regexp -all -inline -line {^\S.*$} $setup]]"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3

# FIGURES
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

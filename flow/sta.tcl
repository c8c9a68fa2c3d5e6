# Final timing at one corner

# Load one corner's cells, the final layout and its extracted wires
foreach file $::env(STA_LIBERTY) { read_liberty $file }
read_db $::env(STA_RESULTS)/6_final.odb
read_spef $::env(STA_RESULTS)/6_final.spef

# Read the committed constraints on the built tree
set ::clock_tree_built 1
source $::env(STA_SDC)

# Hold the 5% derate whatever the constraints say
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# Count wired drivers that extraction missed
# The clock tree's dummy loads have unconnected outputs, which the annotation report lists as well.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set missed 0
foreach name [split $annotation \n] {
  set name [string trim $name]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pin [get_pins -quiet $name]
  if {$pin in {"" NULL} || [get_nets -quiet -of_objects $pin] ni {"" NULL}} { incr missed }
}
puts "wired drivers without parasitics: $missed"

# Report unconstrained paths and the worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Print the figures that the bench reads
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

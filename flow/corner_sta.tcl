# Routed timing of beadle_seq at one Liberty corner
read_liberty $::env(BEADLE_LIBERTY)
read_verilog $::env(BEADLE_NETLIST)
link_design beadle_seq
foreach library [get_libs *] {
  puts "library [get_name $library]"
}
report_units

read_sdc $::env(BEADLE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(BEADLE_SPEF)

# Derate
# The SDC carries the same derate. It is set again here so that the figures never depend on it.
# We print the worst slacks without it and the derate in force as write_sdc gives it back, so
# that flow_figures.py can check both its value and that it moved the slacks.
unset_timing_derate
puts "plain slack max [format %.4f [worst_slack -max]]"
puts "plain slack min [format %.4f [worst_slack -min]]"
set_timing_derate -early 0.95
set_timing_derate -late 1.05
write_sdc -no_timestamp -digits 4 $::env(BEADLE_WRITTEN_SDC)
set written [open $::env(BEADLE_WRITTEN_SDC)]
foreach line [split [read $written] "\n"] {
  if {[string match "set_timing_derate *" $line]} {
    puts "derate $line"
  }
}
close $written

report_parasitic_annotation -report_unannotated

# Outputs left open
# The clock tree's dummy loads drive no net and have no parasitics, so the annotation count
# is judged against this list.
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] ne "output"} continue
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "" || $net eq "NULL"} {
    puts "unconnected driver [get_full_name $pin]"
  }
}

# Constraint problems
# Anything check_setup prints between the markers voids the slacks.
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

# Electrical rules
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"

# Timing
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Encoder timing at one corner

foreach name {ENCODER_CORNER ENCODER_LIBERTY ENCODER_NETLIST ENCODER_SPEF ENCODER_SDC} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

# Load the routed netlist with one corner's cells
read_liberty $::env(ENCODER_LIBERTY)
read_verilog $::env(ENCODER_NETLIST)
link_design encoder

# Apply the constraints before the parasitics
read_sdc $::env(ENCODER_SDC)
read_spef $::env(ENCODER_SPEF)
set_propagated_clock [all_clocks]

puts "Corner: $::env(ENCODER_CORNER)"
report_parasitic_annotation -report_unannotated

# Report the worst paths of each check
report_checks -path_delay max -group_path_count 5 -digits 4
report_checks -path_delay min -group_path_count 5 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "End of corner: $::env(ENCODER_CORNER)"

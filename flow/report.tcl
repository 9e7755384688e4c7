# SLACK AT ONE CORNER
# The routed netlist with its extracted parasitics, under the flow's own SDC.
read_liberty $env(LIB)
read_verilog $env(RESULTS)/6_final.v
link_design pll_logic
read_sdc $env(SDC)
read_spef $env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "slack setup $env(CORNER)"
report_worst_slack -max -digits 4
puts "slack hold $env(CORNER)"
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

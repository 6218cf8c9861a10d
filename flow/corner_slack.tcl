read_liberty $env(CORNER_LIB)
read_verilog $env(NETLIST)
link_design $env(DESIGN)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(SPEF)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "corner $env(CORNER_NAME)"
puts "library [get_name [lindex [get_libs *] 0]]"
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"

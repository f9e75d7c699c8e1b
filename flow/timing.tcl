# Slack of the routed logic at one corner, derated

read_liberty $env(REDAC_LIBERTY)
read_verilog $env(REDAC_NETLIST)
link_design redac_logic
read_sdc $env(REDAC_SDC)
read_spef $env(REDAC_SPEF)
set_propagated_clock [all_clocks]

# derate every cell and net delay, late paths up and early paths down
set derate $env(REDAC_DERATE)
set_timing_derate -late [expr 1 + $derate]
set_timing_derate -early [expr 1 - $derate]

# refuse endpoints that nothing constrains
check_setup -verbose -unconstrained_endpoints

report_checks -path_delay max -format full_clock -digits 3
report_checks -path_delay min -format full_clock -digits 3
puts "setup"
report_worst_slack -max -digits 4
puts "hold"
report_worst_slack -min -digits 4

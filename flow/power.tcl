# Power of the logic at typical from a simulated activity

read_liberty $env(REDAC_LIBERTY)
read_verilog $env(REDAC_NETLIST)
link_design redac_logic
read_sdc $env(REDAC_SDC)
if {$env(REDAC_SPEF) ne ""} {
    read_spef $env(REDAC_SPEF)
    set_propagated_clock [all_clocks]
}
read_vcd -scope $env(REDAC_SCOPE) $env(REDAC_VCD)
report_activity_annotation
report_power -digits 6

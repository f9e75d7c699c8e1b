# Relaxation DAC logic constraints

set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# tester pins, changed and read 20% of a period from the rising edge
set tester_inputs [get_ports {code[*] trim[*] calibrate chop order}]
set_input_delay [expr $clk_period * 0.2] -clock clk $tester_inputs
set_input_delay [expr $clk_period * 0.2] -clock clk [get_ports rst_n]
set_output_delay [expr $clk_period * 0.2] -clock clk [get_ports {decision done ready reset swap}]

# The comparator's SR latch settles within 40 ns of STROBE, which rises on the falling edge.
set_input_delay 40 -clock clk -clock_fall [get_ports comparator]

# The driver retimes these on the rising edge after a buffer and a level shifter of at most 20 ns.
set_output_delay 30 -clock clk [get_ports {drive_enable drive_data connect strobe compare_enable}]

# HOLD and NARROW switch the hold directly, and take the same budget from either clock edge.
set_output_delay 30 -clock clk [get_ports {hold narrow}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

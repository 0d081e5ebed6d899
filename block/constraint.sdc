current_design shd_first_block

# CLOCK
# CLK samples the sensor flag. The bus and the strobe are combinational.
set clock_period 10.0
create_clock -name clock -period $clock_period [get_ports CLK]

# PORTS
set_input_delay [expr {$clock_period * 0.2}] -clock clock [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * 0.2}] -clock clock [all_outputs]

current_design tile

# the latch enables are clocks in the Liberty, so CFG_WE is one
set clk_period 50.0
set io_delay [expr {$clk_period * 0.2}]

create_clock -name cfg_we -period $clk_period [get_ports CFG_WE]

# select and spare bits settle while CFG_WE is low, so they launch from its falling edge
set config_inputs [get_ports {SEL[*] D_SPARE}]
set data_inputs [get_ports {IN[*]}]
set_input_delay $io_delay -clock cfg_we -clock_fall $config_inputs
set_input_delay $io_delay -clock cfg_we $data_inputs
set_output_delay $io_delay -clock cfg_we [all_outputs]

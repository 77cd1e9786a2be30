# Sequencer timing constraints

# 10 MHz clock
create_clock -name clk -period 100 [get_ports CLK]

# Ports
set data_inputs [get_ports {DIN[*] DEN STB}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -max 2 -clock clk $data_inputs
set_input_delay -min 0 -clock clk $data_inputs
set_output_delay -max 2 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Asynchronous reset
set_input_delay 0 -clock clk [get_ports RST_N]
# RST_N has no timing relation to CLK. Bound its arrival at every flop to a tenth of the period, counted without clock latency.
set_max_delay -ignore_clock_latency 10 -from [get_ports RST_N]
# Drop the removal check of RST_N, because an asynchronous input has no hold relation to CLK.
set_false_path -hold -from [get_ports RST_N]

# kiln_always_on: the always-on part of the control logic, on vdd

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# 5% derate, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set column_outputs [get_ports {en rst_b pre_b rsel[*] sae}]
set host_outputs [get_ports {code[*] dout dvalid busy cal_err}]
set switched_inputs [get_ports {sw_search sw_trial_code[*] sw_code_load sw_err_load sw_en sw_frame_reset sw_precharge sw_rsel[*] sw_dout sw_dvalid sw_ready}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 $column_outputs
set_load 0.02 $host_outputs
set_load 0.02 [get_ports {sleep sw_rst_n}]

# From the switched part, which has its outputs settled 4 ns after the clock. Its earliest output
# change comes 0.64 ns after the clock at the fast corner, through its own clock tree and a flop.
set_input_delay -max 4.0 -clock clk $switched_inputs
set_input_delay -min 0.5 -clock clk $switched_inputs

# sae rises on the falling clock edge and reaches this part 2 ns later. It must be at the strip
# 3 ns after that edge, so that the sense amplifier decides before the next rising edge takes hit.
set_input_delay -max 2.0 -clock clk -clock_fall [get_ports sw_sae]
set_input_delay -min 0.2 -clock clk -clock_fall [get_ports sw_sae]
set_output_delay -max 2.0 -clock clk [get_ports sae]

# column lines settle before the falling edge that raises sae
set_output_delay -max 5.0 -clock clk [get_ports {en rst_b pre_b rsel[*]}]
set_output_delay -max 2.0 -clock clk $host_outputs
set_output_delay -max 2.0 -clock clk [get_ports sleep]
set_output_delay -max 6.0 -clock clk [get_ports sw_rst_n]
set_output_delay -min 0.0 -clock clk [all_outputs]

# pd and rst_n are asynchronous. They isolate the outputs and open the header through the step
# register's clear with no clock, and the step register's Johnson count takes their release as a
# synchroniser would. So they keep a bound of one period, output delays included, and no hold check.
set asynchronous_inputs [get_ports {pd rst_n}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay $period -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

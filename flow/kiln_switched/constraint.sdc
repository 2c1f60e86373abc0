# kiln_switched: the switched part of the control logic, on vdd_sw

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# ref comes 5.0 ns after trig, at most 20 MHz, and is high for 5 ns
create_clock -name ref -period 50.0 -waveform {0.0 5.0} [get_ports ref]

# 5% derate, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Host requests, and the reset from the always-on part, which releases it from a flop no earlier
# than 0.42 ns after the clock at the fast corner
set_input_delay -max 2.0 -clock clk [get_ports {cal read frame}]
set_input_delay -min 0.2 -clock clk [get_ports {cal read frame}]
set_input_delay -max 4.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.3 -clock clk [get_ports rst_n]

# to the always-on part, which takes them 4 ns after the clock
set_output_delay -max 6.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# sae rises on the falling clock edge and must reach the always-on part 2 ns later. The sense
# amplifier's hit is back 4 ns after that edge, for dout on the next rising edge.
set_output_delay -max 3.0 -clock clk [get_ports sae]
set_input_delay -max 4.0 -clock clk -clock_fall [get_ports hit]
set_input_delay -min 0.2 -clock clk -clock_fall [get_ports hit]

# the sampler's decision settles 2 ns after ref rises, for the capture on ref's fall
set_input_delay -max 2.0 -clock ref [get_ports samp]
set_input_delay -min 0.2 -clock ref [get_ports samp]

# The window in flight follows trig, which has no relation to clk, and win_sync takes it in
# two stages. It keeps a bound of one period to the first stage and no hold check.
set_input_delay 0.0 -clock clk [get_ports win]
set_max_delay $period -from [get_ports win]
set_false_path -hold -from [get_ports win]

# The trial request crosses to ref as a toggle, taken on one falling edge of ref and acted on at
# the next, and its acknowledge comes back through two flops on the clock. The decision is read only
# once the acknowledge has arrived, and the rst_n release reaches the ref flops while they hold
# their reset values. So every crossing keeps a bound of one clk period and no hold check.
set_max_delay $period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks ref]
set_max_delay $period -ignore_clock_latency -from [get_clocks ref] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks clk]

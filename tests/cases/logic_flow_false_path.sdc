create_clock -name clk -period 10.0 [get_ports clk]
set_output_delay -max 2.0 -clock clk [get_ports {code[*] busy}]

# sleep is a level for the header's shifter, timed by the shifter's own deck
set_false_path -to [get_ports sleep]

# asynchronous, with a bound
set_false_path -hold -from [get_ports pd]

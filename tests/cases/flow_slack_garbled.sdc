create_clock -name clk -period 40 [get_ports clk]
set_input_delay -clock clk 20 [get_ports a

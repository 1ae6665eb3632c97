set_input_delay 20 [get_ports a]
set_output_delay 30 [get_ports q]

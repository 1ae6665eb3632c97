current_design sar_logic

# Port budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 40 [get_ports clk]

# DERATE
# The flow repairs against the same 5 % derate that flow/slack.tcl reports with
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# COMPARATOR
# The latch decides after the falling edge at 20 ns and holds the result at most 10 ns later
set_input_delay {*}$outside -max 30 [get_ports cmp]
set_input_delay {*}$outside -min 20 [get_ports cmp]

# RESET
# rst_n is asynchronous and reaches only the two-stage synchroniser, so no path from it is timed
set_input_delay {*}$outside 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# DAC SWITCHES
# The switch drivers take 1 ns of clock to output and 1 ns of decode, which leaves 2 ns of the period
set_output_delay {*}$outside -max 38 [get_ports {trk b6 b5 b4 b3 sel[*]}]

# RESULT
# The chip's logic reads d and valid at the next rising edge, with half a period of its own
set_output_delay {*}$outside -max 20 [get_ports {d[*] valid}]

# HOLD AT EVERY OUTPUT
set_output_delay {*}$outside -min 0 [all_outputs]

current_design daymux_ctrl

set clk_period 20.0
set io_delay [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]

# ASYNCHRONOUS PINS
# sel, en and mode are driven from outside the clock's domain and meet two flip-flops each
# before the decode, so no path from them is timed. rst_n keeps its input delay, because its
# release is timed against the clock.
set_false_path -from [get_ports {sel* en mode}]
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

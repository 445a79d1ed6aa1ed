current_design oramp_speed

# clock
# both edges are used: outputs and the reset synchroniser at the fall, the fire sample at the rise
create_clock -name clk -period 50.0 -waveform {0 25} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# 1 ns source edges, 0.6 ns from 20 to 80 %
set_input_transition 0.6 [all_inputs]

# the comparator decides at the strobe (clk fall + 5 ns) and fire is valid by clk fall + 10 ns
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports fire]
set_input_delay -clock clk -clock_fall -min 5.0 [get_ports fire]

# slow and auto_mode may change at any time and enter through two synchronising flops, so only
# their wires to the first flop are bounded
set_max_delay 25.0 -from [get_ports {slow auto_mode}]
set_false_path -hold -from [get_ports {slow auto_mode}]

# en is an asynchronous reset, released through two flops: only its wire to them is bounded
set_max_delay 25.0 -from [get_ports en]
set_false_path -hold -from [get_ports en]

# the clock generator's latch closes on allow at the clk rise (3 ns setup, 1 ns hold); mode is
# static and gets the same budget
set_output_delay -clock clk -max 3.0 [get_ports {allow mode}]
set_output_delay -clock clk -min -1.0 [get_ports {allow mode}]

# each output drives a kit buf_2 (1.7 fF) and about 10 fF of wire
set_load 0.012 [get_ports {allow mode}]

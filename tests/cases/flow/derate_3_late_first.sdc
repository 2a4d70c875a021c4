create_clock -name clk_core -period 1280.0000 [get_ports {clk_i}]
create_clock -name clk_word -period 640.0000 [get_ports {clk_word_i}]
set_timing_derate -late 1.0500
set_timing_derate -early 0.9700

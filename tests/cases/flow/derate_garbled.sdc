create_clock -name clk_word -period 640.0000 [get_ports {clk_word_i}]
set_timing_derate -early 0.95 -late 1.05
set_timing_derate -late 1.0500

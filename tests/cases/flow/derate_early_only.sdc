create_clock -name clk_word -period 640.0000 [get_ports {clk_word_i}]
set_timing_derate -early 0.9500

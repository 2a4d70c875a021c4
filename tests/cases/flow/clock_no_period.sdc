create_clock -name clk_word [get_ports {clk_word_i}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

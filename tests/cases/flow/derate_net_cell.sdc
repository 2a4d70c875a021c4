create_clock -name clk_word -period 640.0000 [get_ports {clk_word_i}]
set_timing_derate -early -cell_delay 0.9000
set_timing_derate -late -cell_delay 1.1000
set_timing_derate -early -net_delay 0.9600
set_timing_derate -late -net_delay 1.1000

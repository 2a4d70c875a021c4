# unmurk_ctrl: constraints for the kit's stock flow on asap7.
# Units are the asap7 Liberty's: ps and fF.
#
# Clocks, each on its own port.  clk_word_i is the slice's word clock ck_word
# (1.5625 GHz, 0.64 ns), the deserialisers' ck4 from clk_div.  clk_i, the core
# clock (781.25 MHz, 1.28 ns), is not made in the slice (its only clock output
# is ck_word): it is ck_word divided by two outside the slice, each of its
# rising edges on a rising edge of ck_word.  They are timed as one synchronous
# pair from a common origin; deser_1to2's two crossings (hold_q -> out_q and
# the phase toggle) are then single-register paths of one word-clock period.
create_clock -name clk_word -period 640  -waveform {0 320} [get_ports clk_word_i]
create_clock -name clk_core -period 1280 -waveform {0 640} [get_ports clk_i]

# Jitter and the divider's edge offset at the ports: 10 ps on each clock, and
# 30 ps between the two domains (the divider's output against ck_word: its
# clock-to-q and its wiring to clk_i, a budget that the divider must keep).
set_clock_uncertainty 10 [all_clocks]
set_clock_uncertainty -from [get_clocks clk_word] -to [get_clocks clk_core] 30
set_clock_uncertainty -from [get_clocks clk_core] -to [get_clocks clk_word] 30

# On-chip variation: 5 % on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Every input is driven by a 2x buffer, every output loads 3 fF (a short
# wire and one input of the slice's level shifter or the next register).
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 3 [all_outputs]

# Input budgets.
# d_i, ea_i, eb_i: from the output flip-flops of deser_1to4d and deser_1to4,
# which take the falling ck4 (= ck_word) edge, so the word pins change after
# the falling edge of clk_word and are read at its rising edge.  The lane
# bench's runs by hand on 8d9d5be (schematic, ngspice; the whole lane at tt,
# ss and ff, 341 bits simulated and 274 compared at each, no bit error; each
# word pin loaded by 1 fF) put every change of the 16 pins 342..346 (tt),
# 350..355 (ss) and 338..341 ps (ff) after the rising ck_word before it,
# 18..35 ps after this clock's falling edge at 320 ps (ck_word's own falling
# edge came 312 to 316 ps after its rising one).  The budget: at most 50 ps
# after the falling edge (15 ps for the wire to the logic and a heavier load
# than the bench's) and at the earliest 10 ps after it.
set word_in [get_ports {d_i[*] ea_i[*] eb_i[*]}]
set_input_delay -clock clk_word -clock_fall -max 50 $word_in
set_input_delay -clock clk_word -clock_fall -min 10 $word_in
# The register port (psel, penable, pwrite, paddr, pwdata) from the host's
# registers at clk_i: 30 % of the period late, 20 ps early.
set apb_in [get_ports {psel_i penable_i pwrite_i paddr_i[*] pwdata_i[*]}]
set_input_delay -clock clk_core -max 384 $apb_in
set_input_delay -clock clk_core -min 20  $apb_in
# rst_ni: released synchronously to clk_i by the module's reset
# synchroniser, so its recovery and removal are timed against clk_core with
# the same budget.
set_input_delay -clock clk_core -max 384 [get_ports rst_ni]
set_input_delay -clock clk_core -min 20  [get_ports rst_ni]

# Output budgets: every output is registered at clk_i.  The APB read data and
# response go to the host's registers, and the codes (boost, peak width,
# trims, thresholds, phases, cal) and status to the slice: 30 % of the period
# for the receiver's setup and the wire, and no hold requirement beyond 0.
set_output_delay -clock clk_core -max 384 [all_outputs]
set_output_delay -clock clk_core -min 0   [all_outputs]

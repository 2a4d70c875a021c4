# The logic's word inputs timed against the wrong clock edge

## What failed
The stock flow's constraints set `d_i`, `ea_i` and `eb_i` at 20 to 200 ps
after the rising edge of `clk_word` (`set_input_delay -clock clk_word -max 200`
/ `-min 20`), as if the deserialisers' output flip-flops took the rising
`ck_word`. They take the falling `ck4` (= `ck_word`) edge (the headers of
deser_1to4 and deser_1to4d). In the lane bench's runs by hand on 8d9d5be
(`signoff sim signoff/unmurk.toml lane --corner tt|ss|ff`, schematic, 341
bits simulated and 274 compared a corner, no bit error, each word pin loaded
by 1 fF), every mid-supply crossing of the 16 word pins in lane.dat fell
342..346 ps (tt), 350..355 ps (ss) and 338..341 ps (ff) after the rising
`ck_word` before it: 18 to 35 ps after the falling edge of the constraints'
waveform (320 ps). So the flow's setup check of these inputs assumed some
160 ps more than the slice leaves and its hold check some 320 ps less. No
path failed under either budget: deser_1to2 takes the pins into its registers
through two gates.

The same documents said that the slice makes the core clock `clk_i` (ck_word
divided by two in clk_div). rx_slice's only clock output is `ck_word`, and
clk_div makes `ck2` and `ck4` alone.

## Cause
The budget was written from the deserialiser's word clock alone, without its
last stage's edge; the clock's source was written from the logic's side
(deser_1to2 needs `clk_i` = `clk_word_i` / 2) without reading rx_slice's ports.

## Fix
The word inputs' budget is taken from the falling `clk_word` edge, at most
50 ps and at the earliest 10 ps after it (`-clock_fall`), from the runs above
with 15 ps for the wire to the logic and a heavier load than the bench's; the
constraints' comment, the description's paragraph on the flow and the
interfaces say so. The datasheet, the interfaces and the constraints say that
`clk_i` is made outside the slice, `ck_word` divided by two, its rising edges
on rising edges of `ck_word` within the constraints' 30 ps between the clocks.
The pin timing was read from lane.dat by a script outside the project; the
lane bench does not print it.

The flow bench by hand on 4b36a0c with the new budget (`signoff sim
signoff/unmurk.toml flow --corner tt`, 1890 CPU s): setup slack 16.3 / 169.4 ps
and hold slack 55.5 / 17.1 ps at slow / fast, 0 route violations, 923 um2 of
cells at 39 % utilisation. OpenSTA by hand on that run's routed netlist, its one SPEF and final
constraints, paths from the 16 word pins alone: setup slack 205.6 / 240.1 ps
and hold slack 295.7 / 303.0 ps at slow / fast.

# Lane bring-up: from behavioural stand-ins to transistors

The lane bench (`benches/lane.py`) was first closed on the behavioural stand-ins
of `benches/standins/standins.sp` (bench-only: B-sources and XSPICE digital
models, never in `circuits/`), so that the transmitter, channel, clocks, capture
and comparison were proven before any transistor block joined. Then the stand-ins
were swapped for the transistor blocks one at a time. Each row below is one run
of `UNMURK_CORNER=tt python3 benches/lane.py --standin ...` at the typical
corner; the run folder was build/lane/tt/.

| Step | Stand-ins left | Bit errors / compared | Eye width (UI) | Codes (boost, pw) | Notes |
|---|---|---|---|---|---|
| 0a | all eight | 7 / 32 (no alignment) | - | 10, 4 (fixed) | the stand-in deserialiser loaded its word on the ck4 edge that follows an even sample, so each odd bit came a UI before its even one; the stand-in now loads 100 ps later, between the odd sample and the next even one, as the interfaces require |
| 0b | all eight | 0 / 42 | 0.548 | 10, 4 (fixed) | a short run (--compare 24) |
| 0c | all eight | 0 / 274 | 0.427 | 14, 0 (picked) | the whole run, codes and phase picked in the run; 357 bits simulated, 22 s |
| 1 | strongarm, thr_dac, clk_buf, clk_div, deser_1to4 | 0 / 274 | 0.761 | 15, 0 (picked) | rx_term, bias_gen and both ctle_stage in transistors; 72 s |
| 2 | strongarm, thr_dac | 0 / 274 | 0.841 | 15, 0 (picked) | clk_buf, clk_div and the four deser_1to4 in transistors; the word is read at the rising edge of ck_word (the deserialiser changes it on the falling edge; the first try read it 320 ps after the rising edge, on its transition, and was stopped); 357 bits, 950 s of ngspice |
| 3 | none | 0 / 274 | 0.837 | 15, 0 (picked) | the whole lane in transistors: the four strongarm with their trims at zero and the two thr_dac; 357 bits simulated, 25 min of ngspice (with six other runs on the machine). The first try stopped at its clock-path run: the strongarm's trim capacitors gave "singular matrix" warnings in the operating point's first Newton try and its gmin steps (see the strongarm bench note for the fix) |

After step 3 the same bench ran at the other two corners (`UNMURK_CORNER=ss` and
`ff`, same code, same day, run folders build/lane/ss and build/lane/ff):

| Corner | Bit errors / compared | Eye width (UI) | Codes | Energy (pJ/bit) | Clock path (ps) |
|---|---|---|---|---|---|
| tt | 0 / 274 | 0.837 | 15, 0 | 0.110 | 17.9 |
| ss | 0 / 274 | 0.833 | 15, 0 | 0.098 | 22.4 |
| ff | 0 / 274 | 0.830 | 15, 0 | 0.123 | 14.9 |

These by-hand runs are bring-up records; the figures of the README are those of
the signoff run that it names.

# thr_dac: the slicer's threshold gain depends on the common modes

The threshold pair shares the tail with the input pair, so the trip point is
G x (ref_p - ref_n) with G about the ratio of the two pairs' overdrives. The
reference common mode is set by the thr_dac (0.50 V at code zero, tt) while the
CTLE sets the input common mode (0.45..0.60 V), so G moves with the CTLE:
with lvt pairs G was 1.51 at 0.45 V and 0.83 at 0.60 V (tt, ideal references at
0.54 V, 100 mV difference). slvt pairs (more overdrive) give 1.35 and 0.87, and
the cell uses them. The thr_dac step (2.4 mV differential per code at tt) was
chosen so that the smallest G still reaches +-80 mV and the largest stays under
a 5 mV step; the figures at each common-mode end come from
benches/slicer_char.py.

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

**Fix.** The reference common mode now follows the slicers' input common mode:
each thr_dac senses ctle_out_p/ctle_out_n through 500 kohm a side and its
complementary outputs sit about that node (see the thr_dac header). With the
input pair's and the threshold pair's common modes equal, the four devices of
the shared tail balance at in_p - in_n = ref_p - ref_n whatever their law, so G is
1 at every code; what is left is the part of the CTLE's corner shift that the
passive sense does not follow (the reference sits +16.0 mV above the CTLE's
0.474 V at ss and 18.5 mV below its 0.583 V at ff, about 60 % of the shift that
a fixed fraction of vdd would leave): G = 1.003..1.007 (tt), 1.051..1.055 (ss),
0.949..0.969 (ff) over codes 8..63 of both signs (benches/threshold.py). Left
open: a tighter follow needs either a lower sense resistance (more load on the
CTLE than the 1 % that three cells now add) or an active buffer.

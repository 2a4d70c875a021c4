# Compressing the channel ladder: two things that did not work at first

The bench channels now carry their delay in a lossless T line and their loss in
a short RLGC ladder whose lossless L and C are scaled down by s, the ladder's
share of the time of flight (notes: the bench channels and the `channel` bench).

## Cells too short left no room for C_inf

Cause: the dielectric branches keep their per-metre values, so that G(f) of the
trace is kept, and with them the capacitance they hold: 6.19 pF/m of the
trace's 133.43 pF/m at 6.25 GHz (4.6 %). The ladder's real C at 6.25 GHz is s
times 133.43 pF/m, so C_inf = s x 133.43 - 6.19 pF/m, which is negative for
s below 4.6 %. The first scan of cell counts and cell delays (30 cells of
3 ps, 90 ps, s = 3.9 % on the 16 dB trace) came out with a negative C_inf.

Fix: the cells are 4 ps each (48 cells, 192 ps, s = 8.3 % on the 16 dB trace,
16.6 % on the 8 dB one), and `layout()` in benches/channel.py refuses a ladder
that leaves no room for C_inf.

## Splitting the ladder did not lower its reflection

Cause: the compressed ladder has the whole trace's R(f), internal inductance
and rise of C on a few % of its L and C, so its |Zc| rises at low frequency
(72.5 ohm at 100 MHz on the 16 dB channel), and |S11| peaks at 0.14 near
0.3 GHz (the 1 mm ladder: 0.077). The deviation goes as 1/s and the ladder's
electrical length as s, so the reflection is about the same for any cell
count and cell delay (0.130 to 0.143 over 32 to 60 cells of 3 to 7 ps, by
ABCD). Cutting a 40-cell ladder into 2, 4 or 8 pieces spread along the T line
gave 0.146, 0.147 and 0.122, and the 8-piece split moved |S21| at 20 GHz by
0.4 dB.

Fix: none. It stays in one piece and the reflection is stated in each
channel's header. From 2 to 20 GHz, |S22| (the receiver's side), which a lane's
reflections see, is 0.152 against the 1 mm ladder's 0.168: the connector
sets it.

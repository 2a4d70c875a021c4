# The DFE tap: a unit too strong, bits that were not binary, and the code lines

Design runs by hand at tt unless named (not kept): one strongarm with a tap, the previous
decision on static levels through 1 kohm, the inputs behind the network that stands for the
CTLE's output at its common mode, thr_dac at code 0, 12 halvings of a 0.3 V window (0.07 mV),
previous decision 1 (h = the trip point: the trip points with the previous decision 0 read its
mirror in every run).

**A unit too strong.** A bit of one rvt fin in a stack of three (code switch, pair, clocked
tail) weighed 9 to 13 mV, so the 31 codes would have reached some 400 mV; the aim is about
2.5 mV a code.  Stacking weakened it unevenly: three devices on vdd below the clocked one gave
bit 0 8.5 mV and bit 4 33.3 mV (not 16 times); three code devices in series at the top of
each side made the heavy bits heavier per fin (bit 0 alone 2.92 mV, bit 4 alone 106.3 mV); three
clocked devices in series gave a code 0..4 step near 3 mV but left the stack's middle nodes
floating while ck is low, and the slicer's decision then depended on its own previous one
(notes: the DFE tap's own-decision memory).

**Bits that were not binary.** Each net of the cell carries cwire (0.15 fF) whatever its
size, so a bit of 1 fin carried as much wire on each of its nets as one of 16: the light bits'
nets were relatively heavier, and the bits did not weigh as their fins (one clocked device and
three code devices below it: bits 0 to 4 alone 4.09, 9.95, 22.47, 47.23, 94.91 mV, 4.1 to 5.9 mV
a fin).  Fix: each bit is
2^k unit cells in parallel, every net of a unit with its own cwire, drawn as one device of
2^k fins a position with 2^k cwire on each net; then (one clocked device and three code
devices below it) bits 0 to 3 weighed 3.80, 7.60, 15.22 and 30.90 mV.

**The code lines.** With each code line on 2 kohm (the logic's output) and no driver in the
cell, bits 3 and 4 fell short (code 8 21.9 mV, code 16 34.8 mV against 3 mV a code below), as
the strongarm's trim bits did on the same lines: the code devices' gates follow their sources
while the tail pulls them down.  With stiff lines the same cell gave code 8 26.7 and code 16
51.6 mV.  Fix: two inverters on each line in the cell, the second sized with its bit (1, 1, 2,
4, 8 fins).

**Kept.** A unit of one rvt fin each for the code switches, the pair and the clocked device,
one code device below (1 fin): rvt there gave the range 65.3 / 72.4 / 84.5 mV at ss / tt / ff,
lvt 70.3 mV at ss and 89.1 mV at ff (largest single-bit step 3.37 mV at ff) in these runs; the
bench's own figures are in the cell's header.  Without the code device below (four devices in
all) the range read 132 mV at ss with steps of 5.6 mV.

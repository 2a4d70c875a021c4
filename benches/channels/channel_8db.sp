* channel_8db: bench channel of 8 dB at 6.25 GHz, host board trace plus connector
*   (specification: the channel is the team's own RLGC ladder with skin and dielectric loss)
* Written by `python3 benches/channel.py --fit`, which fitted the trace length: edit that
* script, not this file.  A bench part, not IP: no transistor, kit device or corner is here.
* Every bench channel is the same trace per metre, connector and cell: only the length
*   (and with it the ladder's cell count) differs; above 16 dB, the 16 dB channel's trace lengthened.
*
* ports : in_p in_n  from the bench transmitter (its 50 ohm per side)
*         out_p out_n to the receiver (pad_esd, then rx_term); vss the board's reference
* figures, by ngspice on this file (the fit; the bench `channel` measures them again):
*   differential insertion loss |S21dd| at 6.25 GHz, 50 ohm source and load per side,
*   no pad capacitance: 8.000 dB; at DC: 0.122 dB (R per line 1.412 ohm)
*   delay of one 80 ps bit (15 ps 20-80 % edges), peak of its response less the bit's
*   centre: 1198.4 ps (FFT of the S21 sweep); time of flight 1159 ps (trace,
*   at 6.25 GHz) + 30 ps (connector)
*
* topology: two identical single-ended 50 ohm lines, in_p -> out_p and in_n -> out_n,
*   uncoupled (no mutual L or C): the differential mode sees 100 ohm and S21dd equals
*   each line's S21; crosstalk and mode conversion are not modelled.  Each line is
*   ch8db_trace (the host board) then ch8db_conn (the connector at the module's end).
* trace: FR4-class stripline, 127 um (5 mil) wide, 17.8 um (0.5 oz) copper,
*   length 175.080 mm.  Per metre:
*   L_ext 328.49 nH (sets |Zc(6.25 GHz)| = 50.0 ohm),
*   C 133.43 pF at 6.25 GHz (er 4.0, 66.7 ps/cm)
*   = C_inf 127.24 pF + dielectric branches (141.80 pF at DC),
*   R_dc 7.61 ohm, R_ac 100 ohm at 1 GHz x sqrt(f / 1 GHz) (smooth-copper Rs/w of
*   the strip and its planes, 65 ohm, times 1.5 for foil roughness), tan d 0.020.
* the trace's delay taken out (ch8db_trace, per line): a lossless 50 ohm line (T, rel=10) of
*   967.10 ps, the time of flight less the ladder's, then the loss in a compressed
*   ladder of 48 cells (192 ps, 16.56 % of the time of flight): each cell holds the
*   R(f) and G(f) of 3.6475 mm of trace, with the lossless L and C scaled down together,
*   L_ext 50.199 nH/m and C_inf 15.921 pF/m (C 22.101 pF/m at 6.25 GHz, 30.475 at DC,
*   |Zc(6.25 GHz)| = 50.0 ohm).  The T line is exact in ac; in transient it reads its history.
* one cell (ch8db_cell, per line): series R_dc, 5 parallel R-L pairs, L_ext in two halves;
*   shunt C_inf split 1/4, 1/2, 1/4 over the three nodes (so cells join as pi sections)
*   and 4 series R-C branches at the middle node.
*   Skin effect: the pairs (corners 0.0316, 0.178, 1, 5.62, 31.6 GHz) give
*   R(f) = R_dc + (0.958 .. 1.014) x R_ac(f) from 50 MHz to 40 GHz, and the internal
*   inductance that goes with it.  Dielectric loss: the branches (corners
*   0.178, 1.21, 8.25, 56.2 GHz) give G(f) = (0.970 .. 1.022) x 2 pi f C tan d
*   from 300 MHz to 40 GHz, and the rise of C toward DC that goes with it (causal).
*   Each LC half-cell's cutoff 1/(pi sqrt(L C)) is 158 GHz with L and C at 6.25 GHz
*   (195 GHz with L_ext and C_inf alone).
* what the compression does (ABCD, in the fit): the internal inductance and the rise of C
*   are those of the whole trace on a ladder of 16.6 % of its L and C, so the ladder's own
*   |Zc| is 63.7, 51.6, 50.0, 51.0 ohm at 0.1, 1, 6.25, 20 GHz (the trace's
*   52.3, 50.2, 50.0, 50.2 ohm).  Against the ladder of 1 mm cells that the trace
*   was before (full L and C, length refitted to the same loss), the loss differs by
*   -0.036, +0.000, -0.035, -0.140 dB at 1, 6.25, 12.5, 20 GHz (+ = more loss; largest 0.140 dB
*   from 50 MHz to 20 GHz); |S11| peaks at 0.082 from 0.1 to 20 GHz, below 2 GHz (the
*   1 mm ladder 0.060); |S22| from 2 to 20 GHz, the receiver's side, peaks at
*   0.161 (the 1 mm ladder 0.168: the connector sets it); the phase delay at 20 GHz is
*   1178.7 ps (the 1 mm ladder 1193.1 ps, whose LC cells add delay toward
*   their cutoff).  Against the distributed line of the same R, L, G, C per metre (same loss
*   at 6.25 GHz): -0.041, -0.000, +0.059, +0.293 dB at the same frequencies.
* connector (ch8db_conn, per line): 8 LC sections of 55 ohm and 3.73 ps
*   (L 205 pH, C 67.8 fF, cutoff 85 GHz), 10 mohm each (contacts, plating),
*   and 30 fF lumps at both ends (the launch via on the host, the module's pad).
* not scaled by rscale or cscale: the board and the connector are not on the die, so
*   the die's R and C spread does not bear on them, and no corner changes this file.
* The 150 fF of pad and ESD per line at the receiver is pad_esd.sp, kept apart so that
*   the loss above is trace plus connector only.

.subckt ch8db_cell a b vss
* one cell of the compressed ladder, one line: the loss of 3.6475 mm of trace
Ca a vss 1.45175e-14
Rdc a s0 0.0277524
Rs1 s0 s1 0.0977263
Ls1 s0 s1 4.91849e-10
Rs2 s1 s2 0.102372
Ls2 s1 s2 9.16227e-11
Rs3 s2 s3 0.298076
Ls3 s2 s3 4.74402e-11
Rs4 s3 s4 0.642794
Ls4 s3 s4 1.81925e-11
Rs5 s4 s5 1.877
Ls5 s4 s5 9.4468e-12
La s5 m 9.15498e-11
Cm m vss 2.9035e-14
Rd1 m d1 59877.9
Cd1 d1 vss 1.4947e-14
Rd2 m d2 11316.8
Cd2 d2 vss 1.16082e-14
Rd3 m d3 1657.41
Cd3 d3 vss 1.16339e-14
Rd4 m d4 189.949
Cd4 d4 vss 1.48999e-14
Lb m b 9.15498e-11
Cb b vss 1.45175e-14
.ends ch8db_cell

.subckt ch8db_x2 a b vss
X1 a m vss ch8db_cell
X2 m b vss ch8db_cell
.ends ch8db_x2
.subckt ch8db_x4 a b vss
X1 a m vss ch8db_x2
X2 m b vss ch8db_x2
.ends ch8db_x4
.subckt ch8db_x8 a b vss
X1 a m vss ch8db_x4
X2 m b vss ch8db_x4
.ends ch8db_x8
.subckt ch8db_x16 a b vss
X1 a m vss ch8db_x8
X2 m b vss ch8db_x8
.ends ch8db_x16
.subckt ch8db_x32 a b vss
X1 a m vss ch8db_x16
X2 m b vss ch8db_x16
.ends ch8db_x32

.subckt ch8db_trace a b vss
* the delay: a lossless 50 ohm line; then the loss: 48 cells in all
T1 a vss t0 vss z0=50 td=9.67098e-10 rel=10
X1 t0 t1 vss ch8db_x32
X2 t1 b vss ch8db_x16
.ends ch8db_trace

.subckt ch8db_conn a b vss
* the connector, one line
Cla a vss 3e-14
C0 a vss 3.39091e-14
R1 a r1 0.01
L1 r1 n1 2.0515e-10
C1 n1 vss 6.78182e-14
R2 n1 r2 0.01
L2 r2 n2 2.0515e-10
C2 n2 vss 6.78182e-14
R3 n2 r3 0.01
L3 r3 n3 2.0515e-10
C3 n3 vss 6.78182e-14
R4 n3 r4 0.01
L4 r4 n4 2.0515e-10
C4 n4 vss 6.78182e-14
R5 n4 r5 0.01
L5 r5 n5 2.0515e-10
C5 n5 vss 6.78182e-14
R6 n5 r6 0.01
L6 r6 n6 2.0515e-10
C6 n6 vss 6.78182e-14
R7 n6 r7 0.01
L7 r7 n7 2.0515e-10
C7 n7 vss 6.78182e-14
R8 n7 r8 0.01
L8 r8 b 2.0515e-10
C8 b vss 3.39091e-14
Clb b vss 3e-14
.ends ch8db_conn

.subckt channel_8db in_p in_n out_p out_n vss
Xtp in_p tp vss ch8db_trace
Xcp tp out_p vss ch8db_conn
Xtn in_n tn vss ch8db_trace
Xcn tn out_n vss ch8db_conn
.ends channel_8db

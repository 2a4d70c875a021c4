* cal_sw: the calibration switch between the pads and the CTLE's inputs
*   (specification: "All four slicers have offset trim"; the logic's offset calibration
*   asks, while it runs, that each slicer see zero input difference at its working
*   common mode, with the link still carrying data)
* ports : pad_p pad_n  the pads (rx_term's 50 ohm per side to vcm, 150 fF pad and ESD);
*                      0.475..0.525 V common mode, up to +-0.2 V a side on the 8 dB channel
*         in_p in_n    to the CTLE's inputs (2.9..6.3 fF a side at 6.25 GHz, the CTLE's header)
*         vcm          the pads' common mode: rx_term's vcm (no DC current is drawn from it)
*         cal          CMOS level from the logic; 1 = calibration, 0 = mission
*         vdd vss      0.665..0.735 V
* topology: mission (cal = 0): a series transmission gate on each side (NSP pmos, NSN nmos)
*         joins pad to CTLE input; the three shunt gates are off.
*         calibration (cal = 1): the series gates are off; three shunt transmission gates
*         (in_p to in_n, in_p to vcm, in_n to vcm) tie the CTLE's inputs together and to the
*         pads' common mode, so that both CTLE stages and the four slicers see zero
*         difference at the mission common mode while rx_term keeps the pads terminated.
*         Two inverters make cal_b and cal_t (buffered cal).  One gate line drives both
*         sides' devices of each kind, so what the pads' differential swing couples into a
*         gate line through the off devices' overlap cancels there (common mode only).
* why here: the calibration point is the CTLE's input, so that the offset the trim removes is
*         the whole offset the slicers see (both CTLE stages' input pairs and the slicers');
*         the pads stay terminated (rx_term) and the link keeps its data, and the CTLE's inputs
*         keep their mission common mode (rx_term's vcm is the pads' DC level).  Shorting the
*         pads instead would need a switch of about 0.1 ohm (against the 50 ohm differential of
*         line and termination) to leave 1 mV of the 8 dB channel's +-0.35 V; cutting at the CTLE's output would leave the
*         CTLE's own offset out of the trim.  The switch has no DC current and no DC gain error.
* sizes : series NSP pmos_lvt nfin=96 || NSN nmos_slvt nfin=32, on with the gates at the rails.
*           At 0.5 V the signal is 0.2 V below an nmos gate at vdd, so the pmos (Vsg 0.5 V)
*           does most of the work: per fin, triode, 10 mV across it (design runs): pmos_lvt
*           10.3k (tt, 0.5 V), 14.7k (ss, 0.5 V), 7.6k (ff); nmos_slvt 41k (tt), 77k (ss),
*           18k (ff), falling to 9..14k at 0.35 V where the pmos rises to 16..26k, so the pair
*           stays level over the swing.  On-resistance of one side (cal_path: ac at 1 MHz,
*           at the common mode / 0.2 V below / 0.2 V above): 99 / 137 / 74 ohm (tt),
*           149 / 188 / 110 ohm (ss), 69 / 97 / 55 ohm (ff).  The cell loads each side with
*           7.0 (tt), 5.7 (ss), 8.6 fF (ff) at 6.25 GHz, pad and CTLE input together (cal_path),
*           about half on each: 2 % more than the 150 fF pad, and with the CTLE's 2.9..6.3 fF
*           and the wire behind 150 ohm (ss) plus the pads' 25 ohm a pole above 100 GHz.
*           Measured (cal_path, ac of the CTLE as ctle_ac builds it, with the switch and with
*           the pads on the CTLE directly): DC gain unchanged (within 0.0001 dB), gain at
*           6.25 GHz -0.008 / -0.015 / -0.003 dB at b=15, pw=7 (tt / ss / ff), at most
*           0.058 / 0.085 / 0.036 dB from DC to 12.5 GHz over codes (0,0), (8,4), (15,7), and
*           0.49 / 0.71 / 0.35 dB at 40 GHz; ctle_ac at tt: peak of b=15 at 15.79 GHz, 15.27 dB
*           (16.48 GHz, 15.32 dB before the switch), boost rows -0.990 / 18.584 dB (-0.986 /
*           18.592), peak-width shift 4.481 dB (4.450).
*           lvt rather than slvt for the pmos: 18 % more resistance, a tenth of the off
*           leakage; in calibration the pad on the 8 dB channel rises to 0.675 V at ss,
*           10 mV above the off pmos's gate at vdd.
*         shunt NHP pmos_lvt nfin=32 || NHN nmos_slvt nfin=8, three of them (in_p-in_n,
*           in_p-vcm, in_n-vcm): 203 (tt), 306 (ss), 141 ohm (ff) differential across the CTLE's
*           inputs (cal_path).  In calibration what reaches in_p - in_n from the pads is the off
*           series devices' capacitance (the kit's drain-source capacitance is below 1e-20 F
*           per 10 fins, design run; the gate lines are common to both sides, so what the pads
*           couple into them is common mode) and their leakage, across that resistance:
*           feed-through -157 (tt), -111 (ss), -187 dB (ff) at 6.25 GHz, the cell alone; with
*           the pads held at vcm +- 0.2 V (the 8 dB channel's extremes) the leakage is 9.4 nA
*           (tt), 284 nA (ss, 105 C), 1.2 nA (ff, -10 C) and leaves 0.9, 43.6 and 0.07 uV
*           (cal_path).  The hot slow corner is the worst end of the temperature range; the
*           cold end leaks least.  In mission the three off shunts add about 1.2 fF to each CTLE
*           input and no DC path (their ends sit at one common mode).
*         inverters NI1 nfin=2, NI2 nfin=4 (lvt): cal is static while the logic calibrates;
*           they drive the 6..8 fF of gates on cal_b and cal_t in a few tens of ps.
*         Charge injection: a change of cal moves each side's channel charge (about 1.5 fC for
*           the 96-fin pmos, 0.03 fF a fin at 0.5 V of overdrive) symmetrically, a common-mode
*           step on in_p and in_n that the shunt (calibration, 300 ohm x 10 fF, 3 ps) or the
*           pads' 25 ohm (mission) removes within picoseconds; the logic waits its settle cycles
*           (16 core cycles of 1.28 ns at reset) before it counts decisions.  Not simulated.
* figures (benches/cal_path.py, the calibration state with PRBS7 on the 8 dB channel at the pads,
*         638 / 684 / 586 mVppd, against the same front end with the transmitter idle; CTLE at
*         b=15, pw=7; 24 bits, 48 sampling instants of the four slicers after the data arrived):
*         residual at the slicers' inputs (ctle_out_p - ctle_out_n) at their sampling instants,
*         largest / mean: 0.0015 / 0.00005 mV (tt), 0.082 / -0.001 mV (ss), 0.00005 / 0.000002 mV
*         (ff); at the CTLE's inputs 0.0004 (tt), 0.033 (ss), 0.00001 mV (ff): the leakage of
*         the off series devices following the pad voltage, amplified by the CTLE.  Largest over
*         the whole waveform: 0.014 (tt), 1.27 (ss), 0.0007 mV (ff): at ss this is the kickback
*         after decisions that differ between the two front ends (slicers at trim 0 and no
*         mismatch sit at their metastable point); with every slicer at trim 6 (by hand, ss,
*         decisions fixed) the whole-waveform figure is 0.083 mV.  Common mode of the CTLE's
*         inputs in calibration 0.5000 / 0.4750 / 0.5250 V, the mission pads' exactly; CTLE
*         output 0.5246 / 0.4722 / 0.5803 V with the slicers clocked.  Small-signal, pads to
*         CTLE output in calibration at 6.25 GHz: -141 (tt), -98 (ss), -170 dB (ff).
.subckt cal_sw pad_p pad_n in_p in_n vcm cal vdd vss
* control: cal_b = not cal, cal_t = cal, buffered
NI1p cal_b cal vdd vdd pmos_lvt l=20n nfin=2
NI1n cal_b cal vss vss nmos_lvt l=20n nfin=2
NI2p cal_t cal_b vdd vdd pmos_lvt l=20n nfin=4
NI2n cal_t cal_b vss vss nmos_lvt l=20n nfin=4
* series transmission gates, on in mission (cal = 0)
NSP_p pad_p cal_t in_p vdd pmos_lvt l=20n nfin=96
NSN_p pad_p cal_b in_p vss nmos_slvt l=20n nfin=32
NSP_n pad_n cal_t in_n vdd pmos_lvt l=20n nfin=96
NSN_n pad_n cal_b in_n vss nmos_slvt l=20n nfin=32
* shunt transmission gates, on in calibration (cal = 1)
NHP_d in_p cal_b in_n vdd pmos_lvt l=20n nfin=32
NHN_d in_p cal_t in_n vss nmos_slvt l=20n nfin=8
NHP_p in_p cal_b vcm vdd pmos_lvt l=20n nfin=32
NHN_p in_p cal_t vcm vss nmos_slvt l=20n nfin=8
NHP_n in_n cal_b vcm vdd pmos_lvt l=20n nfin=32
NHN_n in_n cal_t vcm vss nmos_slvt l=20n nfin=8
* wire loads of every local net
Cw_cal_b cal_b vss {cwire}
Cw_cal_t cal_t vss {cwire}
.ends cal_sw

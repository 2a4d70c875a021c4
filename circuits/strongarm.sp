* strongarm: StrongARM slicer with threshold pair, offset trim and set-reset latch
*   (specification: each half has one StrongARM data slicer; error slicers with a threshold DAC;
*    all four slicers have offset trim)
* ports : in_p in_n   CTLE output, 0.45..0.60 V common mode, differential up to +-0.4 V;
*                      0.18 / 0.39 fF each (ck low / ck high, tt), 0.19 / 0.33 fF (ss),
*                      0.19 / 0.37 fF (ff) (slicer_char --no-trim by hand on this cell, 0.525 V
*                      common mode; with the decoder in the cell ff read 0.19 / 0.40 fF)
*         ref_p ref_n  thr_dac outputs, whose common mode follows the slicers' input common mode;
*                      trip point of in_p-in_n = G x (ref_p-ref_n) with G = 1.025..1.029 (tt),
*                      1.068..1.074 (ss), 0.974..0.990 (ff) over codes 8..63 of both signs, the
*                      inputs at the CTLE's own output common mode and behind the network that
*                      stands for its output impedance (benches/threshold.py; the thr_dac header).
*                      G depends on what drives in_p/in_n, through the input pair's kickback:
*                      behind 50 ohm the ends +-63 read 2 to 3 % lower; in the slice, with
*                      another slicer evaluating at the same instant (err_a on the data slicer's
*                      clock), 3 to 6 % higher: +63 at tt / ss / ff 113.7 / 113.8 / 115.0 mV
*                      behind 50 ohm, 116.8 / 117.4 / 118.3 mV alone behind the network,
*                      120.8 / 123.2 / 125.1 mV in the slice (benches/slicer_drive.py).
*                      With a reference common mode fixed at 0.50 V, G had moved from 0.85 to 1.73
*                      over 0.45..0.60 V of input common mode (notes: the slicer's threshold gain)
*         ck           6.25 GHz half-rate clock, CMOS levels: evaluate while high (80 ps),
*                      reset while low; 0.90 / 0.98 fF (ck low / high, tt), 0.84 / 0.83 fF (ss),
*                      1.04 / 1.18 fF (ff) (slicer_char on this cell; 1.22 fF at ck high with the
*                      decoder)
*         q_p q_n      full-swing CMOS; q_p = 1 when in_p-in_n is above the trip point; valid a
*                      clock-to-q after the rising ck edge and held until a clock-to-q after the
*                      next one: 29.8 / 36.1 ps rising / falling q_p at +-50 mV, 44.5 ps at +-0.5 mV
*                      (tt); 39.4 / 47.4 ps and 58.9 ps (ss); 24.1 / 29.2 ps and 35.6 ps (ff)
*                      (slicer_char on this cell, within 0.1 ps of the cell with its decoder;
*                      0.525 V common mode, around the code-zero trip point; 2 to 4 %
*                      slower than the figures before the steered trim, whose a halves load both
*                      integrating nodes at code 0, and the thr_dac whose common mode follows)
*         tn0b tp0b tn1 tp1 tn2 tp2 tn3 tp3 tn4 tp4   offset trim lines, CMOS levels, logic
*                      outputs: the logic decodes the sign-and-magnitude code (rtl/trim_lines.sv;
*                      docs/interfaces.md, "Trim lines"), so the cell holds no decoder.  tn0b /
*                      tp0b: bit 0's capacitor on di_n / di_p, on while low; tnK = 1 / tpK = 1
*                      (K = 1..4): bit K set toward side n / p, into the local drivers here that
*                      make the select and its complement for the bit's capacitors.  Side n (a
*                      code >= 0) slows the in_p side: trip point up.  Driver: each line is a
*                      standard cell's output, which the benches stand for by 2 kohm from its
*                      rail (scripts/unmurk/trimlines.py, R_LINE: about an ASAP7 BUFx2's pull-up
*                      at ss, 2.09 kohm; 0.75 to 1.38 kohm pulling down).  Every code -31..+31
*                      measured, no step back at any corner:
*                      step 4.68 mV average, 3.00..6.00 mV, range +-145.1 mV (tt); 3.88 mV,
*                      2.83..4.83 mV, +-120.3 mV (ss); 6.12 mV, 4.67..7.90 mV, +-189.6 mV (ff);
*                      hysteresis (rising less falling staircase) at codes 0 / +31: 0.00 / 0.00
*                      mV at tt and ff, 0.00 / -0.53 mV at ss, at 0.53 mV resolution
*                      (slicer_char --trim-only by hand at each corner on this cell: the inputs
*                      at the CTLE's own output common mode, 0.5272 / 0.4742 / 0.5831 V, behind
*                      the network that stands for its output impedance; threshold code 0 from
*                      the thr_dac whose common mode follows the input's; trip points at 0.5 mV
*                      resolution; see the trim note).  With the decoder in the cell the same
*                      runs read 4.68 / 3.88 / 6.12 mV average, 3.50..5.50 / 2.83..4.83 /
*                      4.67..7.90 mV, +-145.1 / +-120.3 / +-189.6 mV and 0.00 mV of hysteresis
*         di_n di_p    the integrating nodes (the input pair's drains: in_p discharges di_n), brought
*                      out for a decision-feedback tap (circuits/dfe_tap.sp) to sum its current into
*                      the integration; where no tap hangs, a local net that goes nowhere, so that
*                      the cell's circuit is the one without the ports
*         dvt_in_p dvt_in_n dvt_ref_p dvt_ref_n   (parameters, default 0) each input device's
*                      threshold offset (BSIM-CMG delvtrand, V): the mismatch bench's seeded draws
*         vdd vss      0.665..0.735 V; 33.0 (tt), 29.5 (ss), 38.4 (ff) uA at 6.25 GHz
*                      (slicer_char on this cell, as with the decoder; alternating +-50 mV, 0.525 V common mode; 3.7 / 3.1 / 4.5 fJ
*                      a decision at tt / ss / ff; 7 to 10 % above the figures before the steered
*                      trim, whose on capacitors at code 0 swing with the integrating nodes)
* topology: clocked NMOS tail -> input pair (in_p on di_n) || threshold pair (ref_n on di_n,
*         ref_p on di_p), sharing the tail -> cross-coupled inverters (o_n/o_p) with PMOS reset of
*         o_n, o_p, di_n, di_p while ck is low -> isolation inverters (both low in reset, so the
*         StrongARM load does not depend on the held decision) -> NOR set-reset latch -> output
*         inverters. Trim: NMOS capacitors (gate on the integrating node, source and drain on a
*         line, on while the line is low) of one unit, steered between the
*         sides: bit 0 turns on 1 fin on the selected side; bits 1-4 have halves a and b of
*         1, 2, 4, 8 fins on each side, a on unless the bit is set toward the other side, b on
*         while it is set toward this side, so a set bit moves its a half across and turns its
*         b half on (an imbalance of 2, 4, 8, 16 fins) and the two sides' sum stays the same.
*         Bits 1 to 4 keep the output stages of the decoder that this cell held before (a
*         NAND of the bit and the side, then two inverters: 82 devices): from the logic's select
*         of a side, two inverters give the select and its complement, side n's half b on the
*         complement of tnK and its half a on tpK, side p's half b on the complement of tpK and
*         its half a on tnK; bit 0's two capacitors hang on the logic's lines.  32 devices of
*         drivers, the cell 79 in all against 129.
*         The reference is subtracted at the input pairs, (in_p - in_n) - (ref_p - ref_n), as the
*         difference amplifier of "Eye opening monitor for optimized self-adaptation of low-power
*         equalizers in multi-gigabit serial links" (section 4.2.1) does; the trim unbalances
*         the two sides of the latch as its current calibration does (section 4.2.3.2), here
*         with capacitance instead of current, so that no bias is needed.
* sizes : Nin/Nref slvt nfin=6: equal pairs give G near 1 when the common modes match; slvt
*           rather than lvt for more overdrive, which narrows G from 1.51..0.83 to 1.35..0.87
*           over 0.45..0.60 V input common mode (tt, ideal references at 0.54 V);
*           input-referred offset from 10 mV per device is about 20 mV sigma with G = 1;
*           trip point at code zero without mismatch 0.0 mV at 0.68 mV resolution (0.45 and 0.60 V,
*           tt/ss/ff, slicer_char)
*         Ntail lvt nfin=12: drains both pairs (24 fins) at 0.665 V; smallest input resolved
*           at ss (0.525 V common mode) within the high phase is 0.5 mV or less (the smallest tried;
*           q_p valid 58.8 ps after the edge, slicer_char)
*         Nxn/Nxp, Npn/Npp lvt nfin=4: regeneration well inside 80 ps at ss (39.4 / 47.4 ps rising /
*           falling to q_p at 50 mV, slicer_char); reset PMOS nfin=2: no dependence of the
*           decision on the previous one at 5 mV resolution (alternating test at tt, ss, ff on
*           the cell before the trim was added, with the same reset; see the hysteresis note);
*           with the steered trim, rising and falling staircases agree within their 0.4 mV
*           resolution at codes 0 and +31 (tt, ss, ff; slicer_char --trim-only)
*         trim capacitors: NMOS rvt (bit 0: one slvt fin, see below), on lines
*           driven low when on: a sum that does not change with the code keeps the step the
*           same at every code (with the 1..16 fins on the selected side alone the sum grew
*           with the code and the step fell from 6.1 to 3.7 mV, tt); the halves of bits 1-4 at
*           code 0 add 15 fins of on-capacitance to each integrating node.  A capacitor on a
*           line too weak for it is less effective (the line follows the integrating node):
*           with the decoder's 1-fin inverters bit 4 had given 3.6 mV a code against 4.3 for
*           bit 0 (tt), and with every capacitor line on the logic's 2 kohm, bits 3 and 4 fell
*           short (the steps 7 to 8 and 15 to 16: 2.50 and -3.17 mV at tt, 2.33 and -10.83 mV
*           at ff, slicer_char --trim-only by hand): so bits 1 to 4 keep local drivers of 1, 2,
*           4 and 8 fins, the decoder's output stages (a cell with bits 1 and 2 on the logic's
*           lines too gave a monotonic trim but a slice of 107 ports, past what ngspice's
*           subcircuit parameters handle: notes, the slice's ports), and bit 0 hangs on the
*           logic's lines, whose RC (2 kohm into one fin's gate charge and 0.15 fF of wire, a
*           few ps) is short against the 80 ps evaluation.  Tried as well at tt / ff on codes 0,
*           7, 8, 15, 16, 31 (notes: the strongarm's trim lines): a 500 ohm driver, and a
*           capacitor on every line to vss of 1.25 to 5 fF a fin of its trim capacitor, which
*           stiffen the lines as much but slow a code change to about 20 ps of RC.  Bit 0 is
*           added, not steered (half a fin a side would be needed), so it weakens as the
*           imbalance grows; its slvt fin (1.17..1.19 times an rvt one at ss and ff) sets it
*           near the others' weight at mid codes.  Step and range per corner above
*           (slicer_char): the 5 mV largest step aimed at is not met at every corner (see the
*           trim note), up to about half a step left after the calibration's bisection.  The
*           NMOS capacitors keep their bulk at vss.
*         bits 1-4 local drivers lvt nfin=1, 2, 4, 8 (bits 1, 2, 3, 4), both inverters of a
*           side: the old decoder's output stage sizes, the fins of the capacitors they drive
*         NOR latch PMOS nfin=4 stacked, NMOS nfin=2/1, output inverters nfin=3: q_p/q_n drive a
*           flip-flop input (1 fF and a 1-fin inverter in slicer_char)
.subckt strongarm in_p in_n ref_p ref_n ck q_p q_n tn0b tp0b
+ tn1 tp1 tn2 tp2 tn3 tp3 tn4 tp4 di_n di_p vdd vss
+ dvt_in_p=0 dvt_in_n=0 dvt_ref_p=0 dvt_ref_n=0
* clocked tail
Ntail tail ck vss vss nmos_lvt l=20n nfin=12
* input pair (in_p discharges di_n) and threshold pair (ref_n on di_n, ref_p on di_p)
Nin_p di_n in_p tail vss nmos_slvt l=20n nfin=6 delvtrand={dvt_in_p}
Nin_n di_p in_n tail vss nmos_slvt l=20n nfin=6 delvtrand={dvt_in_n}
Nref_n di_n ref_n tail vss nmos_slvt l=20n nfin=6 delvtrand={dvt_ref_n}
Nref_p di_p ref_p tail vss nmos_slvt l=20n nfin=6 delvtrand={dvt_ref_p}
* cross-coupled inverters
Nxn o_n o_p di_n vss nmos_lvt l=20n nfin=4
Nxp o_p o_n di_p vss nmos_lvt l=20n nfin=4
Npn o_n o_p vdd vdd pmos_lvt l=20n nfin=4
Npp o_p o_n vdd vdd pmos_lvt l=20n nfin=4
* reset (ck low) of the outputs and the integrating nodes
Nrs1 o_n ck vdd vdd pmos_lvt l=20n nfin=2
Nrs2 o_p ck vdd vdd pmos_lvt l=20n nfin=2
Nrs3 di_n ck vdd vdd pmos_lvt l=20n nfin=2
Nrs4 di_p ck vdd vdd pmos_lvt l=20n nfin=2
* offset trim: MOS capacitors (gate on the integrating node, source and drain on a line, on
* while the line is low: bit 0's the logic's, bits 1 to 4's the local drivers'); the logic's
* lines' truth table is rtl/trim_lines.sv's
* bit 0: one slvt fin on the selected side
Nmn0b tn0b di_n tn0b vss nmos_slvt l=20n nfin=1
Nmp0b tp0b di_p tp0b vss nmos_slvt l=20n nfin=1
* bit 1: its capacitors' lines from local drivers (two inverters a side, sized with the
* capacitors), from the logic's select tn1 (tp1): di_tn1b = not tn1, di_tn1 = tn1 (likewise p)
Nd1na di_tn1b tn1 vdd vdd pmos_lvt l=20n nfin=1
Nd1nb di_tn1b tn1 vss vss nmos_lvt l=20n nfin=1
Nd1nc di_tn1 di_tn1b vdd vdd pmos_lvt l=20n nfin=1
Nd1nd di_tn1 di_tn1b vss vss nmos_lvt l=20n nfin=1
Nd1pa di_tp1b tp1 vdd vdd pmos_lvt l=20n nfin=1
Nd1pb di_tp1b tp1 vss vss nmos_lvt l=20n nfin=1
Nd1pc di_tp1 di_tp1b vdd vdd pmos_lvt l=20n nfin=1
Nd1pd di_tp1 di_tp1b vss vss nmos_lvt l=20n nfin=1
* bit 1's capacitors: half b on while the bit is set toward its side, half a on unless set toward the other
Nmn1b di_tn1b di_n di_tn1b vss nmos_rvt l=20n nfin=1
Nmn1a di_tp1 di_n di_tp1 vss nmos_rvt l=20n nfin=1
Nmp1b di_tp1b di_p di_tp1b vss nmos_rvt l=20n nfin=1
Nmp1a di_tn1 di_p di_tn1 vss nmos_rvt l=20n nfin=1
* bit 2: its capacitors' lines from local drivers (two inverters a side, sized with the
* capacitors), from the logic's select tn2 (tp2): di_tn2b = not tn2, di_tn2 = tn2 (likewise p)
Nd2na di_tn2b tn2 vdd vdd pmos_lvt l=20n nfin=2
Nd2nb di_tn2b tn2 vss vss nmos_lvt l=20n nfin=2
Nd2nc di_tn2 di_tn2b vdd vdd pmos_lvt l=20n nfin=2
Nd2nd di_tn2 di_tn2b vss vss nmos_lvt l=20n nfin=2
Nd2pa di_tp2b tp2 vdd vdd pmos_lvt l=20n nfin=2
Nd2pb di_tp2b tp2 vss vss nmos_lvt l=20n nfin=2
Nd2pc di_tp2 di_tp2b vdd vdd pmos_lvt l=20n nfin=2
Nd2pd di_tp2 di_tp2b vss vss nmos_lvt l=20n nfin=2
* bit 2's capacitors: half b on while the bit is set toward its side, half a on unless set toward the other
Nmn2b di_tn2b di_n di_tn2b vss nmos_rvt l=20n nfin=2
Nmn2a di_tp2 di_n di_tp2 vss nmos_rvt l=20n nfin=2
Nmp2b di_tp2b di_p di_tp2b vss nmos_rvt l=20n nfin=2
Nmp2a di_tn2 di_p di_tn2 vss nmos_rvt l=20n nfin=2
* bit 3: its capacitors' lines from local drivers (two inverters a side, sized with the
* capacitors: a line this heavy on the logic's output alone is not stiff enough), from the
* logic's select tn3 (tp3): di_tn3b = not tn3, di_tn3 = tn3 (likewise p)
Nd3na di_tn3b tn3 vdd vdd pmos_lvt l=20n nfin=4
Nd3nb di_tn3b tn3 vss vss nmos_lvt l=20n nfin=4
Nd3nc di_tn3 di_tn3b vdd vdd pmos_lvt l=20n nfin=4
Nd3nd di_tn3 di_tn3b vss vss nmos_lvt l=20n nfin=4
Nd3pa di_tp3b tp3 vdd vdd pmos_lvt l=20n nfin=4
Nd3pb di_tp3b tp3 vss vss nmos_lvt l=20n nfin=4
Nd3pc di_tp3 di_tp3b vdd vdd pmos_lvt l=20n nfin=4
Nd3pd di_tp3 di_tp3b vss vss nmos_lvt l=20n nfin=4
* bit 3's capacitors: half b on while the bit is set toward its side, half a on unless set toward the other
Nmn3b di_tn3b di_n di_tn3b vss nmos_rvt l=20n nfin=4
Nmn3a di_tp3 di_n di_tp3 vss nmos_rvt l=20n nfin=4
Nmp3b di_tp3b di_p di_tp3b vss nmos_rvt l=20n nfin=4
Nmp3a di_tn3 di_p di_tn3 vss nmos_rvt l=20n nfin=4
* bit 4: its capacitors' lines from local drivers (two inverters a side, sized with the
* capacitors: a line this heavy on the logic's output alone is not stiff enough), from the
* logic's select tn4 (tp4): di_tn4b = not tn4, di_tn4 = tn4 (likewise p)
Nd4na di_tn4b tn4 vdd vdd pmos_lvt l=20n nfin=8
Nd4nb di_tn4b tn4 vss vss nmos_lvt l=20n nfin=8
Nd4nc di_tn4 di_tn4b vdd vdd pmos_lvt l=20n nfin=8
Nd4nd di_tn4 di_tn4b vss vss nmos_lvt l=20n nfin=8
Nd4pa di_tp4b tp4 vdd vdd pmos_lvt l=20n nfin=8
Nd4pb di_tp4b tp4 vss vss nmos_lvt l=20n nfin=8
Nd4pc di_tp4 di_tp4b vdd vdd pmos_lvt l=20n nfin=8
Nd4pd di_tp4 di_tp4b vss vss nmos_lvt l=20n nfin=8
* bit 4's capacitors: half b on while the bit is set toward its side, half a on unless set toward the other
Nmn4b di_tn4b di_n di_tn4b vss nmos_rvt l=20n nfin=8
Nmn4a di_tp4 di_n di_tp4 vss nmos_rvt l=20n nfin=8
Nmp4b di_tp4b di_p di_tp4b vss nmos_rvt l=20n nfin=8
Nmp4a di_tn4 di_p di_tn4 vss nmos_rvt l=20n nfin=8
* isolation inverters: both low in reset whatever the held decision
Nis1 s_set o_n vdd vdd pmos_lvt l=20n nfin=2
Nis2 s_set o_n vss vss nmos_lvt l=20n nfin=1
Nis3 s_rst o_p vdd vdd pmos_lvt l=20n nfin=2
Nis4 s_rst o_p vss vss nmos_lvt l=20n nfin=1
* set-reset latch: lat_n = NOR(s_set, lat_p), lat_p = NOR(s_rst, lat_n)
Nna1 na_x s_set vdd vdd pmos_lvt l=20n nfin=4
Nna2 lat_n lat_p na_x vdd pmos_lvt l=20n nfin=4
Nna3 lat_n s_set vss vss nmos_lvt l=20n nfin=2
Nna4 lat_n lat_p vss vss nmos_lvt l=20n nfin=1
Nnb1 nb_x s_rst vdd vdd pmos_lvt l=20n nfin=4
Nnb2 lat_p lat_n nb_x vdd pmos_lvt l=20n nfin=4
Nnb3 lat_p s_rst vss vss nmos_lvt l=20n nfin=2
Nnb4 lat_p lat_n vss vss nmos_lvt l=20n nfin=1
* output buffers: q_p = not lat_n, q_n = not lat_p
Nbq1 q_p lat_n vdd vdd pmos_lvt l=20n nfin=3
Nbq2 q_p lat_n vss vss nmos_lvt l=20n nfin=3
Nbq3 q_n lat_p vdd vdd pmos_lvt l=20n nfin=3
Nbq4 q_n lat_p vss vss nmos_lvt l=20n nfin=3
* wire loads
Cw_tail tail vss {cwire}
Cw_di_n di_n vss {cwire}
Cw_di_p di_p vss {cwire}
Cw_o_n o_n vss {cwire}
Cw_o_p o_p vss {cwire}
Cw_s_set s_set vss {cwire}
Cw_s_rst s_rst vss {cwire}
Cw_na_x na_x vss {cwire}
Cw_nb_x nb_x vss {cwire}
Cw_lat_n lat_n vss {cwire}
Cw_lat_p lat_p vss {cwire}
Cw_tn0b tn0b vss {cwire}
Cw_tp0b tp0b vss {cwire}
Cw_tn1 tn1 vss {cwire}
Cw_tp1 tp1 vss {cwire}
Cw_tn2 tn2 vss {cwire}
Cw_tp2 tp2 vss {cwire}
Cw_di_tn1b di_tn1b vss {cwire}
Cw_di_tn1 di_tn1 vss {cwire}
Cw_di_tp1b di_tp1b vss {cwire}
Cw_di_tp1 di_tp1 vss {cwire}
Cw_di_tn2b di_tn2b vss {cwire}
Cw_di_tn2 di_tn2 vss {cwire}
Cw_di_tp2b di_tp2b vss {cwire}
Cw_di_tp2 di_tp2 vss {cwire}
Cw_di_tn3b di_tn3b vss {cwire}
Cw_di_tn3 di_tn3 vss {cwire}
Cw_di_tp3b di_tp3b vss {cwire}
Cw_di_tp3 di_tp3 vss {cwire}
Cw_di_tn4b di_tn4b vss {cwire}
Cw_di_tn4 di_tn4 vss {cwire}
Cw_di_tp4b di_tp4b vss {cwire}
Cw_di_tp4 di_tp4 vss {cwire}
Cw_tn3 tn3 vss {cwire}
Cw_tp3 tp3 vss {cwire}
Cw_tn4 tn4 vss {cwire}
Cw_tp4 tp4 vss {cwire}
.ends strongarm

* strongarm: StrongARM slicer with threshold pair, offset trim and set-reset latch
*   (specification: each half has one StrongARM data slicer; error slicers with a threshold DAC;
*    all four slicers have offset trim)
* ports : in_p in_n   CTLE output, 0.45..0.60 V common mode, differential up to +-0.4 V;
*                      0.18 / 0.39 fF each (ck low / ck high, tt), 0.19 / 0.33 fF (ss),
*                      0.19 / 0.40 fF (ff) (slicer_char, 0.525 V common mode)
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
*                      1.04 / 1.22 fF (ff) (slicer_char)
*         q_p q_n      full-swing CMOS; q_p = 1 when in_p-in_n is above the trip point; valid a
*                      clock-to-q after the rising ck edge and held until a clock-to-q after the
*                      next one: 29.8 / 36.0 ps rising / falling q_p at +-50 mV, 44.5 ps at +-0.5 mV
*                      (tt); 39.4 / 47.4 ps and 58.8 ps (ss); 24.1 / 29.2 ps and 35.6 ps (ff)
*                      (slicer_char, 0.525 V common mode, around the code-zero trip point; 2 to 4 %
*                      slower than the figures before the steered trim, whose a halves load both
*                      integrating nodes at code 0, and the thr_dac whose common mode follows)
*         t0..t5       offset trim, CMOS levels: t0..t4 magnitude, t5 sign (0 = trip point up);
*                      every code -31..+31 measured, no step back at any corner: step 4.68 mV
*                      average, 3.50..5.50 mV, range +-145.1 mV (tt); 3.88 mV, 2.83..4.83 mV,
*                      +-120.3 mV (ss); 6.12 mV, 4.67..7.90 mV, +-189.6 mV (ff); the largest steps
*                      at -1/0 (tt, ss) and -30/-29 (ff); hysteresis (rising less falling
*                      staircase) at codes 0 / +31: 0.00 / 0.00 mV at every corner, at 0.53 mV
*                      resolution (slicer_char --trim-only by hand on fe46110's tree: the inputs
*                      at the CTLE's own output common mode, 0.5272 / 0.4742 / 0.5831 V, behind
*                      the network that stands for its output impedance; threshold code 0 from
*                      the thr_dac whose common mode follows the input's; trip points at 0.5 mV
*                      resolution; see the trim note)
*         dvt_in_p dvt_in_n dvt_ref_p dvt_ref_n   (parameters, default 0) each input device's
*                      threshold offset (BSIM-CMG delvtrand, V): the mismatch bench's seeded draws
*         vdd vss      0.665..0.735 V; 33.0 (tt), 29.5 (ss), 38.4 (ff) uA at 6.25 GHz
*                      (slicer_char, alternating +-50 mV, 0.525 V common mode; 3.7 / 3.1 / 4.5 fJ
*                      a decision at tt / ss / ff; 7 to 10 % above the figures before the steered
*                      trim, whose on capacitors at code 0 swing with the integrating nodes)
* topology: clocked NMOS tail -> input pair (in_p on di_n) || threshold pair (ref_n on di_n,
*         ref_p on di_p), sharing the tail -> cross-coupled inverters (o_n/o_p) with PMOS reset of
*         o_n, o_p, di_n, di_p while ck is low -> isolation inverters (both low in reset, so the
*         StrongARM load does not depend on the held decision) -> NOR set-reset latch -> output
*         inverters. Trim: NMOS capacitors (gate on the integrating node, source and drain on a
*         line driven low to turn one on) of one unit, steered between the sides: bit 0 turns on
*         1 fin on the selected side; bits 1-4 have halves a and b of 1, 2, 4, 8 fins on each
*         side, a on unless the bit is set for the other side, b on while it is set for this
*         side, so a set bit moves its a half across and turns its b half on (an imbalance of
*         2, 4, 8, 16 fins) and the two sides' sum stays the same; t5 picks the side (t5 = 0:
*         di_n, which slows the in_p side and moves the trip point up). Each select is
*         NAND(t_k, side), then two inverters of the same size at both sides (the first
*         output is the select, the second its complement).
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
*           code 0 add 15 fins of on-capacitance to each integrating node. The inverters of
*           bit k are sized with its capacitors (1, 1, 2, 4, 8 fins): a capacitor on a line
*           too weak for it is less effective (the line follows the integrating node), which
*           with 1-fin drivers left bit 4 at 3.6 mV a code against 4.3 for bit 0 (tt). Bit 0 is
*           added, not steered (half a fin a side would be needed), so it weakens as the
*           imbalance grows; its slvt fin (1.17..1.19 times an rvt one at ss and ff) sets it
*           near the others' weight at mid codes. Step and range per corner above (slicer_char);
*           at ss and ff they differ by 1.5 times at 0.525 V (the input pair's I/gm), so the
*           5 mV largest step aimed at is not met at ff (7.62 mV) nor at tt (5.76 mV, bit 0's
*           weight falling toward the ends): up to about 3.8 mV left after a bisection (see
*           the trim note). The NMOS capacitors keep their bulk at vss.
*         NOR latch PMOS nfin=4 stacked, NMOS nfin=2/1, output inverters nfin=3: q_p/q_n drive a
*           flip-flop input (1 fF and a 1-fin inverter in slicer_char)
.subckt strongarm in_p in_n ref_p ref_n ck q_p q_n t0 t1 t2 t3 t4 t5 vdd vss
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
* offset trim: sign t5 (0: the imbalance on di_n, trip point up; 1: on di_p, down)
Ninv5n di_t5b t5 vss vss nmos_lvt l=20n nfin=1
Ninv5p di_t5b t5 vdd vdd pmos_lvt l=20n nfin=1
* bit 0, side n: select = t0 and not t5; di_en0 = select, di_gn0 = not select
Ndn0a di_hn0 t0 vdd vdd pmos_lvt l=20n nfin=1
Ndn0b di_hn0 di_t5b vdd vdd pmos_lvt l=20n nfin=1
Ndn0c di_hn0 t0 di_xn0 vss nmos_lvt l=20n nfin=1
Ndn0d di_xn0 di_t5b vss vss nmos_lvt l=20n nfin=1
Nen0a di_en0 di_hn0 vdd vdd pmos_lvt l=20n nfin=1
Nen0b di_en0 di_hn0 vss vss nmos_lvt l=20n nfin=1
Nfn0a di_gn0 di_en0 vdd vdd pmos_lvt l=20n nfin=1
Nfn0b di_gn0 di_en0 vss vss nmos_lvt l=20n nfin=1
* bit 0, side p: select = t0 and t5; di_ep0 = select, di_gp0 = not select
Ndp0a di_hp0 t0 vdd vdd pmos_lvt l=20n nfin=1
Ndp0b di_hp0 t5 vdd vdd pmos_lvt l=20n nfin=1
Ndp0c di_hp0 t0 di_xp0 vss nmos_lvt l=20n nfin=1
Ndp0d di_xp0 t5 vss vss nmos_lvt l=20n nfin=1
Nep0a di_ep0 di_hp0 vdd vdd pmos_lvt l=20n nfin=1
Nep0b di_ep0 di_hp0 vss vss nmos_lvt l=20n nfin=1
Nfp0a di_gp0 di_ep0 vdd vdd pmos_lvt l=20n nfin=1
Nfp0b di_gp0 di_ep0 vss vss nmos_lvt l=20n nfin=1
* bit 0 capacitors: on while their side is selected
Nmn0b di_gn0 di_n di_gn0 vss nmos_slvt l=20n nfin=1
Nmp0b di_gp0 di_p di_gp0 vss nmos_slvt l=20n nfin=1
* bit 1, side n: select = t1 and not t5; di_en1 = select, di_gn1 = not select
Ndn1a di_hn1 t1 vdd vdd pmos_lvt l=20n nfin=1
Ndn1b di_hn1 di_t5b vdd vdd pmos_lvt l=20n nfin=1
Ndn1c di_hn1 t1 di_xn1 vss nmos_lvt l=20n nfin=1
Ndn1d di_xn1 di_t5b vss vss nmos_lvt l=20n nfin=1
Nen1a di_en1 di_hn1 vdd vdd pmos_lvt l=20n nfin=1
Nen1b di_en1 di_hn1 vss vss nmos_lvt l=20n nfin=1
Nfn1a di_gn1 di_en1 vdd vdd pmos_lvt l=20n nfin=1
Nfn1b di_gn1 di_en1 vss vss nmos_lvt l=20n nfin=1
* bit 1, side p: select = t1 and t5; di_ep1 = select, di_gp1 = not select
Ndp1a di_hp1 t1 vdd vdd pmos_lvt l=20n nfin=1
Ndp1b di_hp1 t5 vdd vdd pmos_lvt l=20n nfin=1
Ndp1c di_hp1 t1 di_xp1 vss nmos_lvt l=20n nfin=1
Ndp1d di_xp1 t5 vss vss nmos_lvt l=20n nfin=1
Nep1a di_ep1 di_hp1 vdd vdd pmos_lvt l=20n nfin=1
Nep1b di_ep1 di_hp1 vss vss nmos_lvt l=20n nfin=1
Nfp1a di_gp1 di_ep1 vdd vdd pmos_lvt l=20n nfin=1
Nfp1b di_gp1 di_ep1 vss vss nmos_lvt l=20n nfin=1
* bit 1 capacitors: half b on while its side is selected, half a on unless the other side is
Nmn1b di_gn1 di_n di_gn1 vss nmos_rvt l=20n nfin=1
Nmn1a di_ep1 di_n di_ep1 vss nmos_rvt l=20n nfin=1
Nmp1b di_gp1 di_p di_gp1 vss nmos_rvt l=20n nfin=1
Nmp1a di_en1 di_p di_en1 vss nmos_rvt l=20n nfin=1
* bit 2, side n: select = t2 and not t5; di_en2 = select, di_gn2 = not select
Ndn2a di_hn2 t2 vdd vdd pmos_lvt l=20n nfin=1
Ndn2b di_hn2 di_t5b vdd vdd pmos_lvt l=20n nfin=1
Ndn2c di_hn2 t2 di_xn2 vss nmos_lvt l=20n nfin=1
Ndn2d di_xn2 di_t5b vss vss nmos_lvt l=20n nfin=1
Nen2a di_en2 di_hn2 vdd vdd pmos_lvt l=20n nfin=2
Nen2b di_en2 di_hn2 vss vss nmos_lvt l=20n nfin=2
Nfn2a di_gn2 di_en2 vdd vdd pmos_lvt l=20n nfin=2
Nfn2b di_gn2 di_en2 vss vss nmos_lvt l=20n nfin=2
* bit 2, side p: select = t2 and t5; di_ep2 = select, di_gp2 = not select
Ndp2a di_hp2 t2 vdd vdd pmos_lvt l=20n nfin=1
Ndp2b di_hp2 t5 vdd vdd pmos_lvt l=20n nfin=1
Ndp2c di_hp2 t2 di_xp2 vss nmos_lvt l=20n nfin=1
Ndp2d di_xp2 t5 vss vss nmos_lvt l=20n nfin=1
Nep2a di_ep2 di_hp2 vdd vdd pmos_lvt l=20n nfin=2
Nep2b di_ep2 di_hp2 vss vss nmos_lvt l=20n nfin=2
Nfp2a di_gp2 di_ep2 vdd vdd pmos_lvt l=20n nfin=2
Nfp2b di_gp2 di_ep2 vss vss nmos_lvt l=20n nfin=2
* bit 2 capacitors: half b on while its side is selected, half a on unless the other side is
Nmn2b di_gn2 di_n di_gn2 vss nmos_rvt l=20n nfin=2
Nmn2a di_ep2 di_n di_ep2 vss nmos_rvt l=20n nfin=2
Nmp2b di_gp2 di_p di_gp2 vss nmos_rvt l=20n nfin=2
Nmp2a di_en2 di_p di_en2 vss nmos_rvt l=20n nfin=2
* bit 3, side n: select = t3 and not t5; di_en3 = select, di_gn3 = not select
Ndn3a di_hn3 t3 vdd vdd pmos_lvt l=20n nfin=1
Ndn3b di_hn3 di_t5b vdd vdd pmos_lvt l=20n nfin=1
Ndn3c di_hn3 t3 di_xn3 vss nmos_lvt l=20n nfin=1
Ndn3d di_xn3 di_t5b vss vss nmos_lvt l=20n nfin=1
Nen3a di_en3 di_hn3 vdd vdd pmos_lvt l=20n nfin=4
Nen3b di_en3 di_hn3 vss vss nmos_lvt l=20n nfin=4
Nfn3a di_gn3 di_en3 vdd vdd pmos_lvt l=20n nfin=4
Nfn3b di_gn3 di_en3 vss vss nmos_lvt l=20n nfin=4
* bit 3, side p: select = t3 and t5; di_ep3 = select, di_gp3 = not select
Ndp3a di_hp3 t3 vdd vdd pmos_lvt l=20n nfin=1
Ndp3b di_hp3 t5 vdd vdd pmos_lvt l=20n nfin=1
Ndp3c di_hp3 t3 di_xp3 vss nmos_lvt l=20n nfin=1
Ndp3d di_xp3 t5 vss vss nmos_lvt l=20n nfin=1
Nep3a di_ep3 di_hp3 vdd vdd pmos_lvt l=20n nfin=4
Nep3b di_ep3 di_hp3 vss vss nmos_lvt l=20n nfin=4
Nfp3a di_gp3 di_ep3 vdd vdd pmos_lvt l=20n nfin=4
Nfp3b di_gp3 di_ep3 vss vss nmos_lvt l=20n nfin=4
* bit 3 capacitors: half b on while its side is selected, half a on unless the other side is
Nmn3b di_gn3 di_n di_gn3 vss nmos_rvt l=20n nfin=4
Nmn3a di_ep3 di_n di_ep3 vss nmos_rvt l=20n nfin=4
Nmp3b di_gp3 di_p di_gp3 vss nmos_rvt l=20n nfin=4
Nmp3a di_en3 di_p di_en3 vss nmos_rvt l=20n nfin=4
* bit 4, side n: select = t4 and not t5; di_en4 = select, di_gn4 = not select
Ndn4a di_hn4 t4 vdd vdd pmos_lvt l=20n nfin=1
Ndn4b di_hn4 di_t5b vdd vdd pmos_lvt l=20n nfin=1
Ndn4c di_hn4 t4 di_xn4 vss nmos_lvt l=20n nfin=1
Ndn4d di_xn4 di_t5b vss vss nmos_lvt l=20n nfin=1
Nen4a di_en4 di_hn4 vdd vdd pmos_lvt l=20n nfin=8
Nen4b di_en4 di_hn4 vss vss nmos_lvt l=20n nfin=8
Nfn4a di_gn4 di_en4 vdd vdd pmos_lvt l=20n nfin=8
Nfn4b di_gn4 di_en4 vss vss nmos_lvt l=20n nfin=8
* bit 4, side p: select = t4 and t5; di_ep4 = select, di_gp4 = not select
Ndp4a di_hp4 t4 vdd vdd pmos_lvt l=20n nfin=1
Ndp4b di_hp4 t5 vdd vdd pmos_lvt l=20n nfin=1
Ndp4c di_hp4 t4 di_xp4 vss nmos_lvt l=20n nfin=1
Ndp4d di_xp4 t5 vss vss nmos_lvt l=20n nfin=1
Nep4a di_ep4 di_hp4 vdd vdd pmos_lvt l=20n nfin=8
Nep4b di_ep4 di_hp4 vss vss nmos_lvt l=20n nfin=8
Nfp4a di_gp4 di_ep4 vdd vdd pmos_lvt l=20n nfin=8
Nfp4b di_gp4 di_ep4 vss vss nmos_lvt l=20n nfin=8
* bit 4 capacitors: half b on while its side is selected, half a on unless the other side is
Nmn4b di_gn4 di_n di_gn4 vss nmos_rvt l=20n nfin=8
Nmn4a di_ep4 di_n di_ep4 vss nmos_rvt l=20n nfin=8
Nmp4b di_gp4 di_p di_gp4 vss nmos_rvt l=20n nfin=8
Nmp4a di_en4 di_p di_en4 vss nmos_rvt l=20n nfin=8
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
Cw_di_t5b di_t5b vss {cwire}
Cw_di_hn0 di_hn0 vss {cwire}
Cw_di_xn0 di_xn0 vss {cwire}
Cw_di_en0 di_en0 vss {cwire}
Cw_di_gn0 di_gn0 vss {cwire}
Cw_di_hp0 di_hp0 vss {cwire}
Cw_di_xp0 di_xp0 vss {cwire}
Cw_di_ep0 di_ep0 vss {cwire}
Cw_di_gp0 di_gp0 vss {cwire}
Cw_di_hn1 di_hn1 vss {cwire}
Cw_di_xn1 di_xn1 vss {cwire}
Cw_di_en1 di_en1 vss {cwire}
Cw_di_gn1 di_gn1 vss {cwire}
Cw_di_hp1 di_hp1 vss {cwire}
Cw_di_xp1 di_xp1 vss {cwire}
Cw_di_ep1 di_ep1 vss {cwire}
Cw_di_gp1 di_gp1 vss {cwire}
Cw_di_hn2 di_hn2 vss {cwire}
Cw_di_xn2 di_xn2 vss {cwire}
Cw_di_en2 di_en2 vss {cwire}
Cw_di_gn2 di_gn2 vss {cwire}
Cw_di_hp2 di_hp2 vss {cwire}
Cw_di_xp2 di_xp2 vss {cwire}
Cw_di_ep2 di_ep2 vss {cwire}
Cw_di_gp2 di_gp2 vss {cwire}
Cw_di_hn3 di_hn3 vss {cwire}
Cw_di_xn3 di_xn3 vss {cwire}
Cw_di_en3 di_en3 vss {cwire}
Cw_di_gn3 di_gn3 vss {cwire}
Cw_di_hp3 di_hp3 vss {cwire}
Cw_di_xp3 di_xp3 vss {cwire}
Cw_di_ep3 di_ep3 vss {cwire}
Cw_di_gp3 di_gp3 vss {cwire}
Cw_di_hn4 di_hn4 vss {cwire}
Cw_di_xn4 di_xn4 vss {cwire}
Cw_di_en4 di_en4 vss {cwire}
Cw_di_gn4 di_gn4 vss {cwire}
Cw_di_hp4 di_hp4 vss {cwire}
Cw_di_xp4 di_xp4 vss {cwire}
Cw_di_ep4 di_ep4 vss {cwire}
Cw_di_gp4 di_gp4 vss {cwire}
Cw_s_set s_set vss {cwire}
Cw_s_rst s_rst vss {cwire}
Cw_na_x na_x vss {cwire}
Cw_nb_x nb_x vss {cwire}
Cw_lat_n lat_n vss {cwire}
Cw_lat_p lat_p vss {cwire}
.ends strongarm

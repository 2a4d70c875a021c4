* thr_dac: threshold DAC for the error slicers (and, at code zero, the data slicers), whose
*   reference common mode follows the slicers' input common mode
*   (specification: two StrongARM error slicers, each with a threshold DAC)
* ports : th0..th5   magnitude, CMOS levels, th0 the LSB
*         sg         sign, CMOS level: 0 -> ref_p above ref_n (trip point up), 1 -> ref_n above ref_p
*         sen_p sen_n  the slicers' inputs (rx_slice: ctle_out_p, ctle_out_n), sensed for their
*                    common mode through 500 kohm each; no gate or junction on these nets, so the
*                    added capacitance is 0 fF (ideal resistors, as the kit's are); DC load: 500 kohm
*                    a side to a node that sits at the sensed common mode at tt (current below 1 nA),
*                    drawing 39 nA (ss) and 60 nA (ff) in all, both sides (.op by hand, sense pins at
*                    0.474 / 0.583 V, not kept); three cells in rx_slice make 167 kohm a side against
*                    the CTLE's 1.78 kohm load resistor, about 1 % of its output conductance
*         ref_p ref_n  to a strongarm's ref_p/ref_n gates (no DC load); ref_p = ref_n at code 0
*                    (0.1 uV, tt); common mode 0.5269 V with the slicers' inputs at the CTLE's
*                    0.5272 V (tt), constant over the codes within 0.023 mV; differential
*                    1.803 mV a code (113.60 mV at code 63), tt (benches/threshold.py); at ss and
*                    ff: 0.4903 V at 0.4743 V, 1.712 mV a code; 0.5645 V at 0.5830 V, 1.894 mV
*                    a code; output resistance 150 kohm (design value), 100 fF to vss on each
*         vdd vss    0.665..0.735 V; 0.6 uA at code 0, at most 5.8 (tt), 5.0 (ss), 7.2 uA (ff)
* topology: two 6-bit R-2R ladders (R = 200 kohm) on the magnitude: u, legs driven to th_k, and d,
*         legs driven to not th_k (an inverter pair a bit: the first drives d's leg and the
*         second, which drives u's), so that d = vdd - u; and two fixed ladders of the same
*         build, uz with every leg low and dz with every leg high (tie devices of the drivers'
*         size).  Node hi joins u and dz, node lo joins d and uz, each through Rb, so that
*         hi - lo = 2 b u and at code 0 hi and lo see the same network in the same state
*         (exactly equal, whatever the devices' on-resistance); each also has Ru to vdd and Ra to
*         di_cm, the common mode of sen_p/sen_n (Rs each, Ccm).  A cross switch (four
*         transmission gates) takes hi to ref_p and lo to ref_n when sg = 0, crossed when
*         sg = 1.  All R scale with rscale, so the ratios, the step and the common mode do not.
* sizes : weights at hi and lo: a = Ga / G = 0.667 (the sensed common mode), b = 0.082 each for
*           the two ladders' Rb (ladder Thevenin 200 kohm + 1.62 Mohm), u = 0.168 for Ru
*           (893 kohm); G = 1 / 150 kohm.  b sets the step: 2 b vdd / 64 = 1.80 mV a code at
*           tt, so that 63 codes reach +-113 mV with G = 1 and a step of 5 mV needs G = 2.8.
*           Ru sets the common mode: (b + u) vdd / (2b + u) = 0.7515 vdd is the CTLE's output
*           common mode at tt (0.527 V), so that no current crosses Ra there; at ss and ff the
*           CTLE's common mode departs from 0.7515 vdd (0.474 against 0.500 V, 0.583 against
*           0.552 V) and the reference follows a = 0.667 of the sensed node, which itself
*           follows the CTLE through Rs against the DAC's own pull: 0.4903 V for 0.4743 V (ss),
*           0.5645 V for 0.5830 V (ff): +16.0 and -18.5 mV, against +26 and -31 mV untracked.
*         Ra 225 kohm and Rs 500 kohm: a larger Rs would load the CTLE less and follow it less.
*         R = 200 kohm, drivers 4 fins: the drivers' on-resistance is small against the 400 kohm
*           legs: the DAC's own steps lie between 1.550 and 1.731 mV (ss), 1.667 and 1.815 mV (tt), 1.766 and
*           1.904 mV (ff) (benches/threshold.py).
*         Ccm 200 fF: with 250 kohm (Rs || Rs) a 3 MHz corner on the sensed common mode, which
*           filters what the slicers kick back onto the CTLE outputs and the data's own
*           common-mode content.
*         Cdec 100 fF: with 150 kohm, 15 ns (tt), far slower than a cycle, so that the kickback
*           of the slicer's threshold pair is filtered; the trip points are measured with it in
*           place (benches/threshold.py); the ripple of the ref nodes has not been measured.
*         cross switch pmos_lvt 2 fins || nmos_lvt 1 fin: no DC current flows through it, so its
*           on-resistance adds nothing at DC; the output at code 0 (0.1 uV) and the equal
*           magnitudes at +63 and -63 (113.604 mV, tt) show no error from its leakage.
* figures (benches/threshold.py by hand on fe46110's tree: every code -63..+63, the slicer at the
*         CTLE's own output common mode from the same run's operating point, its inputs behind the
*         network that stands for the CTLE's output impedance, trip points bracketed to 0.90 mV,
*         2 ps steps; the ends +-63 behind 50 ohm beside):
*           corner  CTLE cm   range     largest step  gain G (codes 8..63, both signs)  +63 behind 50 ohm
*           tt      0.5272 V  116.6 mV  1.88 mV       1.025 .. 1.029                      113.8 mV
*           ss      0.4743 V  115.8 mV  1.87 mV       1.068 .. 1.074                      113.4 mV
*           ff      0.5830 V  118.1 mV  1.93 mV       0.974 .. 0.990                      115.1 mV
*         against the specification's 80 mV and 5 mV; no step back at any corner.  In the slice a
*         slicer evaluating at the same instant on the same nodes moves the ends 3 to 6 % further
*         out (benches/slicer_drive.py; the strongarm header).  G was
*         0.85..1.73 with the cell before this one (notes: thr_dac: the slicer's threshold gain depends
*         on the common modes; thr_dac: threshold step over 5 mV at ff).
.subckt thr_dac th0 th1 th2 th3 th4 th5 sg sen_p sen_n ref_p ref_n vdd vss
* sign: di_sgb = not sg
Nsgn di_sgb sg vss vss nmos_lvt l=20n nfin=1
Nsgp di_sgb sg vdd vdd pmos_lvt l=20n nfin=1
* leg drivers, bit k: di_tb_k = not th_k drives ladder d; di_tu_k = th_k (buffered) drives ladder u
Nb0n di_tb0 th0 vss vss nmos_lvt l=20n nfin=4
Nb0p di_tb0 th0 vdd vdd pmos_lvt l=20n nfin=4
Nu0n di_tu0 di_tb0 vss vss nmos_lvt l=20n nfin=4
Nu0p di_tu0 di_tb0 vdd vdd pmos_lvt l=20n nfin=4
Nb1n di_tb1 th1 vss vss nmos_lvt l=20n nfin=4
Nb1p di_tb1 th1 vdd vdd pmos_lvt l=20n nfin=4
Nu1n di_tu1 di_tb1 vss vss nmos_lvt l=20n nfin=4
Nu1p di_tu1 di_tb1 vdd vdd pmos_lvt l=20n nfin=4
Nb2n di_tb2 th2 vss vss nmos_lvt l=20n nfin=4
Nb2p di_tb2 th2 vdd vdd pmos_lvt l=20n nfin=4
Nu2n di_tu2 di_tb2 vss vss nmos_lvt l=20n nfin=4
Nu2p di_tu2 di_tb2 vdd vdd pmos_lvt l=20n nfin=4
Nb3n di_tb3 th3 vss vss nmos_lvt l=20n nfin=4
Nb3p di_tb3 th3 vdd vdd pmos_lvt l=20n nfin=4
Nu3n di_tu3 di_tb3 vss vss nmos_lvt l=20n nfin=4
Nu3p di_tu3 di_tb3 vdd vdd pmos_lvt l=20n nfin=4
Nb4n di_tb4 th4 vss vss nmos_lvt l=20n nfin=4
Nb4p di_tb4 th4 vdd vdd pmos_lvt l=20n nfin=4
Nu4n di_tu4 di_tb4 vss vss nmos_lvt l=20n nfin=4
Nu4p di_tu4 di_tb4 vdd vdd pmos_lvt l=20n nfin=4
Nb5n di_tb5 th5 vss vss nmos_lvt l=20n nfin=4
Nb5p di_tb5 th5 vdd vdd pmos_lvt l=20n nfin=4
Nu5n di_tu5 di_tb5 vss vss nmos_lvt l=20n nfin=4
Nu5p di_tu5 di_tb5 vdd vdd pmos_lvt l=20n nfin=4
* tie devices: the termination legs (u and uz low, d and dz high) and the legs of the two
* fixed ladders uz (all low) and dz (all high), each the on half of a leg driver
Ntu di_tut vdd vss vss nmos_lvt l=20n nfin=4
Ntd di_tdt vss vdd vdd pmos_lvt l=20n nfin=4
Nzu0 di_zu0 vdd vss vss nmos_lvt l=20n nfin=4
Nzd0 di_zd0 vss vdd vdd pmos_lvt l=20n nfin=4
Nzu1 di_zu1 vdd vss vss nmos_lvt l=20n nfin=4
Nzd1 di_zd1 vss vdd vdd pmos_lvt l=20n nfin=4
Nzu2 di_zu2 vdd vss vss nmos_lvt l=20n nfin=4
Nzd2 di_zd2 vss vdd vdd pmos_lvt l=20n nfin=4
Nzu3 di_zu3 vdd vss vss nmos_lvt l=20n nfin=4
Nzd3 di_zd3 vss vdd vdd pmos_lvt l=20n nfin=4
Nzu4 di_zu4 vdd vss vss nmos_lvt l=20n nfin=4
Nzd4 di_zd4 vss vdd vdd pmos_lvt l=20n nfin=4
Nzu5 di_zu5 vdd vss vss nmos_lvt l=20n nfin=4
Nzd5 di_zd5 vss vdd vdd pmos_lvt l=20n nfin=4
Nzut di_zut vdd vss vss nmos_lvt l=20n nfin=4
Nzdt di_zdt vss vdd vdd pmos_lvt l=20n nfin=4
* ladder u: R-2R, R = 200 kohm; output di_u5 (Thevenin 200 kohm)
R2ut di_tut di_u0 {400k*rscale}
R2u0 di_tu0 di_u0 {400k*rscale}
R1u0 di_u0 di_u1 {200k*rscale}
R2u1 di_tu1 di_u1 {400k*rscale}
R1u1 di_u1 di_u2 {200k*rscale}
R2u2 di_tu2 di_u2 {400k*rscale}
R1u2 di_u2 di_u3 {200k*rscale}
R2u3 di_tu3 di_u3 {400k*rscale}
R1u3 di_u3 di_u4 {200k*rscale}
R2u4 di_tu4 di_u4 {400k*rscale}
R1u4 di_u4 di_u5 {200k*rscale}
R2u5 di_tu5 di_u5 {400k*rscale}
* ladder d: R-2R, R = 200 kohm; output di_d5 (Thevenin 200 kohm)
R2dt di_tdt di_d0 {400k*rscale}
R2d0 di_tb0 di_d0 {400k*rscale}
R1d0 di_d0 di_d1 {200k*rscale}
R2d1 di_tb1 di_d1 {400k*rscale}
R1d1 di_d1 di_d2 {200k*rscale}
R2d2 di_tb2 di_d2 {400k*rscale}
R1d2 di_d2 di_d3 {200k*rscale}
R2d3 di_tb3 di_d3 {400k*rscale}
R1d3 di_d3 di_d4 {200k*rscale}
R2d4 di_tb4 di_d4 {400k*rscale}
R1d4 di_d4 di_d5 {200k*rscale}
R2d5 di_tb5 di_d5 {400k*rscale}
* ladder uz: R-2R, R = 200 kohm; output di_uz5 (Thevenin 200 kohm)
R2uzt di_zut di_uz0 {400k*rscale}
R2uz0 di_zu0 di_uz0 {400k*rscale}
R1uz0 di_uz0 di_uz1 {200k*rscale}
R2uz1 di_zu1 di_uz1 {400k*rscale}
R1uz1 di_uz1 di_uz2 {200k*rscale}
R2uz2 di_zu2 di_uz2 {400k*rscale}
R1uz2 di_uz2 di_uz3 {200k*rscale}
R2uz3 di_zu3 di_uz3 {400k*rscale}
R1uz3 di_uz3 di_uz4 {200k*rscale}
R2uz4 di_zu4 di_uz4 {400k*rscale}
R1uz4 di_uz4 di_uz5 {200k*rscale}
R2uz5 di_zu5 di_uz5 {400k*rscale}
* ladder dz: R-2R, R = 200 kohm; output di_dz5 (Thevenin 200 kohm)
R2dzt di_zdt di_dz0 {400k*rscale}
R2dz0 di_zd0 di_dz0 {400k*rscale}
R1dz0 di_dz0 di_dz1 {200k*rscale}
R2dz1 di_zd1 di_dz1 {400k*rscale}
R1dz1 di_dz1 di_dz2 {200k*rscale}
R2dz2 di_zd2 di_dz2 {400k*rscale}
R1dz2 di_dz2 di_dz3 {200k*rscale}
R2dz3 di_zd3 di_dz3 {400k*rscale}
R1dz3 di_dz3 di_dz4 {200k*rscale}
R2dz4 di_zd4 di_dz4 {400k*rscale}
R1dz4 di_dz4 di_dz5 {200k*rscale}
R2dz5 di_zd5 di_dz5 {400k*rscale}

* output network: hi = u and dz, lo = d and uz, each through Rb; Ru to vdd; Ra to the sensed common mode
Rbu di_u5 di_hi {1.62meg*rscale}
Rbzd di_dz5 di_hi {1.62meg*rscale}
Ruh vdd di_hi {893k*rscale}
Rah di_hi di_cm {225k*rscale}
Rbd di_d5 di_lo {1.62meg*rscale}
Rbzu di_uz5 di_lo {1.62meg*rscale}
Rul vdd di_lo {893k*rscale}
Ral di_lo di_cm {225k*rscale}
* common-mode sense of the slicers' inputs
Rsp sen_p di_cm {500k*rscale}
Rsn sen_n di_cm {500k*rscale}
Ccm di_cm vss {200f*cscale}
* sign: cross switch (sg = 0: hi -> ref_p, lo -> ref_n; sg = 1: crossed)
Nwpn di_hi di_sgb ref_p vss nmos_lvt l=20n nfin=1
Nwpp di_hi sg ref_p vdd pmos_lvt l=20n nfin=2
Nwnn di_lo di_sgb ref_n vss nmos_lvt l=20n nfin=1
Nwnp di_lo sg ref_n vdd pmos_lvt l=20n nfin=2
Nxpn di_lo sg ref_p vss nmos_lvt l=20n nfin=1
Nxpp di_lo di_sgb ref_p vdd pmos_lvt l=20n nfin=2
Nxnn di_hi sg ref_n vss nmos_lvt l=20n nfin=1
Nxnp di_hi di_sgb ref_n vdd pmos_lvt l=20n nfin=2
Cdp ref_p vss {100f*cscale}
Cdn ref_n vss {100f*cscale}
* wire loads
Cw_di_cm di_cm vss {cwire}
Cw_di_d0 di_d0 vss {cwire}
Cw_di_d1 di_d1 vss {cwire}
Cw_di_d2 di_d2 vss {cwire}
Cw_di_d3 di_d3 vss {cwire}
Cw_di_d4 di_d4 vss {cwire}
Cw_di_d5 di_d5 vss {cwire}
Cw_di_dz0 di_dz0 vss {cwire}
Cw_di_dz1 di_dz1 vss {cwire}
Cw_di_dz2 di_dz2 vss {cwire}
Cw_di_dz3 di_dz3 vss {cwire}
Cw_di_dz4 di_dz4 vss {cwire}
Cw_di_dz5 di_dz5 vss {cwire}
Cw_di_hi di_hi vss {cwire}
Cw_di_lo di_lo vss {cwire}
Cw_di_sgb di_sgb vss {cwire}
Cw_di_tb0 di_tb0 vss {cwire}
Cw_di_tb1 di_tb1 vss {cwire}
Cw_di_tb2 di_tb2 vss {cwire}
Cw_di_tb3 di_tb3 vss {cwire}
Cw_di_tb4 di_tb4 vss {cwire}
Cw_di_tb5 di_tb5 vss {cwire}
Cw_di_tdt di_tdt vss {cwire}
Cw_di_tu0 di_tu0 vss {cwire}
Cw_di_tu1 di_tu1 vss {cwire}
Cw_di_tu2 di_tu2 vss {cwire}
Cw_di_tu3 di_tu3 vss {cwire}
Cw_di_tu4 di_tu4 vss {cwire}
Cw_di_tu5 di_tu5 vss {cwire}
Cw_di_tut di_tut vss {cwire}
Cw_di_u0 di_u0 vss {cwire}
Cw_di_u1 di_u1 vss {cwire}
Cw_di_u2 di_u2 vss {cwire}
Cw_di_u3 di_u3 vss {cwire}
Cw_di_u4 di_u4 vss {cwire}
Cw_di_u5 di_u5 vss {cwire}
Cw_di_uz0 di_uz0 vss {cwire}
Cw_di_uz1 di_uz1 vss {cwire}
Cw_di_uz2 di_uz2 vss {cwire}
Cw_di_uz3 di_uz3 vss {cwire}
Cw_di_uz4 di_uz4 vss {cwire}
Cw_di_uz5 di_uz5 vss {cwire}
Cw_di_zd0 di_zd0 vss {cwire}
Cw_di_zd1 di_zd1 vss {cwire}
Cw_di_zd2 di_zd2 vss {cwire}
Cw_di_zd3 di_zd3 vss {cwire}
Cw_di_zd4 di_zd4 vss {cwire}
Cw_di_zd5 di_zd5 vss {cwire}
Cw_di_zdt di_zdt vss {cwire}
Cw_di_zu0 di_zu0 vss {cwire}
Cw_di_zu1 di_zu1 vss {cwire}
Cw_di_zu2 di_zu2 vss {cwire}
Cw_di_zu3 di_zu3 vss {cwire}
Cw_di_zu4 di_zu4 vss {cwire}
Cw_di_zu5 di_zu5 vss {cwire}
Cw_di_zut di_zut vss {cwire}
.ends thr_dac

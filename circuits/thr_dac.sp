* thr_dac: self-biased threshold DAC for the error slicers (and, at code zero, the data slicers)
*   (specification: two StrongARM error slicers, each with a threshold DAC)
* ports : th0..th5   magnitude, CMOS levels, th0 the LSB
*         sg         sign, CMOS level: 0 -> ref_p above ref_n (trip point up), 1 -> ref_n above ref_p
*         ref_p ref_n  to a strongarm's ref_p/ref_n gates (no DC load); ref_p = ref_n at code 0;
*                    common mode 0.500 V at code 0 and 0.564 V at code 63 (tt; code 0: 0.475 V ss,
*                    0.525 V ff; slicer_char); differential 2.04 mV a code (tt, vdd x 0.186 / 64,
*                    design value; 127.7 / 121.1 / 134.1 mV at code 63, tt / ss / ff, slicer_char);
*                    output resistance 30 kohm, 200 fF to vss on each output
*         vdd vss    0.665..0.735 V; 9.5 (tt), 7.9 (ss), 11.7 (ff) uA at code 0 (slicer_char)
* topology: one 6-bit R-2R ladder per output (R = 100 kohm); ladder p takes th_k and not sg,
*         ladder n takes th_k and sg (NAND + inverter per bit; the inverters drive the 2R legs
*         rail to rail, and the termination leg has the same driver held low), so the idle
*         ladder sits at 0 V and ref_p = ref_n exactly at code 0. Each ladder output (Thevenin
*         vdd x code/64 behind 100 kohm) reaches its output through Rs = 61 kohm; Ru = 42 kohm
*         to vdd and Rd = 300 kohm to vss set the code-0 level. All R scale with rscale, so the
*         ratios, the step and the common mode do not.
* sizes : step: 0.186 x vdd / 64 = 2.04 mV differential a code (tt), so that 63 codes reach
*           +-80 mV input-referred with G down to 0.65. The first cut's 2.42 mV a code gave G
*           (slicer_char, code 63) of 1.60 / 1.15 / 0.95 at 0.45 / 0.525 / 0.60 V input common
*           mode (tt), 1.42 / 1.07 / 0.87 (ss), 1.26 at 0.525 V (ff), and in the threshold bench
*           (0.525 V) +-173 mV with a largest step of 4.05 mV (tt), +-152 mV and 3.62 mV (ss),
*           +-199 mV and 5.05 mV (ff): over the 5 mV limit at ff, hence the cut by 15 %. With
*           2.04 mV a code the threshold bench (0.525 V) gives +-142 mV with a largest step of
*           3.03 mV (tt), +-124 mV and 1.80 mV (ss), +-162 mV and 3.82 mV (ff), with no step
*           back among the pairs it samples; G is 1.51 / 1.12 / 0.91 (tt), 1.34 / 1.02 / 0.85
*           (ss), 1.73 / 1.21 / 0.98 (ff) (slicer_char). The bench finds the +-63 trip points at
*           2.5 mV resolution (its other codes at about 0.4 mV), so its 62/63 step is known to
*           about +-1.3 mV; a by-hand run of the same deck and search (not kept in the project), narrowed to +-12 mV about codes 62 and 63
*           (0.14 mV resolution) gives 2.62 (tt), 2.44 (ss) and 3.14 mV (ff) there. The largest
*           step is at the 62/63 end, where G grows with the reference difference. At 0.45 V
*           input common mode the narrowed search gives 4.11 mV (tt) and 5.28 mV (ff) at 62/63,
*           over the 5 mV limit at ff (slicer_char's average step there: 3.07 and 3.69 mV); the
*           smallest range is +-103 mV (ss, 0.60 V, slicer_char)
*         code-0 level 0.500 V: near the middle of the CTLE output range, so that G stays near 1
*         R = 100 kohm ladder: the 2-fin driver inverters are small against 2R = 200 kohm, which
*           keeps the 31 -> 32 carry within 0.3 of a step (dc operating point, tt:
*           first cut: 1.73 mV against 2.42 mV)
*         Cdec 200 fF: with 30 kohm, 6 ns, far slower than a cycle, so that the slicers' kickback
*           is filtered; the ripple of the ref nodes under two slicers has not been measured yet
.subckt thr_dac th0 th1 th2 th3 th4 th5 sg ref_p ref_n vdd vss
* sign inverter
Nsgn di_sgb sg vss vss nmos_lvt l=20n nfin=1
Nsgp di_sgb sg vdd vdd pmos_lvt l=20n nfin=1
* ladder p: bit k = th_k and not sg; 2R legs driven rail to rail
Ndp0a di_hp0 th0 vdd vdd pmos_lvt l=20n nfin=1
Ndp0b di_hp0 di_sgb vdd vdd pmos_lvt l=20n nfin=1
Ndp0c di_hp0 th0 di_xp0 vss nmos_lvt l=20n nfin=1
Ndp0d di_xp0 di_sgb vss vss nmos_lvt l=20n nfin=1
Nep0a di_dp0 di_hp0 vdd vdd pmos_lvt l=20n nfin=2
Nep0b di_dp0 di_hp0 vss vss nmos_lvt l=20n nfin=2
Ndp1a di_hp1 th1 vdd vdd pmos_lvt l=20n nfin=1
Ndp1b di_hp1 di_sgb vdd vdd pmos_lvt l=20n nfin=1
Ndp1c di_hp1 th1 di_xp1 vss nmos_lvt l=20n nfin=1
Ndp1d di_xp1 di_sgb vss vss nmos_lvt l=20n nfin=1
Nep1a di_dp1 di_hp1 vdd vdd pmos_lvt l=20n nfin=2
Nep1b di_dp1 di_hp1 vss vss nmos_lvt l=20n nfin=2
Ndp2a di_hp2 th2 vdd vdd pmos_lvt l=20n nfin=1
Ndp2b di_hp2 di_sgb vdd vdd pmos_lvt l=20n nfin=1
Ndp2c di_hp2 th2 di_xp2 vss nmos_lvt l=20n nfin=1
Ndp2d di_xp2 di_sgb vss vss nmos_lvt l=20n nfin=1
Nep2a di_dp2 di_hp2 vdd vdd pmos_lvt l=20n nfin=2
Nep2b di_dp2 di_hp2 vss vss nmos_lvt l=20n nfin=2
Ndp3a di_hp3 th3 vdd vdd pmos_lvt l=20n nfin=1
Ndp3b di_hp3 di_sgb vdd vdd pmos_lvt l=20n nfin=1
Ndp3c di_hp3 th3 di_xp3 vss nmos_lvt l=20n nfin=1
Ndp3d di_xp3 di_sgb vss vss nmos_lvt l=20n nfin=1
Nep3a di_dp3 di_hp3 vdd vdd pmos_lvt l=20n nfin=2
Nep3b di_dp3 di_hp3 vss vss nmos_lvt l=20n nfin=2
Ndp4a di_hp4 th4 vdd vdd pmos_lvt l=20n nfin=1
Ndp4b di_hp4 di_sgb vdd vdd pmos_lvt l=20n nfin=1
Ndp4c di_hp4 th4 di_xp4 vss nmos_lvt l=20n nfin=1
Ndp4d di_xp4 di_sgb vss vss nmos_lvt l=20n nfin=1
Nep4a di_dp4 di_hp4 vdd vdd pmos_lvt l=20n nfin=2
Nep4b di_dp4 di_hp4 vss vss nmos_lvt l=20n nfin=2
Ndp5a di_hp5 th5 vdd vdd pmos_lvt l=20n nfin=1
Ndp5b di_hp5 di_sgb vdd vdd pmos_lvt l=20n nfin=1
Ndp5c di_hp5 th5 di_xp5 vss nmos_lvt l=20n nfin=1
Ndp5d di_xp5 di_sgb vss vss nmos_lvt l=20n nfin=1
Nep5a di_dp5 di_hp5 vdd vdd pmos_lvt l=20n nfin=2
Nep5b di_dp5 di_hp5 vss vss nmos_lvt l=20n nfin=2
Netpa di_dtp vdd vdd vdd pmos_lvt l=20n nfin=2
Netpb di_dtp vdd vss vss nmos_lvt l=20n nfin=2
Rtp di_dtp di_lp0 {200k*rscale}
R2p0 di_dp0 di_lp0 {200k*rscale}
R1p0 di_lp0 di_lp1 {100k*rscale}
R2p1 di_dp1 di_lp1 {200k*rscale}
R1p1 di_lp1 di_lp2 {100k*rscale}
R2p2 di_dp2 di_lp2 {200k*rscale}
R1p2 di_lp2 di_lp3 {100k*rscale}
R2p3 di_dp3 di_lp3 {200k*rscale}
R1p3 di_lp3 di_lp4 {100k*rscale}
R2p4 di_dp4 di_lp4 {200k*rscale}
R1p4 di_lp4 di_lp5 {100k*rscale}
R2p5 di_dp5 di_lp5 {200k*rscale}
* output network: ladder (Thevenin vdd x code/64, 100 kohm) through Rs, pulled up by Ru and down by Rd
Rsp di_lp5 ref_p {61k*rscale}
Rup vdd ref_p {42k*rscale}
Rdp ref_p vss {300k*rscale}
Cdecp ref_p vss {200f*cscale}
* ladder n: bit k = th_k and sg; 2R legs driven rail to rail
Ndn0a di_hn0 th0 vdd vdd pmos_lvt l=20n nfin=1
Ndn0b di_hn0 sg vdd vdd pmos_lvt l=20n nfin=1
Ndn0c di_hn0 th0 di_xn0 vss nmos_lvt l=20n nfin=1
Ndn0d di_xn0 sg vss vss nmos_lvt l=20n nfin=1
Nen0a di_dn0 di_hn0 vdd vdd pmos_lvt l=20n nfin=2
Nen0b di_dn0 di_hn0 vss vss nmos_lvt l=20n nfin=2
Ndn1a di_hn1 th1 vdd vdd pmos_lvt l=20n nfin=1
Ndn1b di_hn1 sg vdd vdd pmos_lvt l=20n nfin=1
Ndn1c di_hn1 th1 di_xn1 vss nmos_lvt l=20n nfin=1
Ndn1d di_xn1 sg vss vss nmos_lvt l=20n nfin=1
Nen1a di_dn1 di_hn1 vdd vdd pmos_lvt l=20n nfin=2
Nen1b di_dn1 di_hn1 vss vss nmos_lvt l=20n nfin=2
Ndn2a di_hn2 th2 vdd vdd pmos_lvt l=20n nfin=1
Ndn2b di_hn2 sg vdd vdd pmos_lvt l=20n nfin=1
Ndn2c di_hn2 th2 di_xn2 vss nmos_lvt l=20n nfin=1
Ndn2d di_xn2 sg vss vss nmos_lvt l=20n nfin=1
Nen2a di_dn2 di_hn2 vdd vdd pmos_lvt l=20n nfin=2
Nen2b di_dn2 di_hn2 vss vss nmos_lvt l=20n nfin=2
Ndn3a di_hn3 th3 vdd vdd pmos_lvt l=20n nfin=1
Ndn3b di_hn3 sg vdd vdd pmos_lvt l=20n nfin=1
Ndn3c di_hn3 th3 di_xn3 vss nmos_lvt l=20n nfin=1
Ndn3d di_xn3 sg vss vss nmos_lvt l=20n nfin=1
Nen3a di_dn3 di_hn3 vdd vdd pmos_lvt l=20n nfin=2
Nen3b di_dn3 di_hn3 vss vss nmos_lvt l=20n nfin=2
Ndn4a di_hn4 th4 vdd vdd pmos_lvt l=20n nfin=1
Ndn4b di_hn4 sg vdd vdd pmos_lvt l=20n nfin=1
Ndn4c di_hn4 th4 di_xn4 vss nmos_lvt l=20n nfin=1
Ndn4d di_xn4 sg vss vss nmos_lvt l=20n nfin=1
Nen4a di_dn4 di_hn4 vdd vdd pmos_lvt l=20n nfin=2
Nen4b di_dn4 di_hn4 vss vss nmos_lvt l=20n nfin=2
Ndn5a di_hn5 th5 vdd vdd pmos_lvt l=20n nfin=1
Ndn5b di_hn5 sg vdd vdd pmos_lvt l=20n nfin=1
Ndn5c di_hn5 th5 di_xn5 vss nmos_lvt l=20n nfin=1
Ndn5d di_xn5 sg vss vss nmos_lvt l=20n nfin=1
Nen5a di_dn5 di_hn5 vdd vdd pmos_lvt l=20n nfin=2
Nen5b di_dn5 di_hn5 vss vss nmos_lvt l=20n nfin=2
Netna di_dtn vdd vdd vdd pmos_lvt l=20n nfin=2
Netnb di_dtn vdd vss vss nmos_lvt l=20n nfin=2
Rtn di_dtn di_ln0 {200k*rscale}
R2n0 di_dn0 di_ln0 {200k*rscale}
R1n0 di_ln0 di_ln1 {100k*rscale}
R2n1 di_dn1 di_ln1 {200k*rscale}
R1n1 di_ln1 di_ln2 {100k*rscale}
R2n2 di_dn2 di_ln2 {200k*rscale}
R1n2 di_ln2 di_ln3 {100k*rscale}
R2n3 di_dn3 di_ln3 {200k*rscale}
R1n3 di_ln3 di_ln4 {100k*rscale}
R2n4 di_dn4 di_ln4 {200k*rscale}
R1n4 di_ln4 di_ln5 {100k*rscale}
R2n5 di_dn5 di_ln5 {200k*rscale}
* output network: ladder (Thevenin vdd x code/64, 100 kohm) through Rs, pulled up by Ru and down by Rd
Rsn di_ln5 ref_n {61k*rscale}
Run vdd ref_n {42k*rscale}
Rdn ref_n vss {300k*rscale}
Cdecn ref_n vss {200f*cscale}
* wire loads
Cw_di_sgb di_sgb vss {cwire}
Cw_di_hp0 di_hp0 vss {cwire}
Cw_di_xp0 di_xp0 vss {cwire}
Cw_di_dp0 di_dp0 vss {cwire}
Cw_di_hp1 di_hp1 vss {cwire}
Cw_di_xp1 di_xp1 vss {cwire}
Cw_di_dp1 di_dp1 vss {cwire}
Cw_di_hp2 di_hp2 vss {cwire}
Cw_di_xp2 di_xp2 vss {cwire}
Cw_di_dp2 di_dp2 vss {cwire}
Cw_di_hp3 di_hp3 vss {cwire}
Cw_di_xp3 di_xp3 vss {cwire}
Cw_di_dp3 di_dp3 vss {cwire}
Cw_di_hp4 di_hp4 vss {cwire}
Cw_di_xp4 di_xp4 vss {cwire}
Cw_di_dp4 di_dp4 vss {cwire}
Cw_di_hp5 di_hp5 vss {cwire}
Cw_di_xp5 di_xp5 vss {cwire}
Cw_di_dp5 di_dp5 vss {cwire}
Cw_di_dtp di_dtp vss {cwire}
Cw_di_lp0 di_lp0 vss {cwire}
Cw_di_lp1 di_lp1 vss {cwire}
Cw_di_lp2 di_lp2 vss {cwire}
Cw_di_lp3 di_lp3 vss {cwire}
Cw_di_lp4 di_lp4 vss {cwire}
Cw_di_lp5 di_lp5 vss {cwire}
Cw_di_hn0 di_hn0 vss {cwire}
Cw_di_xn0 di_xn0 vss {cwire}
Cw_di_dn0 di_dn0 vss {cwire}
Cw_di_hn1 di_hn1 vss {cwire}
Cw_di_xn1 di_xn1 vss {cwire}
Cw_di_dn1 di_dn1 vss {cwire}
Cw_di_hn2 di_hn2 vss {cwire}
Cw_di_xn2 di_xn2 vss {cwire}
Cw_di_dn2 di_dn2 vss {cwire}
Cw_di_hn3 di_hn3 vss {cwire}
Cw_di_xn3 di_xn3 vss {cwire}
Cw_di_dn3 di_dn3 vss {cwire}
Cw_di_hn4 di_hn4 vss {cwire}
Cw_di_xn4 di_xn4 vss {cwire}
Cw_di_dn4 di_dn4 vss {cwire}
Cw_di_hn5 di_hn5 vss {cwire}
Cw_di_xn5 di_xn5 vss {cwire}
Cw_di_dn5 di_dn5 vss {cwire}
Cw_di_dtn di_dtn vss {cwire}
Cw_di_ln0 di_ln0 vss {cwire}
Cw_di_ln1 di_ln1 vss {cwire}
Cw_di_ln2 di_ln2 vss {cwire}
Cw_di_ln3 di_ln3 vss {cwire}
Cw_di_ln4 di_ln4 vss {cwire}
Cw_di_ln5 di_ln5 vss {cwire}
.ends thr_dac

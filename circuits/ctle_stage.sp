* ctle_stage: one two-degree-of-freedom CTLE stage (specification: "The equaliser";
*   "Eye opening monitor for optimized self-adaptation of low-power equalizers in
*   multi-gigabit serial links", section 2.3.3 Equalizer-III)
* ports : in_p in_n    input, common mode 0.47..0.59 V (pads via rx_term, or the
*                      first stage's output); 3..6 fF a side
*         out_p out_n  output, common mode vdd - 95 uA x RLA = 0.474 (ss) < 0.527 (tt)
*                      < 0.583 V (ff); DC gain -1.6 dB (ss) .. -1.3 dB (ff) a stage
*         b0..b3       boost code (CMOS levels, 0 = least boost): switches the
*                      degeneration capacitors of both pairs
*         pw0..pw2     peak-width code (CMOS levels, 0 = narrowest peak): switches the
*                      triode devices of pair B's degeneration
*         dvt_a_p dvt_a_n dvt_b_p dvt_b_n   (parameters, default 0) threshold offsets of the
*                      input devices of pairs A and B (BSIM-CMG delvtrand, V): the mismatch bench's draws
*         vbn          tail gate bias from bias_gen; vdd vss 0.665..0.735 V;
*                      0.74..0.79 mA a stage
* topology: two source-degenerated NMOS pairs with parallel inputs.  Pair A (NA, RLA,
*         RSA, CSa array) gives the output; pair B (NB, RLB, RSB || NPW, CSb array)
*         has its own loads, joined to pair A's outputs by CC.  Below the CC corner
*         only pair A reaches the output (DC gain set by RSA alone); above it pair B's
*         transconductance adds, shaped by its degeneration: a low RSB || NPW (high pw)
*         adds it from 0.6 GHz on (wide peak), a high one (pw=0) only where CSb shorts
*         RSB (narrow peak).  The CS arrays move both pairs' zeros (boost).
*         Each side of each pair has its own tail, so no DC current crosses RS or CS.
* sizes : NA slvt nfin=24 at 95 uA a side (4 uA a fin): gm 1.17 mS at ss (gm/ID 12.5),
*           1.52 mS at tt; slvt for a Vgs of 0.27 V, which leaves the tail Vds
*           0.21 V at ss with 0.475 V at the gates (ctle_ac deck, ss operating point).
*         RLA 1.78k: output common mode 0.474..0.583 V over corners, inside the
*           slicers' 0.45..0.60 V; gmA x RLA = 2.4 (ss), 2.7 (tt).
*         RSA 2.8k: DC gain gmA RLA / (1 + gmA RSA / 2) = -1.6 dB a stage at ss
*           (whole CTLE -3.1 dB at ss, -2.7 dB at tt: ctle_ac); IA x RSA = 0.27 V of
*           linear input range.  The low DC gain keeps the 16 dB channel's low-
*           frequency levels (+-0.34 V differential at the pads) near the output's
*           linear range: a PRBS7 transient over the 16 dB channel at ss (design
*           run, codes b=15 pw=1) opened 0.76 UI at the +-25 mV mask, against
*           0.69 UI with 2.27k (-1.2 dB DC gain).
*         NTA, NTB lvt nfin=20, 60: 5x and 15x bias_gen's 4-fin diode at 20 uA =
*           100 and 300 uA; 93 and 279 uA at ss, 98 and 293 uA at ff (lower Vds
*           than the diode).
*         NB slvt nfin=72 at 280 uA a side (3.9 uA a fin): gm 3.35 mS at ss.
*         RLB 850: half of RLA, so that above the CC corner the output's gain
*           (gmA + gmB) x (RLA || RLB) is weighted to pair B; node ob_p/ob_n at
*           0.39 V at ss, NB Vds 0.19 V (ctle_ac deck, ss operating point).
*         RSB 1.8k || NPW slvt nfin=8, 16, 32: RSB alone at pw=0 (zero with the
*           b=8 capacitors at 3.2 GHz, so that pair B rises between 3 and 6.25 GHz);
*           all on (pw=7) 154 ohm at ss, 113 ohm at tt (triode, gates at vdd);
*           the shift of gain(3 GHz) - gain(6.25 GHz) between pw 0 and 7 at b=8
*           is 3.9 dB at ss (ctle_ac, the specification's 3 dB or more).
*         CC 100 fF: coupling corner 1 / (2 pi CC (RLA + RLB)) = 0.6 GHz.
*         CSa 4/8/16/32 fF: pair A's zero 1 / (2 pi RSA CSa) from 14.2 GHz (b=1) to
*           0.95 GHz (b=15); CSb 3.5/7/14/28 fF likewise with RSB.  Boost at
*           6.25 GHz over DC, both stages, grows with b (ctle_ac: 16.1 dB at
*           b=15, pw=7 and -0.9 dB at b=0, pw=0, ss).
*         NSa slvt nfin=8..64, NSb nfin=12..96 (in the capacitors' binary ratio):
*           two 1.09 kohm (ss) unit switches in series with 4.6 fF is a 10 ps pole
*           (16 GHz), the same for every bit; NSb 5.8 ps (27 GHz).
*         RK 200k: DC path for each capacitor plate while its switch is off (the
*           operating point does not converge with floating plates); an off branch
*           (400k + C) across RSA changes the degeneration by 0.7 %.
.subckt ctle_stage in_p in_n out_p out_n b0 b1 b2 b3 pw0 pw1 pw2 vbn vdd vss
+ dvt_a_p=0 dvt_a_n=0 dvt_b_p=0 dvt_b_n=0
* pair A: loads give the output; fixed degeneration RSA; tails from vbn
RLA_p vdd out_n {1.78k*rscale}
RLA_n vdd out_p {1.78k*rscale}
NA_p out_n in_p sa_p vss nmos_slvt l=20n nfin=24 delvtrand={dvt_a_p}
NA_n out_p in_n sa_n vss nmos_slvt l=20n nfin=24 delvtrand={dvt_a_n}
NTA_p sa_p vbn vss vss nmos_lvt l=20n nfin=20
NTA_n sa_n vbn vss vss nmos_lvt l=20n nfin=20
RSA sa_p sa_n {2.8k*rscale}
* pair B: own loads; degeneration RSB || triode array NPW0..2 (peak width);
* its outputs joined to pair A's by CC
RLB_p vdd ob_n {850*rscale}
RLB_n vdd ob_p {850*rscale}
NB_p ob_n in_p sb_p vss nmos_slvt l=20n nfin=72 delvtrand={dvt_b_p}
NB_n ob_p in_n sb_n vss nmos_slvt l=20n nfin=72 delvtrand={dvt_b_n}
NTB_p sb_p vbn vss vss nmos_lvt l=20n nfin=60
NTB_n sb_n vbn vss vss nmos_lvt l=20n nfin=60
RSB sb_p sb_n {1.8k*rscale}
NPW0 sb_p pw0 sb_n vss nmos_slvt l=20n nfin=8
NPW1 sb_p pw1 sb_n vss nmos_slvt l=20n nfin=16
NPW2 sb_p pw2 sb_n vss nmos_slvt l=20n nfin=32
CC_p ob_p out_p {100f*cscale}
CC_n ob_n out_n {100f*cscale}
* switched degeneration capacitors (boost): per bit k, switch - C - switch across
* the sources, C and switches in binary ratio; RK bleeders give each plate a DC path
NSa0_p sa_p b0 ca0_p vss nmos_slvt l=20n nfin=8
CSa0 ca0_p ca0_n {4f*cscale}
NSa0_n sa_n b0 ca0_n vss nmos_slvt l=20n nfin=8
RKa0_p sa_p ca0_p {200k*rscale}
RKa0_n sa_n ca0_n {200k*rscale}
NSa1_p sa_p b1 ca1_p vss nmos_slvt l=20n nfin=16
CSa1 ca1_p ca1_n {8f*cscale}
NSa1_n sa_n b1 ca1_n vss nmos_slvt l=20n nfin=16
RKa1_p sa_p ca1_p {200k*rscale}
RKa1_n sa_n ca1_n {200k*rscale}
NSa2_p sa_p b2 ca2_p vss nmos_slvt l=20n nfin=32
CSa2 ca2_p ca2_n {16f*cscale}
NSa2_n sa_n b2 ca2_n vss nmos_slvt l=20n nfin=32
RKa2_p sa_p ca2_p {200k*rscale}
RKa2_n sa_n ca2_n {200k*rscale}
NSa3_p sa_p b3 ca3_p vss nmos_slvt l=20n nfin=64
CSa3 ca3_p ca3_n {32f*cscale}
NSa3_n sa_n b3 ca3_n vss nmos_slvt l=20n nfin=64
RKa3_p sa_p ca3_p {200k*rscale}
RKa3_n sa_n ca3_n {200k*rscale}
NSb0_p sb_p b0 cb0_p vss nmos_slvt l=20n nfin=12
CSb0 cb0_p cb0_n {3.5f*cscale}
NSb0_n sb_n b0 cb0_n vss nmos_slvt l=20n nfin=12
RKb0_p sb_p cb0_p {200k*rscale}
RKb0_n sb_n cb0_n {200k*rscale}
NSb1_p sb_p b1 cb1_p vss nmos_slvt l=20n nfin=24
CSb1 cb1_p cb1_n {7f*cscale}
NSb1_n sb_n b1 cb1_n vss nmos_slvt l=20n nfin=24
RKb1_p sb_p cb1_p {200k*rscale}
RKb1_n sb_n cb1_n {200k*rscale}
NSb2_p sb_p b2 cb2_p vss nmos_slvt l=20n nfin=48
CSb2 cb2_p cb2_n {14f*cscale}
NSb2_n sb_n b2 cb2_n vss nmos_slvt l=20n nfin=48
RKb2_p sb_p cb2_p {200k*rscale}
RKb2_n sb_n cb2_n {200k*rscale}
NSb3_p sb_p b3 cb3_p vss nmos_slvt l=20n nfin=96
CSb3 cb3_p cb3_n {28f*cscale}
NSb3_n sb_n b3 cb3_n vss nmos_slvt l=20n nfin=96
RKb3_p sb_p cb3_p {200k*rscale}
RKb3_n sb_n cb3_n {200k*rscale}
* wire loads of every local net
Cw_sa_p sa_p vss {cwire}
Cw_sa_n sa_n vss {cwire}
Cw_sb_p sb_p vss {cwire}
Cw_sb_n sb_n vss {cwire}
Cw_ob_p ob_p vss {cwire}
Cw_ob_n ob_n vss {cwire}
Cw_ca0_p ca0_p vss {cwire}
Cw_ca0_n ca0_n vss {cwire}
Cw_ca1_p ca1_p vss {cwire}
Cw_ca1_n ca1_n vss {cwire}
Cw_ca2_p ca2_p vss {cwire}
Cw_ca2_n ca2_n vss {cwire}
Cw_ca3_p ca3_p vss {cwire}
Cw_ca3_n ca3_n vss {cwire}
Cw_cb0_p cb0_p vss {cwire}
Cw_cb0_n cb0_n vss {cwire}
Cw_cb1_p cb1_p vss {cwire}
Cw_cb1_n cb1_n vss {cwire}
Cw_cb2_p cb2_p vss {cwire}
Cw_cb2_n cb2_n vss {cwire}
Cw_cb3_p cb3_p vss {cwire}
Cw_cb3_n cb3_n vss {cwire}
.ends ctle_stage

* clk_div: /2 and /4 of the buffered ck_i for the deserialisers (ck4 is ck_word)
*   (specification: a 1:4 transistor deserialiser per half gives 8 bits at 1.5625 GHz)
* ports : ck     buffered ck_i, 6.25 GHz rail-to-rail (a clk_buf output)
*         rst_n  active-low reset from the bench, CMOS level: ck2 = ck4 = 0 while low;
*                the dividers run from the first rising ck after it rises
*         ck2    3.125 GHz, changes 31..36, 41..47, 25..29 ps after rising ck (tt, ss, ff); duty 48.6 % (tt);
*                drives the ck4 stage and four deser_1to4 (one stacked inverter each)
*         ck4    1.5625 GHz word clock ck_word, changes 23..28, 30..37, 18..22 ps after rising ck2 (tt, ss, ff);
*                duty 49.2 % (tt); drives four deser_1to4 (one nfin=2 inverter each) and the word's next stage
*         vdd vss 0.665..0.735 V; 20.8 uA at speed (tt)
* topology: f2: toggle flip-flop on rising ck (d2 = not q2); f4: toggle flip-flop on rising
*         ck2 (ripple, d4 = not q4); both static transmission-gate master-slave with the
*         master's forward inverter a NAND (rst_n) and the slave's a NOR (rst), so that a
*         low rst_n forces mb = 1, s = 1, q = 0 through both latches whatever the clock
* sizes : flip-flops nfin=1: ck to ck2 takes 41..47 ps at ss (deser_char), well inside the
*         160 ps toggle loop; NAND nmos nfin=2 (two in series)
*         o2a/o4a nfin=2, o2b/o4b nfin=4: ck2 and ck4 each drive about 5 local-phase
*         inverters (nfin=2) plus wire; their 50 % crossing sets the crossing of every
*         deser_1to4 and is part of its margin
*         r1, r2 nfin=1: the reset is static
.subckt clk_div ck rst_n ck2 ck4 vdd vss
* reset buffer: rst (active high) and rst_nb (active low, buffered)
Nr1_n rst rst_n vss vss nmos_lvt l=20n nfin=1
Nr1_p rst rst_n vdd vdd pmos_lvt l=20n nfin=1
Nr2_n rst_nb rst vss vss nmos_lvt l=20n nfin=1
Nr2_p rst_nb rst vdd vdd pmos_lvt l=20n nfin=1
* local clock phases of the /2 stage
Nc1_n ckb ck vss vss nmos_lvt l=20n nfin=2
Nc1_p ckb ck vdd vdd pmos_lvt l=20n nfin=2
Nc2_n cki ckb vss vss nmos_lvt l=20n nfin=2
Nc2_p cki ckb vdd vdd pmos_lvt l=20n nfin=2
* /2 toggle: d2 = not q2
* f2: rising-edge flip-flop d2 -> q2
Nf2_t1_n d2 ckb f2_m vss nmos_lvt l=20n nfin=1
Nf2_t1_p d2 cki f2_m vdd pmos_lvt l=20n nfin=1
Nf2_g1_na f2_mb f2_m f2_g1_x vss nmos_lvt l=20n nfin=2
Nf2_g1_nb f2_g1_x rst_nb vss vss nmos_lvt l=20n nfin=2
Nf2_g1_pa f2_mb f2_m vdd vdd pmos_lvt l=20n nfin=1
Nf2_g1_pb f2_mb rst_nb vdd vdd pmos_lvt l=20n nfin=1
Nf2_g2_na q2 f2_s vss vss nmos_lvt l=20n nfin=2
Nf2_g2_nb q2 rst vss vss nmos_lvt l=20n nfin=2
Nf2_g2_pa f2_g2_x f2_s vdd vdd pmos_lvt l=20n nfin=2
Nf2_g2_pb q2 rst f2_g2_x vdd pmos_lvt l=20n nfin=2
Nf2_i2_n f2_mk f2_mb vss vss nmos_lvt l=20n nfin=1
Nf2_i2_p f2_mk f2_mb vdd vdd pmos_lvt l=20n nfin=1
Nf2_t2_n f2_mk cki f2_m vss nmos_lvt l=20n nfin=1
Nf2_t2_p f2_mk ckb f2_m vdd pmos_lvt l=20n nfin=1
Nf2_t3_n f2_mb cki f2_s vss nmos_lvt l=20n nfin=1
Nf2_t3_p f2_mb ckb f2_s vdd pmos_lvt l=20n nfin=1
Nf2_i4_n f2_sk q2 vss vss nmos_lvt l=20n nfin=1
Nf2_i4_p f2_sk q2 vdd vdd pmos_lvt l=20n nfin=1
Nf2_t4_n f2_sk ckb f2_s vss nmos_lvt l=20n nfin=1
Nf2_t4_p f2_sk cki f2_s vdd pmos_lvt l=20n nfin=1
Nf2_fb_n d2 q2 vss vss nmos_lvt l=20n nfin=1
Nf2_fb_p d2 q2 vdd vdd pmos_lvt l=20n nfin=1
* ck2 output buffer (its first stage is also the inverse phase of the /4 stage's clock)
No2a_n ck2b q2 vss vss nmos_lvt l=20n nfin=2
No2a_p ck2b q2 vdd vdd pmos_lvt l=20n nfin=2
No2b_n ck2 ck2b vss vss nmos_lvt l=20n nfin=4
No2b_p ck2 ck2b vdd vdd pmos_lvt l=20n nfin=4
* /4 toggle on rising ck2: d4 = not q4
* f4: rising-edge flip-flop d4 -> q4
Nf4_t1_n d4 ck2b f4_m vss nmos_lvt l=20n nfin=1
Nf4_t1_p d4 ck2 f4_m vdd pmos_lvt l=20n nfin=1
Nf4_g1_na f4_mb f4_m f4_g1_x vss nmos_lvt l=20n nfin=2
Nf4_g1_nb f4_g1_x rst_nb vss vss nmos_lvt l=20n nfin=2
Nf4_g1_pa f4_mb f4_m vdd vdd pmos_lvt l=20n nfin=1
Nf4_g1_pb f4_mb rst_nb vdd vdd pmos_lvt l=20n nfin=1
Nf4_g2_na q4 f4_s vss vss nmos_lvt l=20n nfin=2
Nf4_g2_nb q4 rst vss vss nmos_lvt l=20n nfin=2
Nf4_g2_pa f4_g2_x f4_s vdd vdd pmos_lvt l=20n nfin=2
Nf4_g2_pb q4 rst f4_g2_x vdd pmos_lvt l=20n nfin=2
Nf4_i2_n f4_mk f4_mb vss vss nmos_lvt l=20n nfin=1
Nf4_i2_p f4_mk f4_mb vdd vdd pmos_lvt l=20n nfin=1
Nf4_t2_n f4_mk ck2 f4_m vss nmos_lvt l=20n nfin=1
Nf4_t2_p f4_mk ck2b f4_m vdd pmos_lvt l=20n nfin=1
Nf4_t3_n f4_mb ck2 f4_s vss nmos_lvt l=20n nfin=1
Nf4_t3_p f4_mb ck2b f4_s vdd pmos_lvt l=20n nfin=1
Nf4_i4_n f4_sk q4 vss vss nmos_lvt l=20n nfin=1
Nf4_i4_p f4_sk q4 vdd vdd pmos_lvt l=20n nfin=1
Nf4_t4_n f4_sk ck2b f4_s vss nmos_lvt l=20n nfin=1
Nf4_t4_p f4_sk ck2 f4_s vdd pmos_lvt l=20n nfin=1
Nf4_fb_n d4 q4 vss vss nmos_lvt l=20n nfin=1
Nf4_fb_p d4 q4 vdd vdd pmos_lvt l=20n nfin=1
* ck4 output buffer
No4a_n ck4b q4 vss vss nmos_lvt l=20n nfin=2
No4a_p ck4b q4 vdd vdd pmos_lvt l=20n nfin=2
No4b_n ck4 ck4b vss vss nmos_lvt l=20n nfin=4
No4b_p ck4 ck4b vdd vdd pmos_lvt l=20n nfin=4
* wire loads of the local nets
Cw_rst rst vss {cwire}
Cw_rst_nb rst_nb vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_cki cki vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_ck2b ck2b vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_ck4b ck4b vss {cwire}
Cw_f2_m f2_m vss {cwire}
Cw_f2_mb f2_mb vss {cwire}
Cw_f2_mk f2_mk vss {cwire}
Cw_f2_s f2_s vss {cwire}
Cw_f2_sk f2_sk vss {cwire}
Cw_f2_g1_x f2_g1_x vss {cwire}
Cw_f2_g2_x f2_g2_x vss {cwire}
Cw_f4_m f4_m vss {cwire}
Cw_f4_mb f4_mb vss {cwire}
Cw_f4_mk f4_mk vss {cwire}
Cw_f4_s f4_s vss {cwire}
Cw_f4_sk f4_sk vss {cwire}
Cw_f4_g1_x f4_g1_x vss {cwire}
Cw_f4_g2_x f4_g2_x vss {cwire}
.ends clk_div

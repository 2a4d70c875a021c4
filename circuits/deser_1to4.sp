* deser_1to4: 1:4 transistor deserialiser of one slicer's decisions
*   (specification: a 1:4 transistor deserialiser per half gives 8 bits at 1.5625 GHz)
* ports : d    full-swing CMOS from the StrongARM's set-reset latch, 6.25 Gb/s, changing
*              20..60 ps after rising ck and held 160 ps; load 0.12 fF (tt)
*         ck   this slicer's buffered clock, 6.25 GHz, -40..+80 ps from buffered ck_i
*              (ck_i 0, ck_ib +80, ck_ea/ck_eb within +-40); load 0.23 fF (tt)
*         ck2 ck4  3.125 / 1.5625 GHz from the one clk_div on buffered ck_i
*         q0..q3  word bits, q0 the earliest; they change after the falling ck4 edge and
*              are stable from 294 ps before to 333 ps after the rising ck4 edge (worst of tt, ss, ff)
*         vdd vss 0.665..0.735 V; 30..32 uA at speed (tt)
* topology (all static transmission-gate master-slave flip-flops, 20 devices each):
*   d -> two inverters -> fa (rising ck): removes the slicer's clock-to-q spread
*     -> fb (falling ck): the bit, half a period later (b)   -> fc (falling ck): previous bit (c)
*     -> fp0, fp1 (falling ck2): the pair b, c into the ck_i domain (the crossing)
*     -> fp2, fp3 (falling ck2): the previous pair
*     -> fw0..fw3 (falling ck4): q0 = fp3, q1 = fp2, q2 = fp1, q3 = fp0
*   The crossing samples b, whose transitions for the four phases leave a gap of about
*   40 ps per bit (160 ps period less the 120 ps phase span); the falling ck2 edge through
*   the local phase inverters lands in it (see the margins below). The word bank on falling
*   ck4 centres q on rising ck4, where the next logic stage takes the word.
* sizes : di1, di2 nfin=1: smallest pin load; their delay moves the first flip-flop's
*              sampling instant to -13..-10, -16..-13, -10..-7 ps from the ck pin edge (tt, ss, ff), which adds
*              to the hold side, where a 20 ps slicer clock-to-q is the short end
*         kd1 (stacked: two nfin=1 lvt in series each side), kd2 nfin=1: ck2 delay that
*              puts the crossing's sampling instant at 12..17, 17..27, 7..16 ps after the falling ck2 pin
*              edge (tt, ss, ff), inside the gap the four phases' b transitions leave
*              (see the design note "deser_1to4: placing the clock-domain crossing")
*         k1..k6 nfin=2 n/p: local clock phases, each driving the transmission gates of
*              three or four flip-flops (12..16 gates of nfin=1)
*         flip-flops nfin=1 throughout (fw0..fw3 output inverter nfin=2 for the q wire
*              and the next stage's input): the tightest setup in the own clock's domain,
*              fa -> fb (half a period), keeps 46 ps of separation at ss
*         lvt throughout: a fanout-of-4 inverter (scratch run, ss) takes 6.3/7.1 ps
*              (fall/rise) in lvt against 7.3/8.0 ps in rvt
* margins (deser_char; setup / hold): separation = data edge to clock pin edge (50 %), worst
*   of the four instances and of d delays 20..60 ps; slack = separation less what the
*   flip-flop needs, from its sampling instant (deser_char's walking-phase deck, both data
*   polarities; fp2 shares the crossing's clock phases; fb and fw print separations only):
*   tt: fa d->ck  sep 98.8/20.0, slack 85.5/29.7; fb a->ck fall sep 55.3/102.4
*       crossing b->ck2 fall sep 0.4/34.4, slack 12.1/17.5; fp2 p0->ck2 slack 288.7/19.6; fw p3->ck4 fall sep 144.4/169.2 ps
*   ss: fa d->ck  sep 99.0/20.0, slack 82.5/32.8; fb a->ck fall sep 46.3/110.8
*       crossing b->ck2 fall sep 0.0/36.2, slack 16.9/9.0; fp2 p0->ck2 slack 278.8/21.9; fw p3->ck4 fall sep 138.4/172.7 ps
*   ff: fa d->ck  sep 99.0/19.7, slack 88.8/26.4; fb a->ck fall sep 60.9/97.3
*       crossing b->ck2 fall sep 0.7/34.8, slack 7.6/18.6; fp2 p0->ck2 slack 292.8/12.6; fw p3->ck4 fall sep 147.8/166.9 ps
.subckt deser_1to4 d ck ck2 ck4 q0 q1 q2 q3 vdd vss
* d input buffer (two inverters: sets the pin load, adds hold margin at the first flop)
Ndi1_n d_b d vss vss nmos_lvt l=20n nfin=1
Ndi1_p d_b d vdd vdd pmos_lvt l=20n nfin=1
Ndi2_n d_i d_b vss vss nmos_lvt l=20n nfin=1
Ndi2_p d_i d_b vdd vdd pmos_lvt l=20n nfin=1
* local phases of the slicer's own clock
Nk1_n ckb ck vss vss nmos_lvt l=20n nfin=2
Nk1_p ckb ck vdd vdd pmos_lvt l=20n nfin=2
Nk2_n cki ckb vss vss nmos_lvt l=20n nfin=2
Nk2_p cki ckb vdd vdd pmos_lvt l=20n nfin=2
* fa: rising-edge flip-flop d_i -> a
Nfa_t1_n d_i ckb fa_m vss nmos_lvt l=20n nfin=1
Nfa_t1_p d_i cki fa_m vdd pmos_lvt l=20n nfin=1
Nfa_i1_n fa_mb fa_m vss vss nmos_lvt l=20n nfin=1
Nfa_i1_p fa_mb fa_m vdd vdd pmos_lvt l=20n nfin=1
Nfa_i2_n fa_mk fa_mb vss vss nmos_lvt l=20n nfin=1
Nfa_i2_p fa_mk fa_mb vdd vdd pmos_lvt l=20n nfin=1
Nfa_t2_n fa_mk cki fa_m vss nmos_lvt l=20n nfin=1
Nfa_t2_p fa_mk ckb fa_m vdd pmos_lvt l=20n nfin=1
Nfa_t3_n fa_mb cki fa_s vss nmos_lvt l=20n nfin=1
Nfa_t3_p fa_mb ckb fa_s vdd pmos_lvt l=20n nfin=1
Nfa_i3_n a fa_s vss vss nmos_lvt l=20n nfin=1
Nfa_i3_p a fa_s vdd vdd pmos_lvt l=20n nfin=1
Nfa_i4_n fa_sk a vss vss nmos_lvt l=20n nfin=1
Nfa_i4_p fa_sk a vdd vdd pmos_lvt l=20n nfin=1
Nfa_t4_n fa_sk ckb fa_s vss nmos_lvt l=20n nfin=1
Nfa_t4_p fa_sk cki fa_s vdd pmos_lvt l=20n nfin=1
* fb: falling-edge flip-flop a -> b
Nfb_t1_n a cki fb_m vss nmos_lvt l=20n nfin=1
Nfb_t1_p a ckb fb_m vdd pmos_lvt l=20n nfin=1
Nfb_i1_n fb_mb fb_m vss vss nmos_lvt l=20n nfin=1
Nfb_i1_p fb_mb fb_m vdd vdd pmos_lvt l=20n nfin=1
Nfb_i2_n fb_mk fb_mb vss vss nmos_lvt l=20n nfin=1
Nfb_i2_p fb_mk fb_mb vdd vdd pmos_lvt l=20n nfin=1
Nfb_t2_n fb_mk ckb fb_m vss nmos_lvt l=20n nfin=1
Nfb_t2_p fb_mk cki fb_m vdd pmos_lvt l=20n nfin=1
Nfb_t3_n fb_mb ckb fb_s vss nmos_lvt l=20n nfin=1
Nfb_t3_p fb_mb cki fb_s vdd pmos_lvt l=20n nfin=1
Nfb_i3_n b fb_s vss vss nmos_lvt l=20n nfin=1
Nfb_i3_p b fb_s vdd vdd pmos_lvt l=20n nfin=1
Nfb_i4_n fb_sk b vss vss nmos_lvt l=20n nfin=1
Nfb_i4_p fb_sk b vdd vdd pmos_lvt l=20n nfin=1
Nfb_t4_n fb_sk cki fb_s vss nmos_lvt l=20n nfin=1
Nfb_t4_p fb_sk ckb fb_s vdd pmos_lvt l=20n nfin=1
* fc: falling-edge flip-flop b -> c
Nfc_t1_n b cki fc_m vss nmos_lvt l=20n nfin=1
Nfc_t1_p b ckb fc_m vdd pmos_lvt l=20n nfin=1
Nfc_i1_n fc_mb fc_m vss vss nmos_lvt l=20n nfin=1
Nfc_i1_p fc_mb fc_m vdd vdd pmos_lvt l=20n nfin=1
Nfc_i2_n fc_mk fc_mb vss vss nmos_lvt l=20n nfin=1
Nfc_i2_p fc_mk fc_mb vdd vdd pmos_lvt l=20n nfin=1
Nfc_t2_n fc_mk ckb fc_m vss nmos_lvt l=20n nfin=1
Nfc_t2_p fc_mk cki fc_m vdd pmos_lvt l=20n nfin=1
Nfc_t3_n fc_mb ckb fc_s vss nmos_lvt l=20n nfin=1
Nfc_t3_p fc_mb cki fc_s vdd pmos_lvt l=20n nfin=1
Nfc_i3_n c fc_s vss vss nmos_lvt l=20n nfin=1
Nfc_i3_p c fc_s vdd vdd pmos_lvt l=20n nfin=1
Nfc_i4_n fc_sk c vss vss nmos_lvt l=20n nfin=1
Nfc_i4_p fc_sk c vdd vdd pmos_lvt l=20n nfin=1
Nfc_t4_n fc_sk cki fc_s vss nmos_lvt l=20n nfin=1
Nfc_t4_p fc_sk ckb fc_s vdd pmos_lvt l=20n nfin=1
* ck2 delay: a stacked inverter (each device two nfin=1 lvt in series) and an inverter
Nkd1_n1 c2d1 ck2 kd1_xn vss nmos_lvt l=20n nfin=1
Nkd1_n2 kd1_xn ck2 vss vss nmos_lvt l=20n nfin=1
Nkd1_p1 c2d1 ck2 kd1_xp vdd pmos_lvt l=20n nfin=1
Nkd1_p2 kd1_xp ck2 vdd vdd pmos_lvt l=20n nfin=1
Nkd2_n c2d2 c2d1 vss vss nmos_lvt l=20n nfin=1
Nkd2_p c2d2 c2d1 vdd vdd pmos_lvt l=20n nfin=1
* local phases of ck2
Nk3_n c2b c2d2 vss vss nmos_lvt l=20n nfin=2
Nk3_p c2b c2d2 vdd vdd pmos_lvt l=20n nfin=2
Nk4_n c2i c2b vss vss nmos_lvt l=20n nfin=2
Nk4_p c2i c2b vdd vdd pmos_lvt l=20n nfin=2
* fp0: falling-edge flip-flop b -> p0
Nfp0_t1_n b c2i fp0_m vss nmos_lvt l=20n nfin=1
Nfp0_t1_p b c2b fp0_m vdd pmos_lvt l=20n nfin=1
Nfp0_i1_n fp0_mb fp0_m vss vss nmos_lvt l=20n nfin=1
Nfp0_i1_p fp0_mb fp0_m vdd vdd pmos_lvt l=20n nfin=1
Nfp0_i2_n fp0_mk fp0_mb vss vss nmos_lvt l=20n nfin=1
Nfp0_i2_p fp0_mk fp0_mb vdd vdd pmos_lvt l=20n nfin=1
Nfp0_t2_n fp0_mk c2b fp0_m vss nmos_lvt l=20n nfin=1
Nfp0_t2_p fp0_mk c2i fp0_m vdd pmos_lvt l=20n nfin=1
Nfp0_t3_n fp0_mb c2b fp0_s vss nmos_lvt l=20n nfin=1
Nfp0_t3_p fp0_mb c2i fp0_s vdd pmos_lvt l=20n nfin=1
Nfp0_i3_n p0 fp0_s vss vss nmos_lvt l=20n nfin=1
Nfp0_i3_p p0 fp0_s vdd vdd pmos_lvt l=20n nfin=1
Nfp0_i4_n fp0_sk p0 vss vss nmos_lvt l=20n nfin=1
Nfp0_i4_p fp0_sk p0 vdd vdd pmos_lvt l=20n nfin=1
Nfp0_t4_n fp0_sk c2i fp0_s vss nmos_lvt l=20n nfin=1
Nfp0_t4_p fp0_sk c2b fp0_s vdd pmos_lvt l=20n nfin=1
* fp1: falling-edge flip-flop c -> p1
Nfp1_t1_n c c2i fp1_m vss nmos_lvt l=20n nfin=1
Nfp1_t1_p c c2b fp1_m vdd pmos_lvt l=20n nfin=1
Nfp1_i1_n fp1_mb fp1_m vss vss nmos_lvt l=20n nfin=1
Nfp1_i1_p fp1_mb fp1_m vdd vdd pmos_lvt l=20n nfin=1
Nfp1_i2_n fp1_mk fp1_mb vss vss nmos_lvt l=20n nfin=1
Nfp1_i2_p fp1_mk fp1_mb vdd vdd pmos_lvt l=20n nfin=1
Nfp1_t2_n fp1_mk c2b fp1_m vss nmos_lvt l=20n nfin=1
Nfp1_t2_p fp1_mk c2i fp1_m vdd pmos_lvt l=20n nfin=1
Nfp1_t3_n fp1_mb c2b fp1_s vss nmos_lvt l=20n nfin=1
Nfp1_t3_p fp1_mb c2i fp1_s vdd pmos_lvt l=20n nfin=1
Nfp1_i3_n p1 fp1_s vss vss nmos_lvt l=20n nfin=1
Nfp1_i3_p p1 fp1_s vdd vdd pmos_lvt l=20n nfin=1
Nfp1_i4_n fp1_sk p1 vss vss nmos_lvt l=20n nfin=1
Nfp1_i4_p fp1_sk p1 vdd vdd pmos_lvt l=20n nfin=1
Nfp1_t4_n fp1_sk c2i fp1_s vss nmos_lvt l=20n nfin=1
Nfp1_t4_p fp1_sk c2b fp1_s vdd pmos_lvt l=20n nfin=1
* fp2: falling-edge flip-flop p0 -> p2
Nfp2_t1_n p0 c2i fp2_m vss nmos_lvt l=20n nfin=1
Nfp2_t1_p p0 c2b fp2_m vdd pmos_lvt l=20n nfin=1
Nfp2_i1_n fp2_mb fp2_m vss vss nmos_lvt l=20n nfin=1
Nfp2_i1_p fp2_mb fp2_m vdd vdd pmos_lvt l=20n nfin=1
Nfp2_i2_n fp2_mk fp2_mb vss vss nmos_lvt l=20n nfin=1
Nfp2_i2_p fp2_mk fp2_mb vdd vdd pmos_lvt l=20n nfin=1
Nfp2_t2_n fp2_mk c2b fp2_m vss nmos_lvt l=20n nfin=1
Nfp2_t2_p fp2_mk c2i fp2_m vdd pmos_lvt l=20n nfin=1
Nfp2_t3_n fp2_mb c2b fp2_s vss nmos_lvt l=20n nfin=1
Nfp2_t3_p fp2_mb c2i fp2_s vdd pmos_lvt l=20n nfin=1
Nfp2_i3_n p2 fp2_s vss vss nmos_lvt l=20n nfin=1
Nfp2_i3_p p2 fp2_s vdd vdd pmos_lvt l=20n nfin=1
Nfp2_i4_n fp2_sk p2 vss vss nmos_lvt l=20n nfin=1
Nfp2_i4_p fp2_sk p2 vdd vdd pmos_lvt l=20n nfin=1
Nfp2_t4_n fp2_sk c2i fp2_s vss nmos_lvt l=20n nfin=1
Nfp2_t4_p fp2_sk c2b fp2_s vdd pmos_lvt l=20n nfin=1
* fp3: falling-edge flip-flop p1 -> p3
Nfp3_t1_n p1 c2i fp3_m vss nmos_lvt l=20n nfin=1
Nfp3_t1_p p1 c2b fp3_m vdd pmos_lvt l=20n nfin=1
Nfp3_i1_n fp3_mb fp3_m vss vss nmos_lvt l=20n nfin=1
Nfp3_i1_p fp3_mb fp3_m vdd vdd pmos_lvt l=20n nfin=1
Nfp3_i2_n fp3_mk fp3_mb vss vss nmos_lvt l=20n nfin=1
Nfp3_i2_p fp3_mk fp3_mb vdd vdd pmos_lvt l=20n nfin=1
Nfp3_t2_n fp3_mk c2b fp3_m vss nmos_lvt l=20n nfin=1
Nfp3_t2_p fp3_mk c2i fp3_m vdd pmos_lvt l=20n nfin=1
Nfp3_t3_n fp3_mb c2b fp3_s vss nmos_lvt l=20n nfin=1
Nfp3_t3_p fp3_mb c2i fp3_s vdd pmos_lvt l=20n nfin=1
Nfp3_i3_n p3 fp3_s vss vss nmos_lvt l=20n nfin=1
Nfp3_i3_p p3 fp3_s vdd vdd pmos_lvt l=20n nfin=1
Nfp3_i4_n fp3_sk p3 vss vss nmos_lvt l=20n nfin=1
Nfp3_i4_p fp3_sk p3 vdd vdd pmos_lvt l=20n nfin=1
Nfp3_t4_n fp3_sk c2i fp3_s vss nmos_lvt l=20n nfin=1
Nfp3_t4_p fp3_sk c2b fp3_s vdd pmos_lvt l=20n nfin=1
* local phases of ck4
Nk5_n c4b ck4 vss vss nmos_lvt l=20n nfin=2
Nk5_p c4b ck4 vdd vdd pmos_lvt l=20n nfin=2
Nk6_n c4i c4b vss vss nmos_lvt l=20n nfin=2
Nk6_p c4i c4b vdd vdd pmos_lvt l=20n nfin=2
* fw0: falling-edge flip-flop p3 -> q0
Nfw0_t1_n p3 c4i fw0_m vss nmos_lvt l=20n nfin=1
Nfw0_t1_p p3 c4b fw0_m vdd pmos_lvt l=20n nfin=1
Nfw0_i1_n fw0_mb fw0_m vss vss nmos_lvt l=20n nfin=1
Nfw0_i1_p fw0_mb fw0_m vdd vdd pmos_lvt l=20n nfin=1
Nfw0_i2_n fw0_mk fw0_mb vss vss nmos_lvt l=20n nfin=1
Nfw0_i2_p fw0_mk fw0_mb vdd vdd pmos_lvt l=20n nfin=1
Nfw0_t2_n fw0_mk c4b fw0_m vss nmos_lvt l=20n nfin=1
Nfw0_t2_p fw0_mk c4i fw0_m vdd pmos_lvt l=20n nfin=1
Nfw0_t3_n fw0_mb c4b fw0_s vss nmos_lvt l=20n nfin=1
Nfw0_t3_p fw0_mb c4i fw0_s vdd pmos_lvt l=20n nfin=1
Nfw0_i3_n q0 fw0_s vss vss nmos_lvt l=20n nfin=2
Nfw0_i3_p q0 fw0_s vdd vdd pmos_lvt l=20n nfin=2
Nfw0_i4_n fw0_sk q0 vss vss nmos_lvt l=20n nfin=1
Nfw0_i4_p fw0_sk q0 vdd vdd pmos_lvt l=20n nfin=1
Nfw0_t4_n fw0_sk c4i fw0_s vss nmos_lvt l=20n nfin=1
Nfw0_t4_p fw0_sk c4b fw0_s vdd pmos_lvt l=20n nfin=1
* fw1: falling-edge flip-flop p2 -> q1
Nfw1_t1_n p2 c4i fw1_m vss nmos_lvt l=20n nfin=1
Nfw1_t1_p p2 c4b fw1_m vdd pmos_lvt l=20n nfin=1
Nfw1_i1_n fw1_mb fw1_m vss vss nmos_lvt l=20n nfin=1
Nfw1_i1_p fw1_mb fw1_m vdd vdd pmos_lvt l=20n nfin=1
Nfw1_i2_n fw1_mk fw1_mb vss vss nmos_lvt l=20n nfin=1
Nfw1_i2_p fw1_mk fw1_mb vdd vdd pmos_lvt l=20n nfin=1
Nfw1_t2_n fw1_mk c4b fw1_m vss nmos_lvt l=20n nfin=1
Nfw1_t2_p fw1_mk c4i fw1_m vdd pmos_lvt l=20n nfin=1
Nfw1_t3_n fw1_mb c4b fw1_s vss nmos_lvt l=20n nfin=1
Nfw1_t3_p fw1_mb c4i fw1_s vdd pmos_lvt l=20n nfin=1
Nfw1_i3_n q1 fw1_s vss vss nmos_lvt l=20n nfin=2
Nfw1_i3_p q1 fw1_s vdd vdd pmos_lvt l=20n nfin=2
Nfw1_i4_n fw1_sk q1 vss vss nmos_lvt l=20n nfin=1
Nfw1_i4_p fw1_sk q1 vdd vdd pmos_lvt l=20n nfin=1
Nfw1_t4_n fw1_sk c4i fw1_s vss nmos_lvt l=20n nfin=1
Nfw1_t4_p fw1_sk c4b fw1_s vdd pmos_lvt l=20n nfin=1
* fw2: falling-edge flip-flop p1 -> q2
Nfw2_t1_n p1 c4i fw2_m vss nmos_lvt l=20n nfin=1
Nfw2_t1_p p1 c4b fw2_m vdd pmos_lvt l=20n nfin=1
Nfw2_i1_n fw2_mb fw2_m vss vss nmos_lvt l=20n nfin=1
Nfw2_i1_p fw2_mb fw2_m vdd vdd pmos_lvt l=20n nfin=1
Nfw2_i2_n fw2_mk fw2_mb vss vss nmos_lvt l=20n nfin=1
Nfw2_i2_p fw2_mk fw2_mb vdd vdd pmos_lvt l=20n nfin=1
Nfw2_t2_n fw2_mk c4b fw2_m vss nmos_lvt l=20n nfin=1
Nfw2_t2_p fw2_mk c4i fw2_m vdd pmos_lvt l=20n nfin=1
Nfw2_t3_n fw2_mb c4b fw2_s vss nmos_lvt l=20n nfin=1
Nfw2_t3_p fw2_mb c4i fw2_s vdd pmos_lvt l=20n nfin=1
Nfw2_i3_n q2 fw2_s vss vss nmos_lvt l=20n nfin=2
Nfw2_i3_p q2 fw2_s vdd vdd pmos_lvt l=20n nfin=2
Nfw2_i4_n fw2_sk q2 vss vss nmos_lvt l=20n nfin=1
Nfw2_i4_p fw2_sk q2 vdd vdd pmos_lvt l=20n nfin=1
Nfw2_t4_n fw2_sk c4i fw2_s vss nmos_lvt l=20n nfin=1
Nfw2_t4_p fw2_sk c4b fw2_s vdd pmos_lvt l=20n nfin=1
* fw3: falling-edge flip-flop p0 -> q3
Nfw3_t1_n p0 c4i fw3_m vss nmos_lvt l=20n nfin=1
Nfw3_t1_p p0 c4b fw3_m vdd pmos_lvt l=20n nfin=1
Nfw3_i1_n fw3_mb fw3_m vss vss nmos_lvt l=20n nfin=1
Nfw3_i1_p fw3_mb fw3_m vdd vdd pmos_lvt l=20n nfin=1
Nfw3_i2_n fw3_mk fw3_mb vss vss nmos_lvt l=20n nfin=1
Nfw3_i2_p fw3_mk fw3_mb vdd vdd pmos_lvt l=20n nfin=1
Nfw3_t2_n fw3_mk c4b fw3_m vss nmos_lvt l=20n nfin=1
Nfw3_t2_p fw3_mk c4i fw3_m vdd pmos_lvt l=20n nfin=1
Nfw3_t3_n fw3_mb c4b fw3_s vss nmos_lvt l=20n nfin=1
Nfw3_t3_p fw3_mb c4i fw3_s vdd pmos_lvt l=20n nfin=1
Nfw3_i3_n q3 fw3_s vss vss nmos_lvt l=20n nfin=2
Nfw3_i3_p q3 fw3_s vdd vdd pmos_lvt l=20n nfin=2
Nfw3_i4_n fw3_sk q3 vss vss nmos_lvt l=20n nfin=1
Nfw3_i4_p fw3_sk q3 vdd vdd pmos_lvt l=20n nfin=1
Nfw3_t4_n fw3_sk c4i fw3_s vss nmos_lvt l=20n nfin=1
Nfw3_t4_p fw3_sk c4b fw3_s vdd pmos_lvt l=20n nfin=1
* wire loads of the local nets
Cw_d_b d_b vss {cwire}
Cw_d_i d_i vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_cki cki vss {cwire}
Cw_fa_m fa_m vss {cwire}
Cw_fa_mb fa_mb vss {cwire}
Cw_fa_mk fa_mk vss {cwire}
Cw_fa_s fa_s vss {cwire}
Cw_fa_sk fa_sk vss {cwire}
Cw_a a vss {cwire}
Cw_fb_m fb_m vss {cwire}
Cw_fb_mb fb_mb vss {cwire}
Cw_fb_mk fb_mk vss {cwire}
Cw_fb_s fb_s vss {cwire}
Cw_fb_sk fb_sk vss {cwire}
Cw_b b vss {cwire}
Cw_fc_m fc_m vss {cwire}
Cw_fc_mb fc_mb vss {cwire}
Cw_fc_mk fc_mk vss {cwire}
Cw_fc_s fc_s vss {cwire}
Cw_fc_sk fc_sk vss {cwire}
Cw_c c vss {cwire}
Cw_c2d1 c2d1 vss {cwire}
Cw_c2d2 c2d2 vss {cwire}
Cw_kd1_xn kd1_xn vss {cwire}
Cw_kd1_xp kd1_xp vss {cwire}
Cw_c2b c2b vss {cwire}
Cw_c2i c2i vss {cwire}
Cw_fp0_m fp0_m vss {cwire}
Cw_fp0_mb fp0_mb vss {cwire}
Cw_fp0_mk fp0_mk vss {cwire}
Cw_fp0_s fp0_s vss {cwire}
Cw_fp0_sk fp0_sk vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_fp1_m fp1_m vss {cwire}
Cw_fp1_mb fp1_mb vss {cwire}
Cw_fp1_mk fp1_mk vss {cwire}
Cw_fp1_s fp1_s vss {cwire}
Cw_fp1_sk fp1_sk vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_fp2_m fp2_m vss {cwire}
Cw_fp2_mb fp2_mb vss {cwire}
Cw_fp2_mk fp2_mk vss {cwire}
Cw_fp2_s fp2_s vss {cwire}
Cw_fp2_sk fp2_sk vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_fp3_m fp3_m vss {cwire}
Cw_fp3_mb fp3_mb vss {cwire}
Cw_fp3_mk fp3_mk vss {cwire}
Cw_fp3_s fp3_s vss {cwire}
Cw_fp3_sk fp3_sk vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_c4b c4b vss {cwire}
Cw_c4i c4i vss {cwire}
Cw_fw0_m fw0_m vss {cwire}
Cw_fw0_mb fw0_mb vss {cwire}
Cw_fw0_mk fw0_mk vss {cwire}
Cw_fw0_s fw0_s vss {cwire}
Cw_fw0_sk fw0_sk vss {cwire}
Cw_fw1_m fw1_m vss {cwire}
Cw_fw1_mb fw1_mb vss {cwire}
Cw_fw1_mk fw1_mk vss {cwire}
Cw_fw1_s fw1_s vss {cwire}
Cw_fw1_sk fw1_sk vss {cwire}
Cw_fw2_m fw2_m vss {cwire}
Cw_fw2_mb fw2_mb vss {cwire}
Cw_fw2_mk fw2_mk vss {cwire}
Cw_fw2_s fw2_s vss {cwire}
Cw_fw2_sk fw2_sk vss {cwire}
Cw_fw3_m fw3_m vss {cwire}
Cw_fw3_mb fw3_mb vss {cwire}
Cw_fw3_mk fw3_mk vss {cwire}
Cw_fw3_s fw3_s vss {cwire}
Cw_fw3_sk fw3_sk vss {cwire}
.ends deser_1to4

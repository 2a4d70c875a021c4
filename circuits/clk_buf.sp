* clk_buf: non-inverting CMOS clock buffer, one bench clock phase to its slicer
*   (specification: clocking is half rate from bench quadrature at 6.25 GHz; in the slice
*   the data phases ck_i and ck_ib are 180 degrees apart, the error phases interpolated)
* ports : ck_in  6.25 GHz rail-to-rail bench phase, 15 ps 20-80 % edges behind 50 ohm;
*                input load 0.23 fF (deser_char, tt)
*         ck_out same phase, delayed 21.1 ps (tt); drives one StrongARM ck (3 fF stand-in
*                + wire) and one deser_1to4 ck (0.23 fF), or the ck of clk_div
*         vdd vss 0.665..0.735 V
* topology: four static inverters in a chain, fanout about 1.6 a stage (2 -> 3 -> 5 -> 8 fins);
*         an even count keeps the phase; a rising output edge is set by the fall of stages
*         1 and 3 and the rise of 2 and 4 (and the reverse), so that nmos/pmos strength
*         differences cancel in the duty cycle.
* sizes : Nb4 nfin=8 n/p: 10-90 % edge at the slicer 10.6 ps (tt), 15.7 ps (ss),
*                 7.9 ps (ff) into the 3 fF slicer stand-in and one deser ck: the 15 ps aim
*                 is met at tt and ff, not at ss (design note "clk_buf: rising edge at ss just
*                 over the aim"); duty 50.4 % (tt), 50.1 % (ss), 50.6 % (ff) (deser_char)
*         Nb1 nfin=2 n/p: small input (0.23 fF: with the 50 ohm source, an RC of
*                 about 0.01 ps against the 25 ps input ramp)
*         Nb2 nfin=3, Nb3 nfin=5: taper between them; lvt throughout: a fanout-of-4
*                 inverter (scratch run, ss) takes 6.3/7.1 ps (fall/rise) in lvt, 7.3/8.0 in rvt
*         n and p of equal fin count: the same lvt inverter rises 11 % slower than it
*                 falls (5.6/5.1 ps, tt); the even chain cancels most of it
* current: 26.4 uA from vdd at 6.25 GHz (tt): mean of the bench's five buffers (131.9 uA),
*         four with a slicer stand-in and a deser ck, one with the clk_div ck
.subckt clk_buf ck_in ck_out vdd vss
* four-inverter chain, taper about 1.6 a stage
Nb1_n ck_n1 ck_in vss vss nmos_lvt l=20n nfin=2
Nb1_p ck_n1 ck_in vdd vdd pmos_lvt l=20n nfin=2
Nb2_n ck_n2 ck_n1 vss vss nmos_lvt l=20n nfin=3
Nb2_p ck_n2 ck_n1 vdd vdd pmos_lvt l=20n nfin=3
Nb3_n ck_n3 ck_n2 vss vss nmos_lvt l=20n nfin=5
Nb3_p ck_n3 ck_n2 vdd vdd pmos_lvt l=20n nfin=5
Nb4_n ck_out ck_n3 vss vss nmos_lvt l=20n nfin=8
Nb4_p ck_out ck_n3 vdd vdd pmos_lvt l=20n nfin=8
* wire loads of the local nets
Cw_ck_n1 ck_n1 vss {cwire}
Cw_ck_n2 ck_n2 vss {cwire}
Cw_ck_n3 ck_n3 vss {cwire}
.ends clk_buf

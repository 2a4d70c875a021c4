* dfe_tap: the one-tap DFE's tap, a current summed into a strongarm's integration
*   (specification: the later work, a one-tap DFE; the limits' DFE mode: its range, step and
*    loop slack are the bench dfe's rows)
* ports : di_n di_p   the strongarm's integrating nodes (its ports of those names: in_p
*                      discharges di_n); the tap's current lands on them while ck is high
*         fb_p fb_n    the OTHER half's decision, that strongarm's q_p / q_n (full-swing CMOS),
*                      each into one inverter here: gp = not fb_n drives the pair's device on
*                      di_p, gn = not fb_p the one on di_n.  A previous decision 1 discharges di_p,
*                      which reads as an input of the opposite sign: it RAISES this slicer's
*                      trip point, i.e. the tap subtracts h x sign(previous decision)
*         ck           this slicer's clock (its clk_buf's output): the tail conducts while high
*         c0..c4       the tap code, magnitude only, 0..31, bit 0 the LSB; static CMOS logic
*                      outputs shared by the four slicers' taps, each into two inverters here
*                      (the benches drive each line through trimlines.R_LINE from its rail);
*                      code 0: no path to vss, no tail current: the tap is off
*         vdd vss      0.665..0.735 V (the inverters and the reset devices)
* topology: for each bit k, 2^k unit cells in parallel (drawn here as one device of 2^k fins a
*         position, each net's wire load 2^k cwire, one unit cell's each): a code switch a side
*         (di_p / di_n -> xp / xn, gate the bit's local line cd), the pair (xp -> s on gp, xn -> s
*         on gn), the clocked tail device (s -> e on ck) and a code device (e -> vss on cd); a
*         PMOS a side resets xp / xn to vdd while ck is low.  Local drivers: two inverters on
*         each code line (cb = not c, cd = c), two on the feedback (gp, gn).
*         In the slice (the DFE lane, later; not in rx_slice.sp yet): data_e's tap from data_o's
*         decision (so_p / so_n), data_o's from data_e's (se_p / se_n), err_a's and err_b's from
*         data_o's (they decide the even bits, as data_e does), so that the error slicers
*         measure the equalised eye; each tap on its own slicer's clock and integrating nodes.
*         The error slicers' taps settle one settle time after data_o's clock edge, i.e. the
*         loop's slack before data_e's edge (the bench dfe: err_settle_phase_min): an error
*         slicer at interpolator code p (UI/64 each, relative to ck_i) decides on a settled tap
*         from p >= -(slack)/UI x 64 on; earlier phases see the tap unsettled, i.e. partly the
*         decision of two bits earlier.
* why a direct-feedback tap and not a loop-unrolled pair (two slicers a half at +-h, the
*         decision chosen by the previous one): devices, the tap's 64 against a second
*         strongarm (79) a half, each with a threshold of its own, and a selection after them;
*         energy, a current only while ck is high and the reset of its own nodes, against a
*         second slicer's decision every cycle (3.7 fJ at tt, the strongarm's header) and its
*         threshold (not measured here: the DFE lane's energy row will); the loop, within one
*         UI at ss with margin and at twice the floorplan's feedback wire (figures below);
*         and the CTLE-only mode, which keeps its slicers unchanged with the tap at code 0:
*         no tail current, and by symmetry no trip-point shift (h(0) below).  The cost: the
*         code switches' drains on both integrating nodes at every code (2 x 31 fins, the same
*         on both sides), a load the strongarm's own figures do not include.
* sizes : the unit cell: rvt 1 fin for the code switches, the pair and the clocked device, lvt 3
*           fins for the code device below it, so that 31 units reach past the specification's
*           60 mV at the weakest corner with a step under its 4 mV at the strongest (the bench's
*           table below).  With 2 fins below, the bench read 59.2 mV at ss for code 31 (its
*           pilot, by hand on da0935d) against 70.4 mV in the static design run below: the
*           bench's other half deciding every cycle, on the same thr_dac, costs some 18 %.  Design runs by hand
*           (a static previous decision through 1 kohm, the code lines on 2 kohm; notes: the DFE
*           tap's unit strength): one rvt fin in a stack of three weighed 9 to 13 mV; without the
*           code device below, 132 mV at ss with steps of 5.6 mV; one rvt fin below, 65.3 / 72.4 /
*           84.5 mV at ss / tt / ff with stiff code lines; lvt 1 fin with the local drivers at a
*           third of their load, 43.4 mV at tt; lvt 2 fins with the drivers below, 70.4 / 80.4 /
*           about 97 mV (ss / tt / ff).  Stacks of clocked devices left nodes floating while ck is
*           low, and stacks on vdd or on the code line did not weigh their fins.
*         bit k = 2^k unit cells, each net's wire load 2^k cwire: with one cwire a net whatever
*           the bit's size, bits 0 to 4 weighed 4.1 to 5.9 mV a fin; as unit cells, bits 0 to 3
*           alone 3.80, 7.60, 15.22, 30.90 mV (notes: the DFE tap's unit strength)
*         code switches at the top of each side: with the code device at the bottom alone, the
*           pair's on side joined 31 fins of the tail's nets to its integrating node at every
*           code, and code 0 read -45.9 mV (notes: the DFE tap's shift at code 0)
*         reset PMOS of xp / xn, lvt 1, 1, 1, 2, 4 fins (bits 0 to 4), gate ck: without them xp / xn
*           came back through the code switch from the integrating node, slowly, and at high
*           codes the slicer's decision alternated at a fixed input (notes: the DFE tap's
*           own-decision memory); with them, none in the same runs
*         code line drivers: 1, 1, 2, 4, 8 fins on the logic's line, then 4, 4, 8, 16, 32 fins
*           into the bit's two code switches and its code device (3 x 2^k fins): every code
*           switch is off while ck is low (xp at vdd) and takes its channel's charge from its
*           gate when it turns on, so a weak line sags: on 2 kohm alone bits 3 and 4 fell short
*           (code 16 34.8 mV, 3 mV a code below it), with second stages of 1, 1, 2, 4, 8 fins code
*           31 read 43.4 mV and with these 60.9 mV, against 70.0 mV on stiff lines (tt, the code
*           device lvt 1 fin)
*         feedback inverters lvt 4 fins n and p: each drives the 31 fins of its side of the pair
*           (about 1.4 fF with the wire); the other half's q sees 8 fins a tap, so that data_o's q
*           with three taps, the deserialiser's input and its wires (cw_slicer_q + cw_dfe_fb)
*           turns in a few ps behind the strongarm's 3-fin output inverter
* figures: FIGURES_PENDING
.subckt dfe_tap di_n di_p fb_p fb_n ck c0 c1 c2 c3 c4 vdd vss
* input inverters: gp = not fb_n (the pair's gate on di_p's side), gn = not fb_p
Ngp_n gp fb_n vss vss nmos_lvt l=20n nfin=4
Ngp_p gp fb_n vdd vdd pmos_lvt l=20n nfin=4
Ngn_n gn fb_p vss vss nmos_lvt l=20n nfin=4
Ngn_p gn fb_p vdd vdd pmos_lvt l=20n nfin=4
* bit 0: 1 unit(s)
* its code line's local drivers: cb0 = not c0, cd0 = c0
Nd0a cb0 c0 vdd vdd pmos_lvt l=20n nfin=1
Nd0b cb0 c0 vss vss nmos_lvt l=20n nfin=1
Nd0c cd0 cb0 vdd vdd pmos_lvt l=20n nfin=4
Nd0d cd0 cb0 vss vss nmos_lvt l=20n nfin=4
* code switches (one a side), the pair, the clocked tail and the code devices below it
Ncp0 di_p cd0 xp0 vss nmos_rvt l=20n nfin=1
Ncn0 di_n cd0 xn0 vss nmos_rvt l=20n nfin=1
Np0 xp0 gp s0 vss nmos_rvt l=20n nfin=1
Nn0 xn0 gn s0 vss nmos_rvt l=20n nfin=1
Nk0 s0 ck e0_0 vss nmos_rvt l=20n nfin=1
Nb0_0 e0_0 cd0 vss vss nmos_lvt l=20n nfin=3
* reset of the nodes between the code switches and the pair while ck is low
Nrp0 xp0 ck vdd vdd pmos_lvt l=20n nfin=1
Nrn0 xn0 ck vdd vdd pmos_lvt l=20n nfin=1
* bit 1: 2 unit(s)
* its code line's local drivers: cb1 = not c1, cd1 = c1
Nd1a cb1 c1 vdd vdd pmos_lvt l=20n nfin=1
Nd1b cb1 c1 vss vss nmos_lvt l=20n nfin=1
Nd1c cd1 cb1 vdd vdd pmos_lvt l=20n nfin=4
Nd1d cd1 cb1 vss vss nmos_lvt l=20n nfin=4
* code switches (one a side), the pair, the clocked tail and the code devices below it
Ncp1 di_p cd1 xp1 vss nmos_rvt l=20n nfin=2
Ncn1 di_n cd1 xn1 vss nmos_rvt l=20n nfin=2
Np1 xp1 gp s1 vss nmos_rvt l=20n nfin=2
Nn1 xn1 gn s1 vss nmos_rvt l=20n nfin=2
Nk1 s1 ck e1_0 vss nmos_rvt l=20n nfin=2
Nb1_0 e1_0 cd1 vss vss nmos_lvt l=20n nfin=6
* reset of the nodes between the code switches and the pair while ck is low
Nrp1 xp1 ck vdd vdd pmos_lvt l=20n nfin=1
Nrn1 xn1 ck vdd vdd pmos_lvt l=20n nfin=1
* bit 2: 4 unit(s)
* its code line's local drivers: cb2 = not c2, cd2 = c2
Nd2a cb2 c2 vdd vdd pmos_lvt l=20n nfin=2
Nd2b cb2 c2 vss vss nmos_lvt l=20n nfin=2
Nd2c cd2 cb2 vdd vdd pmos_lvt l=20n nfin=8
Nd2d cd2 cb2 vss vss nmos_lvt l=20n nfin=8
* code switches (one a side), the pair, the clocked tail and the code devices below it
Ncp2 di_p cd2 xp2 vss nmos_rvt l=20n nfin=4
Ncn2 di_n cd2 xn2 vss nmos_rvt l=20n nfin=4
Np2 xp2 gp s2 vss nmos_rvt l=20n nfin=4
Nn2 xn2 gn s2 vss nmos_rvt l=20n nfin=4
Nk2 s2 ck e2_0 vss nmos_rvt l=20n nfin=4
Nb2_0 e2_0 cd2 vss vss nmos_lvt l=20n nfin=12
* reset of the nodes between the code switches and the pair while ck is low
Nrp2 xp2 ck vdd vdd pmos_lvt l=20n nfin=1
Nrn2 xn2 ck vdd vdd pmos_lvt l=20n nfin=1
* bit 3: 8 unit(s)
* its code line's local drivers: cb3 = not c3, cd3 = c3
Nd3a cb3 c3 vdd vdd pmos_lvt l=20n nfin=4
Nd3b cb3 c3 vss vss nmos_lvt l=20n nfin=4
Nd3c cd3 cb3 vdd vdd pmos_lvt l=20n nfin=16
Nd3d cd3 cb3 vss vss nmos_lvt l=20n nfin=16
* code switches (one a side), the pair, the clocked tail and the code devices below it
Ncp3 di_p cd3 xp3 vss nmos_rvt l=20n nfin=8
Ncn3 di_n cd3 xn3 vss nmos_rvt l=20n nfin=8
Np3 xp3 gp s3 vss nmos_rvt l=20n nfin=8
Nn3 xn3 gn s3 vss nmos_rvt l=20n nfin=8
Nk3 s3 ck e3_0 vss nmos_rvt l=20n nfin=8
Nb3_0 e3_0 cd3 vss vss nmos_lvt l=20n nfin=24
* reset of the nodes between the code switches and the pair while ck is low
Nrp3 xp3 ck vdd vdd pmos_lvt l=20n nfin=2
Nrn3 xn3 ck vdd vdd pmos_lvt l=20n nfin=2
* bit 4: 16 unit(s)
* its code line's local drivers: cb4 = not c4, cd4 = c4
Nd4a cb4 c4 vdd vdd pmos_lvt l=20n nfin=8
Nd4b cb4 c4 vss vss nmos_lvt l=20n nfin=8
Nd4c cd4 cb4 vdd vdd pmos_lvt l=20n nfin=32
Nd4d cd4 cb4 vss vss nmos_lvt l=20n nfin=32
* code switches (one a side), the pair, the clocked tail and the code devices below it
Ncp4 di_p cd4 xp4 vss nmos_rvt l=20n nfin=16
Ncn4 di_n cd4 xn4 vss nmos_rvt l=20n nfin=16
Np4 xp4 gp s4 vss nmos_rvt l=20n nfin=16
Nn4 xn4 gn s4 vss nmos_rvt l=20n nfin=16
Nk4 s4 ck e4_0 vss nmos_rvt l=20n nfin=16
Nb4_0 e4_0 cd4 vss vss nmos_lvt l=20n nfin=48
* reset of the nodes between the code switches and the pair while ck is low
Nrp4 xp4 ck vdd vdd pmos_lvt l=20n nfin=4
Nrn4 xn4 ck vdd vdd pmos_lvt l=20n nfin=4
* wire loads: a bit's nets are 2^k unit cells' nets, each unit's cwire
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_cb0 cb0 vss {cwire}
Cw_cd0 cd0 vss {cwire}
Cw_xp0 xp0 vss {1*cwire}
Cw_xn0 xn0 vss {1*cwire}
Cw_s0 s0 vss {1*cwire}
Cw_e0_0 e0_0 vss {1*cwire}
Cw_cb1 cb1 vss {cwire}
Cw_cd1 cd1 vss {cwire}
Cw_xp1 xp1 vss {2*cwire}
Cw_xn1 xn1 vss {2*cwire}
Cw_s1 s1 vss {2*cwire}
Cw_e1_0 e1_0 vss {2*cwire}
Cw_cb2 cb2 vss {cwire}
Cw_cd2 cd2 vss {cwire}
Cw_xp2 xp2 vss {4*cwire}
Cw_xn2 xn2 vss {4*cwire}
Cw_s2 s2 vss {4*cwire}
Cw_e2_0 e2_0 vss {4*cwire}
Cw_cb3 cb3 vss {cwire}
Cw_cd3 cd3 vss {cwire}
Cw_xp3 xp3 vss {8*cwire}
Cw_xn3 xn3 vss {8*cwire}
Cw_s3 s3 vss {8*cwire}
Cw_e3_0 e3_0 vss {8*cwire}
Cw_cb4 cb4 vss {cwire}
Cw_cd4 cd4 vss {cwire}
Cw_xp4 xp4 vss {16*cwire}
Cw_xn4 xn4 vss {16*cwire}
Cw_s4 s4 vss {16*cwire}
Cw_e4_0 e4_0 vss {16*cwire}
.ends dfe_tap

* Behavioural stand-ins for the slice's leaf blocks: BENCH BRING-UP ONLY.
* They keep the names and ports of the blocks and parts of their behaviour, so
* that the lane bench (transmitter, channel, clocks, capture, comparison) could
* be proven before the transistor blocks existed.  They are never in circuits/,
* never in a signoff run, and `benches/lane.py --standin CELL,...` is the only
* way they reach a deck.  They use ideal B-sources and XSPICE digital models,
* which the IP itself never does.

* rx_term: 50 ohm per side to an ideal 0.45 V common mode.
.subckt rx_term pad_p pad_n vcm vdd vss
R1 pad_p vcm 50
R2 pad_n vcm 50
Vcm vcm vss 0.45
.ends rx_term

* bias_gen: a resistor that takes iref; vbn is its voltage.
.subckt bias_gen iref vbn vdd vss
R1 iref vss 10k
R2 iref vbn 1
.ends bias_gen

* ctle_stage: linear peaking gain 1 + k s tau / (1 + s tau), k set by the boost
* code (0..2.2), pole of the high-pass branch by the peak-width code, output
* limited by tanh and low-passed at 16 GHz, common mode 0.5 V.
.subckt ctle_stage in_p in_n out_p out_n b0 b1 b2 b3 pw0 pw1 pw2 vbn vdd vss
Bvd vd vss V = v(in_p) - v(in_n)
Chp vd h 100f
Rhp h vss R = {1/(6.2832*1.5e9*100f)}
Bk k vss V = 2.2*((v(b0)>0.35?1:0) + 2*(v(b1)>0.35?1:0) + 4*(v(b2)>0.35?1:0) + 8*(v(b3)>0.35?1:0))/15
Bop op vss V = 0.5 + 0.3*tanh((v(vd) + v(k)*v(h))/0.6)
Bon on vss V = 0.5 - 0.3*tanh((v(vd) + v(k)*v(h))/0.6)
Rop op out_p 1k
Ron on out_n 1k
Cop out_p vss 10f
Con out_n vss 10f
.ends ctle_stage

* thr_dac: ref_p - ref_n = (1 - 2 sg) x code x 2 mV about 0.5 V.
.subckt thr_dac th0 th1 th2 th3 th4 th5 sg ref_p ref_n vdd vss
Bc c vss V = ((v(th0)>0.35?1:0) + 2*(v(th1)>0.35?1:0) + 4*(v(th2)>0.35?1:0) + 8*(v(th3)>0.35?1:0) + 16*(v(th4)>0.35?1:0) + 32*(v(th5)>0.35?1:0)) * (v(sg)>0.35?-1:1) * 1m
Bp ref_p vss V = 0.5 + v(c)
Bn ref_n vss V = 0.5 - v(c)
.ends thr_dac

* strongarm: an ideal comparator sampled by a D flip-flop on the rising clock.
* (its 10 trim lines and its integrating nodes di_n di_p are not read)
.subckt strongarm in_p in_n ref_p ref_n ck q_p q_n tn0b tp0b
+ tn1 tp1 tn2 tp2 tn3 tp3 tn4 tp4 di_n di_p vdd vss
Bc c vss V = (v(in_p) - v(in_n) - (v(ref_p) - v(ref_n))) > 0 ? 0.7 : 0
Aadc [c ck] [cd ckd] sa_adc
Aff cd ckd NULL NULL qd qbd sa_dff
Adac [qd qbd] [q_p q_n] sa_dac
.model sa_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model sa_dff d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model sa_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.ends strongarm

* clk_buf: an ideal threshold buffer with an 8 ps edge.
.subckt clk_buf ck_in ck_out vdd vss
Aadc [ck_in] [d] cb_adc
Abuf d dd cb_buf
Adac [dd] [ck_out] cb_dac
.model cb_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
.model cb_buf d_buffer(rise_delay=10e-12 fall_delay=10e-12)
.model cb_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.ends clk_buf

* clk_div: two toggle flip-flops, held in reset while rst_n is low.
.subckt clk_div ck rst_n ck2 ck4 vdd vss
Aadc [ck rst_n] [ckd rd] cd_adc
Ainv rd rstd cd_inv
Aff1 q2b ckd NULL rstd q2 q2b cd_dff
Aff2 q4b q2 NULL rstd q4 q4b cd_dff
Adac [q2 q4] [ck2 ck4] cd_dac
.model cd_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model cd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model cd_dff d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model cd_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.ends clk_div

* deser_1to4: a four-bit shift register on ck, loaded in parallel 100 ps
* after the rising edge of ck4, that is between the odd half's sampling edge
* and the next even one, so that each odd bit follows its even bit in the
* word; q0 is the earliest bit.
.subckt deser_1to4 d ck ck2 ck4 early q0 q1 q2 q3 vdd vss
Aadc [d ck ck4] [dd ckd ck4a] ds_adc
Ad4 ck4a ck4d ds_dly
As0 dd ckd NULL NULL s0 s0b ds_dff
As1 s0 ckd NULL NULL s1 s1b ds_dff
As2 s1 ckd NULL NULL s2 s2b ds_dff
As3 s2 ckd NULL NULL s3 s3b ds_dff
Aq0 s3 ck4d NULL NULL r0 r0b ds_dff
Aq1 s2 ck4d NULL NULL r1 r1b ds_dff
Aq2 s1 ck4d NULL NULL r2 r2b ds_dff
Aq3 s0 ck4d NULL NULL r3 r3b ds_dff
Adac [r0 r1 r2 r3] [q0 q1 q2 q3] ds_dac
.model ds_dly d_buffer(rise_delay=100e-12 fall_delay=100e-12)
.model ds_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model ds_dff d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model ds_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.ends deser_1to4

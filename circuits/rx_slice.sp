* rx_slice: the Unmurk receive slice, pads to deserialised word (parent; included by decks)
* ports : pad_p pad_n   receiver ends of the channel (AC-coupled at the transmitter;
*                       common mode set here by rx_term)
*         ck_i ck_ib    6.25 GHz half-rate clocks from the bench (rail to rail), ck_ib the
*                       complement of ck_i: 180 degrees apart, one UI (the specification's
*                       "bench quadrature"); rising ck_i samples the even bits, ck_ib the odd
*         ck_ea ck_eb   the bench interpolator's early and late phases for the error slicers
*         iref          the one reference current (sunk from vdd by the chip's bias)
*         rst_n         active-low reset of the clock divider
*         cal           the logic's calibration state (CMOS level, 1 = calibration): cal_sw cuts
*                       the pads off the CTLE and ties its inputs to rx_term's common mode
*         b0..b3 pw0..pw2               CTLE boost and peak-width codes (both stages)
*         de_* do_* ea_* eb_*   the offset-trim lines of the slicers data_e, data_o, err_a,
*                       err_b (10 each, the strongarm's tn0b .. tp4, prefixed): logic outputs,
*                       CMOS levels, static in mission (rtl/trim_lines.sv decodes each slicer's
*                       sign-and-magnitude code; docs/interfaces.md)
*         tha0..tha5 sga thb0..thb5 sgb         threshold codes of err_a and err_b
*         psa psb       signs of the interpolator's phase codes of ck_ea and ck_eb (the logic's
*                       ph_a[6], ph_b[6]; CMOS level, 1 = early of ck_i): an error deserialiser
*                       takes its bits half a period later when its clock is early (deser_1to4;
*                       the data slicers' deser_1to4d has no such select)
*         d0..d7        deserialised data word (d0 earliest), ea0..ea3 eb0..eb3 the
*                       error-slicer decisions of the even bits d0 d2 d4 d6
*         ck_word       1.5625 GHz word clock; vdd vss
* topology: rx_term -> cal_sw -> ctle (two ctle_stage) -> four strongarm slicers on ctle_out;
*         each bench clock phase through its own clk_buf; clk_div on a second buffer
*         of ck_i makes ck2 and ck4 (= ck_word); one deserialiser per slicer: deser_1to4d
*         for the data slicers, deser_1to4 (with the early select) for the error slicers.
*         The data slicers' zero threshold is a thr_dac held at code zero, so that all
*         four slicers see the same reference common mode.
* wire loads: every net between blocks carries a capacitor to vss of its own parameter
*         (cw_vcm_in, cw_ctle_in, cw_vbn, cw_ctle_out, cw_ref, cw_ck_slicer, cw_ck_div, cw_ck2,
*         cw_slicer_q; the CTLE's middle nets cw_ctle_mid in ctle.sp), each cwire unless the
*         corner header sets it (scripts/unmurk/ngspice.py, wire_param_lines); the floorplan
*         sketch estimates them.  ck_word carries none here.
.subckt rx_slice pad_p pad_n ck_i ck_ib ck_ea ck_eb iref rst_n cal
+ b0 b1 b2 b3 pw0 pw1 pw2
+ de_tn0b de_tp0b de_tn1 de_tp1 de_tn2 de_tp2 de_tn3 de_tp3 de_tn4 de_tp4
+ do_tn0b do_tp0b do_tn1 do_tp1 do_tn2 do_tp2 do_tn3 do_tp3 do_tn4 do_tp4
+ ea_tn0b ea_tp0b ea_tn1 ea_tp1 ea_tn2 ea_tp2 ea_tn3 ea_tp3 ea_tn4 ea_tp4
+ eb_tn0b eb_tp0b eb_tn1 eb_tp1 eb_tn2 eb_tp2 eb_tn3 eb_tp3 eb_tn4 eb_tp4
+ tha0 tha1 tha2 tha3 tha4 tha5 sga thb0 thb1 thb2 thb3 thb4 thb5 sgb psa psb
+ d0 d1 d2 d3 d4 d5 d6 d7 ea0 ea1 ea2 ea3 eb0 eb1 eb2 eb3 ck_word vdd vss

* front end
Xterm pad_p pad_n vcm_in vdd vss rx_term
Xbias iref vbn vdd vss bias_gen
Xcal pad_p pad_n ctle_in_p ctle_in_n vcm_in cal vdd vss cal_sw
Xctle ctle_in_p ctle_in_n ctle_out_p ctle_out_n b0 b1 b2 b3 pw0 pw1 pw2 vbn vdd vss ctle
Cw_vcm_in vcm_in vss {cw_vcm_in}
Cw_ctle_in_p ctle_in_p vss {cw_ctle_in}
Cw_ctle_in_n ctle_in_n vss {cw_ctle_in}
Cw_vbn vbn vss {cw_vbn}
Cw_ctle_out_p ctle_out_p vss {cw_ctle_out}
Cw_ctle_out_n ctle_out_n vss {cw_ctle_out}

* thresholds: zero for the data slicers, the DAC codes for the error slicers
* (each thr_dac senses the slicers' input common mode on ctle_out_p/ctle_out_n)
Xthz vss vss vss vss vss vss vss ctle_out_p ctle_out_n ref0_p ref0_n vdd vss thr_dac
Xtha tha0 tha1 tha2 tha3 tha4 tha5 sga ctle_out_p ctle_out_n refa_p refa_n vdd vss thr_dac
Xthb thb0 thb1 thb2 thb3 thb4 thb5 sgb ctle_out_p ctle_out_n refb_p refb_n vdd vss thr_dac
Cw_ref0_p ref0_p vss {cw_ref}
Cw_ref0_n ref0_n vss {cw_ref}
Cw_refa_p refa_p vss {cw_ref}
Cw_refa_n refa_n vss {cw_ref}
Cw_refb_p refb_p vss {cw_ref}
Cw_refb_n refb_n vss {cw_ref}

* clocks
Xcbe ck_i cke vdd vss clk_buf
Xcbd ck_i ckd vdd vss clk_buf
Xcbo ck_ib cko vdd vss clk_buf
Xcba ck_ea cka vdd vss clk_buf
Xcbb ck_eb ckb vdd vss clk_buf
Xdiv ckd rst_n ck2 ck_word vdd vss clk_div
Cw_cke cke vss {cw_ck_slicer}
Cw_ckd ckd vss {cw_ck_div}
Cw_cko cko vss {cw_ck_slicer}
Cw_cka cka vss {cw_ck_slicer}
Cw_ckb ckb vss {cw_ck_slicer}
Cw_ck2 ck2 vss {cw_ck2}

* slicers
Xsde ctle_out_p ctle_out_n ref0_p ref0_n cke se_p se_n de_tn0b de_tp0b de_tn1 de_tp1 de_tn2 de_tp2 de_tn3 de_tp3 de_tn4 de_tp4 dde_n dde_p vdd vss strongarm
Xsdo ctle_out_p ctle_out_n ref0_p ref0_n cko so_p so_n do_tn0b do_tp0b do_tn1 do_tp1 do_tn2 do_tp2 do_tn3 do_tp3 do_tn4 do_tp4 ddo_n ddo_p vdd vss strongarm
Xsea ctle_out_p ctle_out_n refa_p refa_n cka sa_p sa_n ea_tn0b ea_tp0b ea_tn1 ea_tp1 ea_tn2 ea_tp2 ea_tn3 ea_tp3 ea_tn4 ea_tp4 dea_n dea_p vdd vss strongarm
Xseb ctle_out_p ctle_out_n refb_p refb_n ckb sb_p sb_n eb_tn0b eb_tp0b eb_tn1 eb_tp1 eb_tn2 eb_tp2 eb_tn3 eb_tp3 eb_tn4 eb_tp4 deb_n deb_p vdd vss strongarm
Cw_se_p se_p vss {cw_slicer_q}
Cw_se_n se_n vss {cw_slicer_q}
Cw_so_p so_p vss {cw_slicer_q}
Cw_so_n so_n vss {cw_slicer_q}
Cw_sa_p sa_p vss {cw_slicer_q}
Cw_sa_n sa_n vss {cw_slicer_q}
Cw_sb_p sb_p vss {cw_slicer_q}
Cw_sb_n sb_n vss {cw_slicer_q}

* deserialisers: the data slicers' without the early select, the error slicers' with it
Xdse se_p cke ck2 ck_word d0 d2 d4 d6 vdd vss deser_1to4d
Xdso so_p cko ck2 ck_word d1 d3 d5 d7 vdd vss deser_1to4d
Xdsa sa_p cka ck2 ck_word psa ea0 ea1 ea2 ea3 vdd vss deser_1to4
Xdsb sb_p ckb ck2 ck_word psb eb0 eb1 eb2 eb3 vdd vss deser_1to4
.ends rx_slice

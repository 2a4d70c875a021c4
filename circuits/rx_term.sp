* rx_term: receiver termination, 50 ohm per side to an on-die common mode
*   (specification: "The receiver terminates in 50 ohm per side")
* ports : pad_p pad_n  receiver ends of the channel; the transmitter is AC-coupled,
*                      so their DC level is vcm; 0.8 Vppd max at low frequency
*         vcm          output, the on-die common mode: 0.714 x vdd =
*                      0.475 (ss) < 0.500 (tt) < 0.525 V (ff); Thevenin 7.1 kohm
*         vdd vss      0.665..0.735 V; 20 uA from vdd at tt (16.5 uA ss, 24.7 uA ff)
* topology: Rt_p, Rt_n from each pad to vcm (100 ohm differential); vcm from the
*         divider Rdiv_t / Rdiv_b of vdd, decoupled by Cdec.
* sizes : Rt_p/n 50 ohm: the specification's termination, +-15 % with rscale.
*         Rdiv_t/b 10k/25k: vcm = 0.714 vdd keeps the first stage's tails in
*           saturation with the input pair's Vgs of 0.27 V: tail Vds 0.21 V at ss
*           (ctle_ac deck, ss operating point), and matches the second stage's
*           input common mode (0.47..0.59 V), so that both stages are one cell;
*           20 uA keeps the divider below 2 % of the CTLE's 1.5 mA.
*         Cdec 2 pF: with the divider's 7.1 kohm the common-mode corner is 11 MHz;
*           above it the pads see 25 ohm common-mode termination to a quiet vcm.
.subckt rx_term pad_p pad_n vcm vdd vss
Rt_p pad_p vcm {50*rscale}
Rt_n pad_n vcm {50*rscale}
Rdiv_t vdd vcm {10k*rscale}
Rdiv_b vcm vss {25k*rscale}
Cdec vcm vss {2p*cscale}
.ends rx_term

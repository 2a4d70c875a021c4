* channel_delay_rc: test input of tests/test_channel.py, a known pulse.
* On each line a lossless 50 ohm line of 100 ps (a T line with rel=10, as the bench channels
* hold theirs), then 800 fF to vss at the far end.
* Between 50 ohm ports (matched source, so the wave that the capacitor reflects is
* absorbed there) S21dd = exp(-j 2 pi f 100 ps) / (1 + j 2 pi f tau), tau = 25 ohm x 800 fF
* = 20 ps: a loss of 10 log10(1 + (2 pi 6.25 GHz 20 ps)^2) = 2.0867 dB at 6.25 GHz, 0 dB at DC.
.subckt channel_delay_rc in_p in_n out_p out_n vss
Tp in_p vss out_p vss z0=50 td=100p rel=10
Tn in_n vss out_n vss z0=50 td=100p rel=10
Cp out_p vss 800f
Cn out_n vss 800f
.ends channel_delay_rc

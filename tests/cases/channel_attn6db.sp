* channel_attn6db: test input of tests/test_channel.py, a known loss.
* 100 ohm in series on each line: between 50 ohm ports S21dd = 100 / (100 + 100) = 0.5,
* a loss of 20 log10(2) = 6.0206 dB at every frequency, DC included.
.subckt channel_attn6db in_p in_n out_p out_n vss
Rp in_p out_p 100
Rn in_n out_n 100
.ends channel_attn6db

# CTLE: low-frequency levels that saturated the output

**Symptom.** The first working sizing had a DC gain of -0.5 dB at tt (-1.2 dB
at ss).  Its DC transfer saturates at about +-0.25 V differential out, while
the 16 dB channel brings low-frequency levels of up to +-0.34 V differential
to the pads (PRBS7 runs of up to seven bits; 800 mVppd transmitter).  In a
PRBS7 transient over the 16 dB channel at ss (a design run: pads with 150 fF,
rx_term, the CTLE, four slicer loads), the long runs pinned both stages and the
transitions that followed them were compressed: eye width at the +-25 mV mask
0.69 UI at b=15, pw=1 and 0.60 UI at b=8, pw=2.

**Cause.** The output's range is bounded by the load drop (95 uA x 1.78 kohm
= 0.17 V a side, fixed by the 0.45..0.60 V common-mode window over corners),
and the first stage's linear input range by IA x RSA (0.22 V).  At 0 dB DC gain
the low-frequency levels need more than either.

**Fix.** Pair A's degeneration RSA from 2.27 k to 2.8 kohm: DC gain -2.7 dB at
tt, -3.1 dB at ss, -2.6 dB at ff (inside -4..+3 dB), input range 0.27 V; the
high-frequency gain is unchanged (RSA is shorted there), so the boost grew by
about 2 dB at every code.  Same transient: 0.76 UI at b=15, pw=1, 0.68 UI at
b=8, pw=2, 0.84 UI at b=15, pw=0.  The stage still compresses by about 1 dB at
+-160 mV (tt) and +-140 mV (ss) differential at the pads; a wider output range
needs a larger load drop, which the common-mode window does not leave with
resistive loads and a fixed reference current.

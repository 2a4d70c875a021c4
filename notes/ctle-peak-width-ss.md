# CTLE: a peak-width control too weak at the slow corner

**Symptom.** The first sizing (pair B degeneration 1.36 kohm in parallel with
triode devices of 2/4/8 fins, 6.5 fF boost-capacitor unit in pair B, switches
of 4 and 6 fins a unit) shifted gain(3 GHz) - gain(6.25 GHz) between peak-width
codes 0 and 7 (boost 8) by 2.5 dB at tt and only 1.4 dB at ss, against the
specification's 3 dB (ctle_ac deck with an 8 fF estimated slicer load).

**Causes.** (1) The triode array's range was small: at ss (gates at 0.665 V,
sources at 0.21 V) the slvt devices give about 9 to 11 kohm a fin, so 14 fins
only took pair B's degeneration from 1.36 k to about 0.5 kohm (ratio 3).
(2) Pair B's zero at b=8 sat at 2.2 GHz, so even at pw=0 its transconductance
had mostly risen by 3 GHz and the narrow peak was not narrow.  (3) The switches'
on-resistance (two in series, about 450 ohm for the largest bit of pair B at ss)
put a pole near 7 GHz on the degeneration capacitors, which flattened the rise
between 3 and 6.25 GHz most at ss.

**Fix.** Triode array 8/16/32 fins (154 ohm all on at ss) with a 1.8 kohm fixed
part, pair B's capacitor unit 3.5 fF (zero at b=8 moved to 3.2 GHz), switches
doubled (8 and 12 fins a unit, poles at 16 and 27 GHz at ss).  The shift is now
3.9 dB at ss, 4.4 dB at tt and 4.1 dB at ff (ctle_ac deck, four slicers as
load; after the DC-gain change of the linearity note, which left it unchanged).

# Bit and eye alignment: what went wrong first

**Periodic PRBS7 and the reported latency.** The first bit comparison took the
smallest latency among those with the fewest errors.  A sent stream longer than
one period (127 bits) makes latencies 127 bits apart predict the same received
bits, so the comparison reported the most negative of them (-177 for a stream
that lags by -50).  Fix: latencies that predict identical bits are treated as
one candidate (never as rivals in the uniqueness check), and the one nearest
zero is reported.  Caught by the known-latency tests in tests/test_bits.py.

**An eye across the UI boundary.** Folding the waveform modulo one UI and
letting the open run wrap from the end of the UI to its start checks the
samples just past the boundary against the next bit, while the eye there
still belongs to the bit that began before the boundary; such an eye measures
about half its width.  The eye measurement therefore searches the phases
-0.5..1.5 UI of each UI against that UI's own bit (the fold with the wrapped
phases checked against the earlier bit), and refuses an eye that reaches the
end of that span.  Caught by the straddle tests in tests/test_eye.py.

**Time points from `wrdata`.** ngspice writes `wrdata` values with 9
significant digits by default, so two time points less than about 1e-16 s
apart in a run of tens of ns can print as equal; the measurements refuse a
time axis that is not strictly increasing.  `set numdgt=14` in the deck's
control block writes 15 digits (checked on a scratch RC deck).

**A healthy short channel called ambiguous.** Over the 8 dB channel (codes
4, 1; 288 bits compared without an error, an eye of about 0.92 UI at
+-25 mV) the alignment stopped with "ambiguous: delay 1.325e-09 s scores
0.505, close to the best 1.000".  Cause: the rule compared the best score
with every delay at least one UI from it, and a delay about one and a half
UI away samples the crossings of later bits, where every pair of equal
neighbours still agrees: about half the best score on any wide eye, which
tells nothing about a rival alignment.  A second slip sat beside it: the
delay taken was the middle of the exactly-best run, and one bit close to zero
can make that run a narrow strip at one side of the eye, 0.4 UI off its
centre.  Fix: a rival alignment is judged only at whole-UI shifts of the delay
found (the centres of other bits' eyes), and the delay is the middle of the
widest run scoring within 0.05 of the best.  The lane's alignment window is no
longer a fixed 0..3 ns (a 21 dB trace's 3.1 ns of flight fell outside it): it
is the adapted code's own cursor, +-3 UI.  Caught by the tests of a bit near
zero and of a wide eye after a long flight in tests/test_eye.py.

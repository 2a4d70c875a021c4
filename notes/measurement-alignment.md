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

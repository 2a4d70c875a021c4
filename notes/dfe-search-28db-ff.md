# The tap search's further starts and the 28 dB channel at ff

## What failed
With the tap search from one start tap (16), the DFE model bench at ff on the synthetic
DFE record missed the sweep's best by 0.0594 UI at 28 dB and 0.0395 UI at 24 dB (notes:
the DFE mode's 28 dB adaptation at ff). The search was given two further start taps, 31 and
8, each a CTLE scan from the best so far (commit 414e874). `UNMURK_CORNER=ff
UNMURK_DFE_RECORD=tests/cases/dfe_record_synthetic.json python3 benches/model_dfe.py` on
commit 93773a8 (model; 2 mV a tap code, settling 55 ps; not the tap's own record):

| channel | adapted (boost, pw, tap) | eye adapted / best, UI | gap, UI |
|---|---|---|---|
| 20 dB | 15, 1, 25 | 0.7533 / 0.7623 (15, 1, 26) | 0.0090 |
| 24 dB | 15, 1, 31 | 0.6284 / 0.6296 (15, 1, 30) | 0.0012 |
| 28 dB | 15, 0, 14 | 0.3846 / 0.4441 (15, 1, 31) | 0.0594 |

24 dB now lands within 0.002 UI; 28 dB adapts as before.

## Cause (not settled)
Two runs by hand of the training alone on that run's 28 dB parameter file
(`rnm.train(..., dfe=...)` on a copy of the tree with adapt_search's EARLY_MAX set to 18):
- the search (mode 1): the same setting, (15, 0, 14), H 11 (so the early cap of 14 is not
  what holds it there);
- forced taps (mode 2): at tap 31 the CTLE scan picks (15, 1), the sweep's best code, but
  ends with H 2 (the narrower side 4 phase codes at V 14); at tap 14, (15, 0) with H 11;
  at tap 28, (15, 0) with H 6.
So at tap 31 the monitor, counting about the data clock, reads (15, 1) narrow on one side,
and its score did not beat (15, 0, 14)'s when the start at 31 scanned it. The sweep's
equalised eye applies a settled tap at every phase (scripts/unmurk/eye.py), while an
error slicer earlier than the settling (-20 phase codes at 55 ps) sees the tap of the
decision before; whether the best setting's eye lies that far early of the data clock was
not looked at.

## Fix
Not made. Next: where (15, 1, 31)'s eye lies against the data clock in the 28 dB sweep, and
whether the sweep's eye should stop at the tap's settling on the early side.

# The DFE mode's adaptation on the 28 dB channel at ff misses the sweep's best by 0.059 UI

## What failed
`UNMURK_CORNER=ff UNMURK_DFE_RECORD=tests/cases/dfe_record_synthetic.json python3
benches/model_dfe.py` on commit 80e6c0e (model, parameters from the ff block runs, the
synthetic DFE record: 2 mV a tap code, 62 mV at code 31, settling 55 ps; not the tap's
own record): adapt_gap_28db_ui = 0.0594 against the specification's 0.05. The logic in DFE
mode (adapt) locked at boost 15, peak width 0, tap 14: equalised eye 0.3846 UI. The
sweep's best is boost 15, peak width 1, tap 31: 0.4441 UI. The same run: 20 dB 0.0090,
24 dB 0.0395 UI (adapted tap 7 against the best's 30); at tt and ss every gap was 0.0193 UI
or less.

## Cause (as far as the sweep shows it)
The equalised eye of the 28 dB sweep at ff (build/model_dfe/ff/sweep_28db, eye.py
eye_scan_dfe at each tap code):
- boost 15, peak width 0: 0 at tap 0, widest 0.387 UI at tap 12, 0.385 at 14, 0.318 at 31;
- boost 15, peak width 1: closed at every tap up to 20, 0.172 UI at 24, 0.362 at 28,
  0.444 at 31;
- boost 14, peak width 1: closed up to 24, 0.389 UI at 31.
The adaptation scans the CTLE codes at one tap and then the taps at the best code, until
nothing changes (rtl/adapt_search.sv). At a tap near 14 the codes with peak width 1 are
closed, so the scan stays at peak width 0, and at peak width 0 the taps past 12 narrow the
eye: a search that moves one coordinate at a time stops there, 0.059 UI short. The best
setting also lies at the synthetic record's largest tap, so a record with a wider range
would move it.

## Fix
Not made here. The tap's own record (scripts/unmurk/dfetap.py) replaces the synthetic one;
if the miss stays, the search needs to try the CTLE codes at more than one tap (for
instance at the tap's top code as well as its start) before it settles.

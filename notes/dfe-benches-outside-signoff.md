# The DFE mode's benches outside the sign-off configuration

**What was built.** The tap (circuits/dfe_tap.sp) and its bench `dfe` (benches/dfe.py, with the
measurements in scripts/unmurk/dfetap.py); the DFE mode in the model and the bench `model_dfe`
(benches/model_dfe.py, the equalised eye in scripts/unmurk/eye.py); the logic's DFE mode
(DFE_CFG, the tap search in rtl/adapt_search.sv) with its logic-bench cases, which are in
sign-off through the logic bench.

**What failed.** Neither DFE bench has run whole at every corner on the final tree, and each
costs five times or more what it was aimed at:
- `dfe`: 1,480 / 1,578 / 1,683 CPU s at ff / ss / tt on 9834fa2 (aim: about 300), some 750 s of it
  the loop's probe; every one of those runs stopped in its loop-timing stage (the probe judged
  past the next clock edge; at ff a floating node in the probe's operating point). The trip
  tables read back from their banks meet the range and step rows; the loop's slack does not
  (notes: the DFE tap's loop slack).
- `model_dfe`: with the tap's own block run inside it, `signoff sim ... model_dfe --corner tt`
  stopped on 3624a7f in the tap's run ("not settled within 0.00618 of 1 by the record's end")
  after 1,816 CPU s, and on d813520 outran the 30 minutes it was given. With a synthetic tap
  record (tests/cases/dfe_record_synthetic.json, 2 mV a code, 55 ps) it takes 390 to 478 CPU s a
  corner and its gaps are at most 0.0193 UI at tt and ss; 0.0594 UI at 28 dB ff before the
  search's further starts (notes: the tap search's further starts and the 28 dB channel at ff).

**Cause.** The tap's block run is the loop-timing transient and its probe, run at three codes and
both halves, at 1 ps steps; its settling judgement needs a tenth of a step (0.32 % of the swing
at code 31), so its windows are long.

**What was done.** Both benches stay out of signoff/unmurk.toml until each runs whole and fits:
at today's cost the two would add some 165 CPU minutes to a CI already over its 200 (CI
e5c2e1d: 230.1). Their rows stand in signoff/pending as not built, with the figures of the runs
above; `make dfe` and `make model-dfe` run them by hand at CORNER.

**A disagreement left open.** The logic caps the monitor's early side at 14 phase codes with a tap
on (rtl/adapt_search.sv, EARLY_MAX), which assumes the error slicers' taps settle some 15 to 20
codes (19 to 25 ps) before the data clock; the tap as it stands settles its error slicers' taps
4.9 ps before ck_i's edge at tt (settled from phase code -3 on, the bench dfe's loop runs judged
by hand) and not by the edge at ss. The cap is to be set from the tap's own figure once the loop
closes.

**Next.** The tap's loop first (a faster drive of the pair's gates, so that the slack row can be
met and the settling window shortened); then the tap's block run cut to what the model needs
(the trip table at every code from one staircase run, the settling from one code's loop run);
then both benches into the configuration with time-outs from their runs.

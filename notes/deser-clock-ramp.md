# deser bench: the slicer clocks drifted off their plan

## What was seen
The bench deser moves each slicer clock's phase along linear ramps whose corners
are rounded over 15 ps, each corner a softplus term `tau*ln(1+exp((time-ta)/tau))`
in the clock's B source. ngspice clamps a B source's `exp()` at exp(227.96): a
two-line deck of `1p*ln(1+exp(time/1p))` read 200.0 ps at 200 ps, and 227.96 ps
at 250, 300 and 400 ps. With tau = 15 ps a term stops growing 3.42 ns after its
corner; the walk's first corner is at 0.683 ns, so from 4.10 ns on the walk's
rising term stood still while its falling term (corner 2.603 ns) still grew, and
every slicer clock's phase fell at the walk's rate (80 ps over 1.92 ns). clk_div's
clock has no ramp and stayed on time.

The last segment (err_a at code -63, err_b at +1, data_e at 0, data_o at +80 ps)
was read from 4.20 to 4.52 ns, with every slicer clock early of its plan. The
check below, run on the old deck's waveforms (with the clocks' clk_buf inputs
written too, by hand at tt, ss, ff and at ss with the wire load doubled, on
0868444), measured each slicer clock's edges up to 7.9 ps early by that
segment's capture edge, 14.3 ps by half a ck2 period after it, and 23.9 ps at
the run's end; clk_div's within 0.02 ps, and every clock within 0.02 ps in the
walk and in segments 0 and 1. The pairs the crossing took there changed about
11 ps earlier against ck2: the hold side at codes -63, +1 and at data_e read 8.9
to 11.4 ps short and at data_o 14.5 ps short, the setup side 3.7 to 6.0 ps long
(data_o's 8.0 ps). The walk (up to 2.60 ns), and with it every sampling
instant, was not touched.

The bench had this ramp from its first commit (242aa80). Every figure it gave
for the crossing's hold side at the last segment carries the error:

| figure (ps) | before | corrected |
|---|---|---|
| tt: crossing setup / hold (the row's: setup, ck_ib) | 18.03 / 33.96 | 18.03 / 45.15 |
| ss: crossing setup / hold; the row's (fa's hold) | 23.43 / 26.47; 20.53 | 23.33 / 37.75; 20.53 |
| ff: crossing setup / hold (the row's: setup, ck_ib) | 16.68 / 36.48 | 16.67 / 47.67 |
| ss, wire load doubled: crossing setup / hold (the row's: hold, code -63) | 34.83 / 11.45 | 34.79 / 21.95 |
| fa: tt, ss, ff, ss with the wire doubled | 20.35, 20.53, 20.10, 30.91 | 20.34, 20.53, 20.10, 30.91 |

Before: the bench as on 0868444, by hand (`UNMURK_CORNER`, whose corner header
holds the same lines as signoff's; for the wire-doubled case signoff's header with
cwire 3e-16), which gave the same figures as signoff sim on 535116c, the ones the
documents quoted. Corrected:
signoff sim by hand on 0868444 with the change below, at tt, ss and ff and at ss
with `--at cwire=3e-16`; every clock within 0.016 ps of its plan over the whole
run at every corner. No bit differed between the four instances in any run.

These are the figures of 0868444, superseded since the data slicers moved to deser_1to4d
(notes: the data slicers' deserialisers without the fold, 0ec6049). In CI 0e46b8c's deser
bench (schematic, `signoff run`) the row deser_slack is 20.10 / 23.01 / 14.47 ps at tt / ss /
ff: at ss fa's hold (23.01 ps), the crossing's worst there 29.43 ps (setup, err_b at +63,
fp1); at tt and ff the crossing's setup at err_b +63 (fp1), with fa's hold at 23.04 and 18.08
ps. That run's log names each path (its slack_*_min_ps lines); circuits/deser_1to4.sp's
header ("margins") gives the same figures from signoff sim by hand on 0ec6049.

## The ck2 delay was balanced against the old readings
The ck2 delay in front of the crossing's local phases (kd1..kd6 in deser_1to4)
was chosen from this bench's hold readings at code -63 in the last segment:
three stacked stages left ss a hold of 13.4 ps (setup 39.0 ps), one left tt a
setup of 15.6 ps (hold 37.8 ps), and two were kept; kd4..kd6 went to nfin=2
when, at ss with the wire doubled, the hold read 4.63 ps at nfin=1 and 9.88 ps
at nfin=2 (signoff sim on 242aa80 and de897a1). Those holds were about 11 ps
short (not measured again on those circuits). With the corrected readings every corner at the nominal wire load is
setup-limited at the crossing (ck_ib's path, 18.03 ps at tt against a hold of
45.15 ps), and only the wire-doubled ss case is hold-limited (21.95 ps against
a setup of 34.79 ps). A later instant would balance the nominal corners, and a
longer ck2 delay would give it; the circuit was not resized, because every
corrected figure meets the row's limit (deser_slack >= 5 ps) and the row's
worst at ss was fa's hold (20.53 ps on 0868444; 23.01 ps in CI 0e46b8c), which the ck2
delay does not move.

## Fix
- The softplus is written `tau*(max(x,0)+ln(1+exp(-abs(x))))`, which cannot
  overflow. A unit test runs it in ngspice: it reads the ramp to 0.1 % at 200,
  300, 400, 1000 and 5000 taus, and ln(2) tau at its corner.
- The bench's plan holds the rounded ramps that the deck writes, not straight
  lines: the data are placed, and the clocks checked, against the same phase.
  Another unit test runs every clock's phase expression in ngspice at each
  corner's plan and compares it with the plan to 0.01 ps.
- Before anything is read, every clock's rising and falling 50 % points at its
  clk_buf input (behind the 50 ohm), clk_div's too, from the walk's start to
  the last capture's read, are paired with the plan's instants; the bench fails
  when one differs by more than 1 ps, and prints the worst over the run and over
  the edges about each segment's capture (`clock_dev_*`). Its unit tests: a
  clock 0.3 ps late passes and reads 0.3 ps, a clock drifting early by 0.2 ps a
  period fails and reads -2.8 ps at the right edge, and a missing edge, a
  glitch, a garbled or flat waveform, an empty or unordered plan and a window
  with nothing to check fail.

The bench's cost did not move: paired runs side by side, old and new, took
201.8 and 203.5 CPU s at tt, 141.5 and 147.0 at ss, 186.3 and 185.1 at ff, and
151.2 and 151.0 at ss with the wire doubled.

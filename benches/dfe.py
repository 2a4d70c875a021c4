#!/usr/bin/env python3
"""dfe: the one-tap DFE's tap in transistors: its range, its step and its loop's slack.

Shows, at one corner, the tap (circuits/dfe_tap.sp) on the two data slicers as the slice will
wire it: data_e's tap from data_o's decision and data_o's from data_e's, both slicers
(circuits/strongarm.sp, trim code zero) with their inputs at the CTLE's own output common mode
behind the network that stands for the CTLE's output impedance, their references from a
thr_dac at code zero, their clocks each through a clk_buf from a bench source with real edges,
their decisions loaded by the deserialiser's input and the slice's q and feedback wires, the
tap code lines each through the logic output's R_LINE from its rail, and in the loop run the
two error slicers' taps on data_o's decision.  The runs and the measurements are
scripts/unmurk/dfetap.py's block run (block_record), which the DFE model takes its tap from.

Prints (as `name = number`):
  tap_range_mv    h(31) = half the difference of the data slicer's input-referred trip point
                  with the previous decision 1 and with it 0, at code 31, the weaker half
  tap_step_mv     the largest |h(c+1) - h(c)| over c = 0..30, the worse half
  loop_slack_ps   the smallest slack from the tap settled (within a tenth of the table's mean
                  step) to the next slicer's clock edge at its pin, taken as the instant of its
                  decision (conservative: it integrates for some 10 ps after the edge), over
                  both halves, both directions and codes 1, 16, 31 (the highest the worst:
                  dfetap's notes), the previous decision made 25 mV (the mask) from its trip point
  loop_settle_ps  the largest time from the previous decision's clock edge to the tap settled
  err_settle_phase_min   the earliest error-slicer phase code (UI/64 each, relative to ck_i) at
                  which the error slicers' taps (fed by data_o) have settled when they decide
  steps_not_rising  the steps of either half's table that do not rise
  resolution_mv   the widest bracket of any trip point
  vcm_ctle_v, zout_misfit_pct, cost_cpu_s
and, as comment lines, both halves' trip points and h at every code and each loop case.

Run:  python3 benches/dfe.py   (under signoff: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR;
else UNMURK_CORNER=tt|ss|ff and circuits/).  Exits non-zero, naming what failed, when a run
fails or stops short, a record is missing or garbled, or a trip point is not bracketed.
"""
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)
from unmurk import dfetap  # noqa: E402
from unmurk import ngspice as ng  # noqa: E402


def main():
    tools.need("dfe", ["ngspice"])
    cost.track("dfe")
    folder = ng.work_dir("dfe")
    corner = ng.corner_name()
    print(f"# corner {corner}", flush=True)
    r = dfetap.block_record(corner, folder, log=lambda s: print(s, flush=True))
    f = r["figures"]
    for h in dfetap.HALVES:
        t1, t0, res = r["trips"][h]
        print(f"# half {'data_e' if h == 'e' else 'data_o'}: code, trip after a 1, trip after a 0, h (mV)")
        for c in dfetap.CODES:
            print(f"#   {c:2d} {t1[c] * 1e3:+9.3f} {t0[c] * 1e3:+9.3f} {r['tables'][h][c] * 1e3:8.3f}")
    for name, (s, m) in sorted(r["cases"].items()):
        print(f"# loop {name}: settle {s * 1e12:.2f} ps, slack {m * 1e12:.2f} ps")
    for name, (s, m) in sorted(r["err_cases"].items()):
        print(f"# error tap {name}: settle {s * 1e12:.2f} ps, slack to ck_i's edge {m * 1e12:.2f} ps")
    err_slack = min(m for _, m in r["err_cases"].values())
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"vcm_ctle_v = {r['vcm_v']:.4f}")
    print(f"zout_misfit_pct = {r['zout_misfit'] * 100:.2f}")
    print(f"# weaker half for the range: {f['range_half']}; largest step: half {f['step_half']}, "
          f"codes {f['step_codes'][0]} to {f['step_codes'][1]}; worst loop case: {r['worst_case']}")
    print(f"tap_range_mv = {f['range_v'] * 1e3:.3f}")
    print(f"tap_step_mv = {f['step_v'] * 1e3:.3f}")
    print(f"tap_step_avg_mv = {f['range_v'] / 31 * 1e3:.4f}")
    print(f"steps_not_rising = {f['steps_not_rising']}")
    print(f"resolution_mv = {r['resolution_v'] * 1e3:.3f}")
    print(f"loop_settle_ps = {r['dfe_settle_s'] * 1e12:.2f}")
    print(f"loop_slack_ps = {r['dfe_slack_s'] * 1e12:.2f}")
    print(f"err_slack_phase0_ps = {err_slack * 1e12:.2f}")
    print(f"err_settle_phase_min = {dfetap.err_phase_settled(err_slack)}")
    print(f"cost_cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SpiceError, dfetap.TapError, OSError, ValueError) as e:
        print(f"dfe: FAILED: {e}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Bench `model_params`: the block runs at one corner that write the model's parameter file.

What it does: scripts/unmurk/modelparams.py's write() at the corner, in its run
folder (build/model_params/<corner>/, or $SIGNOFF_DIR): the three channels'
S21, the CTLE's ac, noise and DC transfer at its codes, the slicer's trip
points (ten trim knots and five threshold knots measured, the other trims
interpolated in the code, the other thresholds against the thr_dac's
output, the negative codes from the symmetry, with checks measured in the
same banks: see
scripts/unmurk/modelparams.py), its sensitivity and clock-to-q, and the
thr_dac's step, all in transistors at the corner; then model_params.txt
(the format of "Unmurk: interfaces between the blocks", section "Model
parameters") and model_params_summary.json beside it.  It prints a summary of
what the file holds and the cost of each run (CPU seconds of its ngspice
processes, at most two at a time).

Run:  UNMURK_CORNER=tt|ss|ff python3 benches/model_params.py [--dir FOLDER]
It exits non-zero, naming what failed, when a run fails or stops early, a
record is missing or garbled, a mirror or interpolation check of the trip
points (trims or thresholds) misses by more than 0.5 mV, a slicer timing run's clock-to-q
still moves over its judged cycles, or the parameter set would not be a whole,
finite file (nothing is written then).
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import modelparams, ngspice, slicerbank  # noqa: E402


def main():
    tools.need('model_params', ['ngspice', 'openvaf'])
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR or build/model_params/<corner>)")
    a = ap.parse_args()
    folder = Path(a.dir) if a.dir else ngspice.work_dir("model_params")
    corner = ngspice.corner_name()
    print(f"# corner {corner}, run folder {folder}", flush=True)
    path = modelparams.write(folder, provenance=f"benches/model_params.py:{corner}",
                             log=lambda m: print(m, flush=True))
    s = modelparams.summary(folder)
    print(f"# written: {path}")
    for key, _ in modelparams.CHANNELS:
        c = s["channels"][key]
        print(f"{key}_taps_n = {c['n']}")
        print(f"{key}_delay_ns = {c['delay_s'] * 1e9:.4f}")
        print(f"{key}_taps_sum = {c['sum']:.5f}")
        print(f"{key}_s21_dc_half = {c['s21_dc_half']:.5f}")
        print(f"{key}_loss_db = {c['loss_db']:.3f}")
        print(f"{key}_taps_loss_db = {c['taps_loss_db']:.3f}")
    c = s["ctle"]
    print(f"ctle_out_cm_v = {c['out_cm_v']:.4f}")
    print(f"ctle_taps_l = {c['taps']}")
    print(f"ctle_delay_ps = {c['delay_s'] * 1e12:.2f}")
    print(f"ctle_taps_sum_vs_1mhz_err_max = {c['dc_sum_err_max']:.4f}")
    for fx, e in c["taps_vs_ac_db_max"].items():
        print(f"ctle_taps_vs_ac_db_max_{fx.replace('+', '').replace('.', 'p')}hz = {e:.4f}")
    print(f"ctle_comp_points = {c['comp_points']}")
    print(f"ctle_comp_dc_gain_db = {c['comp_slope_db']:.3f}")
    print(f"ctle_comp_pad_max_v = {c['comp_pad_max_v']:.4f}")
    print(f"ctle_comp_lin_at_max_v = {c['comp_in_at_max_v']:.4f}")
    print(f"ctle_comp_out_at_max_v = {c['comp_out_at_max_v']:.4f}")
    print(f"ctle_comp_pad_cm_span_mv = {c['comp_pad_cm_span_v'] * 1e3:.4f}")
    print(f"ctle_noise_b0pw0_mv = {c['noise_b0pw0_v'] * 1e3:.4f}")
    print(f"ctle_noise_b15pw7_mv = {c['noise_b15pw7_v'] * 1e3:.4f}")
    print(f"ctle_noise_min_mv = {c['noise_min_v'] * 1e3:.4f}")
    print(f"ctle_noise_max_mv = {c['noise_max_v'] * 1e3:.4f}")
    print(f"ctle_noise_to_100ghz_b0pw0_mv = {c['noise_to_100ghz_b0pw0_v'] * 1e3:.4f}")
    print(f"ctle_noise_to_100ghz_b15pw7_mv = {c['noise_to_100ghz_b15pw7_v'] * 1e3:.4f}")
    sl = s["slicer"]
    print(f"slicer_vcm_v = {sl['vcm_v']:.4f}")
    print("# the slicers' inputs behind the network that stands for the CTLE's output, against its impedance:")
    print(f"slicer_zout_misfit_pct = {sl['zout_misfit'] * 100:.2f}")
    print(f"slicer_trip_resolution_mv = {sl['resolution_max_v'] * 1e3:.4f}")
    print(f"slicer_tmax_ps = {slicerbank.tmax_for_corner() * 1e12:.2f}")
    print(f"slicer_step_fine_ps = {slicerbank.STEP_FINE * 1e12:.2f}   # over the pin clock's edge (the step schedule)")
    print(f"trim_trip_m31_mv = {sl['trim_m31_v'] * 1e3:.3f}")
    print(f"trim_trip_0_mv = {sl['trim_0_v'] * 1e3:.3f}")
    print(f"trim_trip_p31_mv = {sl['trim_p31_v'] * 1e3:.3f}")
    print(f"trim_steps_back = {sl['trim_steps_back']}")
    print(f"thr_trip_m63_mv = {sl['thr_m63_v'] * 1e3:.3f}")
    print(f"thr_trip_p63_mv = {sl['thr_p63_v'] * 1e3:.3f}")
    print(f"thr_steps_back = {sl['thr_steps_back']}")
    for c, v in sl["trim_mirror_checks_v"].items():
        print(f"# trim {c}: measured less mirror {v * 1e3:+.3f} mV")
    for c, v in sl["thr_mirror_checks_v"].items():
        print(f"# threshold {c}: measured less mirror {v * 1e3:+.3f} mV")
    for c, v in sl["thr_interp_checks_v"].items():
        print(f"# threshold {c}: measured less interpolated {v * 1e3:+.3f} mV")
    for c, v in sl["trim_interp_checks_v"].items():
        print(f"# trim {c}: measured less interpolated {v * 1e3:+.3f} mV")
    print(f"trim_mirror_check_max_mv = {sl['trim_mirror_max_v'] * 1e3:.3f}")
    print(f"thr_mirror_check_max_mv = {sl['thr_mirror_max_v'] * 1e3:.3f}")
    print(f"thr_interp_check_max_mv = {sl['thr_interp_max_v'] * 1e3:.3f}")
    print(f"trim_interp_check_max_mv = {sl['trim_interp_max_v'] * 1e3:.3f}")
    print(f"zero_code_trip_mv = {sl['zero_code_v'] * 1e3:.3f}")
    print(f"pilot_vs_main_max_mv = {sl['pilot_vs_main_max_v'] * 1e3:.3f}")
    for bn, u in sl["window_use_max"].items():
        print(f"{bn}_window_use_max = {u:.3f}")
    for bn, n in sl["main_cycles"].items():
        print(f"{bn}_cycles = {n}")
    print(f"window_misses = {sum(len(v) for v in sl['window_misses'].values())}")
    print("# hysteresis: not measured by write() (see scripts/unmurk/modelparams.py, Hysteresis)")
    if sl["sens_upper_bound"]:
        print("# the smallest amplitude tried was resolved: sl_sens_v is an upper bound")
    print(f"sl_sens_mv = {sl['sens_v'] * 1e3:.3f}")
    print(f"tcq_rise_ps = {sl['tcq_rise_s'] * 1e12:.2f}")
    print(f"tcq_fall_ps = {sl['tcq_fall_s'] * 1e12:.2f}")
    print(f"sl_clk_q_ps = {sl['clk_q_s'] * 1e12:.2f}")
    print(f"thr_step_mv = {sl['thr_step_v'] * 1e3:.4f}")
    print(f"thr_step_max_mv = {sl['thr_step_max_v'] * 1e3:.4f}")
    print(f"thr_step_min_mv = {sl['thr_step_min_v'] * 1e3:.4f}")
    st = s["thr_settle"]
    for i, x in enumerate(st["steps"], 1):
        print(f"# thr_dac step {i}: code {x['codes'][0]} -> {x['codes'][1]}, tau {x['tau_s'] * 1e9:.3f} ns, "
              f"settled to a quarter code after {x['settle_s'] * 1e9:.2f} ns (fit: {x['settle_fit_s'] * 1e9:.2f} ns), "
              f"moved {x['moved_codes']:+.2f} codes, final value less the .op "
              f"{x.get('final_vs_op_codes', float('nan')):+.3f} codes, fit rms {x['fit_rms_codes']:.4f} codes")
        print(f"thr_tau_step{i}_ns = {x['tau_s'] * 1e9:.3f}")
        print(f"thr_settle_step{i}_ns = {x['settle_s'] * 1e9:.2f}")
    print(f"thr_tau_ns = {st['tau_s'] * 1e9:.3f}")
    print(f"thr_settle_quarter_ns = {st['settle_s'] * 1e9:.2f}")
    print(f"# stated assumptions: clk_rj_s {s['assumptions']['clk_rj_s']:g} s rms, sl_offset_v 0 x 4, "
          f"noise_seed {s['assumptions']['noise_seed']}")
    print(f"clk_rj_ps = {s['assumptions']['clk_rj_s'] * 1e12:.2f}")
    for r in s["runs"]:
        print(f"cost_{r['run']}_cpu_s = {r['ngspice_cpu_s'] + r['python_cpu_s']:.1f}")
    print(f"cost_ngspice_cpu_s = {s['ngspice_cpu_s']:.1f}")
    print(f"cost_python_cpu_s = {s['python_cpu_s']:.1f}")
    print(f"cost_wall_s = {s['wall_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SpiceError, slicerbank.BankError, modelparams.ParamsError, OSError, ValueError) as e:  # noqa: E501
        print(f"model_params: FAILED: {e}", file=sys.stderr)
        sys.exit(1)

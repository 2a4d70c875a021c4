#!/usr/bin/env python3
"""Bench `model`: the lane trains itself on the real-number model, at one corner.

All at this corner and in this run (scripts/unmurk/training.py):
  1. the block runs: every block of the slice in ngspice (channels' S21, the
     CTLE at every code as the lane loads it and its DC transfer, its output
     noise, the slicers' trip points against trim and threshold codes, their
     sensitivity and clock-to-q, the threshold DAC's step) write the model's
     parameter file into the run folder;
  2. Verilator builds the models (model/) around the real logic (rtl/);
  3. on each of the three channels (8, 12, 16 dB), from reset with noise and
     jitter on: calibration of the four slicers, adaptation of the CTLE from
     the eye-opening monitor, PRBS7 lock (the training trace is kept in the run
     folder);
  4. an exhaustive sweep of every (boost, peak-width) code in the model, noise
     off, at the same phase rule, each code's eye width at the +-25 mV mask by
     the project's one eye measurement (scripts/unmurk/eye.py);
  5. the gap of each channel, the sweep's best eye width less the adapted
     code's; and the 1e-12 estimates of the adapted code on the 16 dB channel
     with the model's noise and jitter, which are printed with them.
The bench makes everything it prints from its own runs, in its own run folder:
it reads no other bench's results and leaves no cache.
The first lane's bench rule (scripts/unmurk/lanepick.py: the code with the
largest peak-distortion eye of the combined pulse) is printed beside the
adapted code as the model's cross-check only; it picks nothing.

Run by signoff (`signoff sim signoff/unmurk.toml model --corner tt`) or by hand
(`UNMURK_CORNER=tt python3 benches/model.py`).  It exits non-zero, naming what
failed, when a block run, the build or a model run fails or a file is missing
or garbled; a training run that ends without lock is not a failure of the
bench but of its rows (its gap is the sweep's best width, see training.py).
"""
import json
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)

from unmurk import ngspice  # noqa: E402
from unmurk import rnm  # noqa: E402
from unmurk import thrsettle  # noqa: E402
from unmurk import training  # noqa: E402

UI = training.UI


def cpu_seconds():
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def progress(msg, t0):
    """A progress line on stderr (signoff keeps it in command.log; make model follows that)."""
    print(f"model [{time.time() - t0:5.0f} s] {msg}", file=sys.stderr, flush=True)


def fail(msg):
    print(f"model: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    tools.need('model', ['ngspice', 'openvaf', 'verilator', 'make', 'c++|g++|clang++'])
    cost.track("model")
    work = ngspice.work_dir("model")
    corner = ngspice.corner_name()
    ngspice.yield_to_lane()
    t_wall, c0 = time.time(), cpu_seconds()

    params, summary, exe = training.params_and_model(work, corner, f"benches/model.py:{corner}")
    c2 = cpu_seconds()
    progress(f"block runs and build done ({c2 - c0:.0f} CPU s); three trainings and sweeps follow, "
             "about a minute or two each", t_wall)
    p = training.read_params(params)

    out = {}
    for ch in training.CHANNELS:
        progress(f"{ch} dB: training from reset (seed 1, noise on)", t_wall)
        tr = rnm.train(exe, params, ch, work / f"train_{ch}db", seed=1)
        progress(f"{ch} dB: trained in {tr['cpu_s']:.0f} CPU s: status {tr['status']}, code "
                 f"({tr['boost']}, {tr['pw']}), V {tr['v']}, H {tr['h']}; the sweep of the 128 codes", t_wall)
        sw = rnm.sweep(exe, params, ch, work / f"sweep_{ch}db")
        widths = training.sweep_widths(sw)
        gap, adapted, best, best_w = training.adapt_gap(widths, tr)
        progress(f"{ch} dB: swept in {sw.cpu_s:.0f} CPU s: gap {gap:.4f} UI", t_wall)
        out[ch] = dict(train=tr, widths=widths, gap=gap, adapted=adapted, best=best, best_w=best_w,
                       sweep=sw)
    c3 = cpu_seconds()

    for ch in training.CHANNELS:
        o, tr = out[ch], out[ch]["train"]
        print(f"adapt_gap_{ch}db_ui = {o['gap']:.4f}")
    for ch in training.CHANNELS:
        o, tr = out[ch], out[ch]["train"]
        de, do, ea, eb = tr["trims"]
        print(f"status_{ch}db = {tr['status']}")
        print(f"boost_{ch}db = {tr['boost']}")
        print(f"pw_{ch}db = {tr['pw']}")
        print(f"mask_v_{ch}db = {tr['v']}")
        print(f"mask_h_{ch}db = {tr['h']}")
        print(f"trim_de_{ch}db = {de}")
        print(f"trim_do_{ch}db = {do}")
        print(f"trim_ea_{ch}db = {ea}")
        print(f"trim_eb_{ch}db = {eb}")
        print(f"eye_adapted_{ch}db_ui = {o['adapted']:.4f}")
        print(f"eye_best_{ch}db_ui = {o['best_w']:.4f}")
        print(f"best_boost_{ch}db = {o['best'][0]}")
        print(f"best_pw_{ch}db = {o['best'][1]}")
        print(f"train_bits_{ch}db = {tr['train_bits']}")
        print(f"train_us_{ch}db = {tr['train_us']:.3f}")
        print(f"prbs_errors_{ch}db = {tr['prbs_err']}")
        print(f"latency_words_{ch}db = {tr['latency_words']}")

    # The threshold DAC's settling from this corner's block runs (the model's thr_tau_s), and
    # the cycles that THR_CFG's reset value gives it (rtl/regs.sv) against the slower step's
    # settling to a quarter of a code.
    st = summary["thr_settle"]
    for i, x in enumerate(st["steps"], 1):
        print(f"# thr_dac step {i}: code {x['codes'][0]} -> {x['codes'][1]}, tau {x['tau_s'] * 1e9:.3f} ns, "
              f"a quarter code after {x['settle_s'] * 1e9:.2f} ns")
        print(f"thr_settle_step{i}_ns = {x['settle_s'] * 1e9:.2f}")
    reset = thrsettle.thr_cfg_reset()
    print(f"thr_tau_ns = {p['thr_tau_s'] * 1e9:.3f}")
    print(f"thr_settle_quarter_ns = {st['settle_s'] * 1e9:.2f}")
    print(f"thr_cfg_reset_cycles = {reset}")
    print(f"thr_cfg_reset_margin = {reset * thrsettle.CORE_CLOCK_S / st['settle_s']:.3f}")

    # The 1e-12 estimates: 16 dB channel, the adapted code (or none).
    tr16 = out[16]["train"]
    code16 = (tr16["boost"], tr16["pw"])
    sigma_v = p["ctle_noise_v"][code16[0] * 8 + code16[1]]
    sigma_t = p["clk_rj_s"]
    if tr16["status"] == training.STATUS_LOCKED:
        w12, h12 = training.margins_1e12(out[16]["sweep"][code16], sigma_v, sigma_t)
        print(f"eye_width_1e12_ui = {w12:.4f}")
        print(f"eye_height_1e12_mv = {h12 * 1e3:.2f}")
    print(f"noise_rms_mv = {sigma_v * 1e3:.3f}")
    print(f"jitter_rms_ps = {sigma_t * 1e12:.3f}")
    print(f"q_1e12 = {training.Q_1E12}")

    # The first lane's bench rule, as the model's cross-check only: on the model's own responses.
    for ch in training.CHANNELS:
        rc, opening = training.rule_code(p, ch)
        print(f"crosscheck_rule_boost_{ch}db = {rc[0]}")
        print(f"crosscheck_rule_pw_{ch}db = {rc[1]}")
        print(f"crosscheck_rule_eye_{ch}db_ui = {out[ch]['widths'][rc].width:.4f}")

    c4 = cpu_seconds()
    (work / "model.json").write_text(json.dumps({
        "corner": corner,
        "channels": {str(ch): dict(status=out[ch]["train"]["status"], boost=out[ch]["train"]["boost"],
                                   pw=out[ch]["train"]["pw"], trims=list(out[ch]["train"]["trims"]),
                                   v=out[ch]["train"]["v"], h=out[ch]["train"]["h"],
                                   gap_ui=out[ch]["gap"], trace=str(out[ch]["train"]["trace"]),
                                   train_bits=out[ch]["train"]["train_bits"])
                     for ch in training.CHANNELS}}, indent=1) + "\n")
    print(f"cpu_s_block_runs_and_build = {c2 - c0:.1f}")
    print(f"cpu_s_model_runs = {c3 - c2:.1f}")
    print(f"cpu_s_total = {c4 - c0:.1f}")
    print(f"wall_s = {time.time() - t_wall:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SpiceError, rnm.ModelError, ValueError, OSError) as e:
        fail(str(e))

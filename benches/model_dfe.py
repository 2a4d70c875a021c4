#!/usr/bin/env python3
"""Bench `model_dfe`: the lane trains itself in DFE mode on the real-number model, at one corner.

All at this corner and in this run (scripts/unmurk/training.py):
  1. the block runs of the bench `model` (every block of the slice in ngspice) and the
     DFE tap's own block run (scripts/unmurk/dfetap.py block_record: the tap's equivalent
     input at each code and its settling) write the model's parameter file with its DFE
     record into the run folder; Verilator builds the models around the real logic;
  2. the channel records of the 20, 24 and 28 dB bench channels (benches/channels/: their
     S21 by ngspice, taps as the block runs make them, scripts/unmurk/sweeps.py), one
     parameter file a channel (the further channel record, slot 3);
  3. on each of the three channels, from reset with noise and jitter on, seed 1: the real
     logic in DFE mode (DFE_CFG written to adapt right after reset) calibrates the four
     slicers, adapts boost, peak width and the tap, and locks to PRBS7;
  4. an exhaustive noise-free sweep: the CTLE output y(t) at every (boost, peak-width)
     code once, and at each code the equalised eye (scripts/unmurk/eye.py eye_scan_dfe:
     y less the tap's equivalent input times the sign of the previous bit, at the +-25 mV
     mask) at each of the 32 tap codes of the DFE record;
  5. adapt_gap_NNdb_ui: the sweep's best equalised eye over every (boost, peak width,
     tap) less the adapted setting's; gain_28db_ui: the adapted setting's equalised eye
     less the CTLE-only mode's best eye (eye_scan, no tap) over every (boost, peak width),
     28 dB channel.  A training that ends without lock has adapted nothing: 0 UI.
The bench makes everything it prints from its own runs, in its own run folder: it reads
no other bench's results and leaves no cache.

The DFE record comes from scripts/unmurk/dfetap.py's block_record at this corner.  Where
that module is missing, the bench fails, unless $UNMURK_DFE_RECORD names a record file
(JSON, as tests/cases/dfe_record_synthetic.json): the bench then prints
dfe_record_synthetic = 1 and its figures are not the tap's.

Run by signoff (`signoff sim signoff/unmurk.toml model_dfe --corner tt`) or by hand
(`UNMURK_CORNER=tt python3 benches/model_dfe.py`).  It exits non-zero, naming what
failed, when a block run, the build or a model run fails or a file is missing or garbled.
"""
import json
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)

from unmurk import modelparams  # noqa: E402
from unmurk import ngspice  # noqa: E402
from unmurk import rnm  # noqa: E402
from unmurk import sweeps  # noqa: E402
from unmurk import training  # noqa: E402

NAME = "model_dfe"


def cpu_seconds():
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def progress(msg, t0):
    """A progress line on stderr (signoff keeps it in command.log)."""
    print(f"{NAME} [{time.time() - t0:5.0f} s] {msg}", file=sys.stderr, flush=True)


def fail(msg):
    print(f"{NAME}: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def dfe_source():
    """(what modelparams.write takes as dfe, synthetic?): True when dfetap is there, else the
    record file that $UNMURK_DFE_RECORD names; neither is a failure."""
    try:
        from unmurk import dfetap  # noqa: F401
        return True, False
    except ImportError as e:
        path = os.environ.get("UNMURK_DFE_RECORD")
        if not path:
            fail(f"scripts/unmurk/dfetap.py can't be imported ({e}), and no $UNMURK_DFE_RECORD names a "
                 "record file: the DFE record has no source")
        return modelparams.read_dfe_record(path), True


def main():
    tools.need('model_dfe', ['ngspice', 'openvaf', 'verilator', 'make', 'c++|g++|clang++'])
    cost.track(NAME)
    work = ngspice.work_dir(NAME)
    corner = ngspice.corner_name()
    ngspice.yield_to_lane()
    t_wall, c0 = time.time(), cpu_seconds()
    dfe, synthetic = dfe_source()
    if synthetic:
        progress(f"the DFE record is the file {os.environ['UNMURK_DFE_RECORD']} (synthetic, not the tap's)",
                 t_wall)

    params, summary, exe = training.params_and_model(work, corner, f"benches/model_dfe.py:{corner}", dfe=dfe)
    p = training.read_params(params)
    if not modelparams.has_dfe(p):
        fail(f"{params}: the parameter file has no DFE record")
    tap_v = p["dfe_tap_v"]
    c1 = cpu_seconds()
    progress(f"block runs and build done ({c1 - c0:.0f} CPU s); the channel records follow", t_wall)

    files = {}
    for db in training.DFE_CHANNELS:
        d, h, loss, path = sweeps.channel_record(db, work / "channels")
        files[db] = sweeps.params_with(params, db, d, h, work / "params" / f"model_params_{db}db.txt")
        progress(f"{db} dB: channel record from {Path(path).name}, {loss:.2f} dB at 6.25 GHz from its taps",
                 t_wall)
        print(f"channel_loss_{db}db_db = {loss:.3f}")
    c2 = cpu_seconds()

    out = {}
    for db in training.DFE_CHANNELS:
        progress(f"{db} dB: training in DFE mode (adapt) from reset (seed 1, noise on)", t_wall)
        tr = rnm.train(exe, files[db], db, work / f"train_{db}db", seed=1, dfe="adapt")
        progress(f"{db} dB: trained in {tr['cpu_s']:.0f} CPU s: status {tr['status']}, code "
                 f"({tr['boost']}, {tr['pw']}), tap {tr['tap']}, V {tr['v']}, H {tr['h']}; the sweep", t_wall)
        sw = rnm.sweep(exe, files[db], db, work / f"sweep_{db}db")
        c_a = cpu_seconds()
        widths = training.dfe_sweep_widths(sw, tap_v)
        gap, adapted, best, best_w = training.dfe_adapt_gap(widths, tr)
        o = dict(train=tr, gap=gap, adapted=adapted, best=best, best_w=best_w, sweep_cpu_s=sw.cpu_s,
                 eye_cpu_s=cpu_seconds() - c_a)
        if db == 28:
            ctle = training.sweep_widths(sw)
            o["gain"], _, o["ctle_best"], o["ctle_best_w"] = training.dfe_gain(widths, tr, ctle)
        progress(f"{db} dB: swept in {sw.cpu_s:.0f} CPU s, eyes in {o['eye_cpu_s']:.0f} CPU s: gap "
                 f"{gap:.4f} UI", t_wall)
        out[db] = o
    c3 = cpu_seconds()

    for db in training.DFE_CHANNELS:
        print(f"adapt_gap_{db}db_ui = {out[db]['gap']:.4f}")
    o28 = out[28]
    print(f"gain_28db_ui = {o28['gain']:.4f}")
    print(f"ctle_only_best_28db_ui = {o28['ctle_best_w']:.4f}")
    print(f"ctle_only_best_boost_28db = {o28['ctle_best'][0]}")
    print(f"ctle_only_best_pw_28db = {o28['ctle_best'][1]}")
    for db in training.DFE_CHANNELS:
        o, tr = out[db], out[db]["train"]
        de, do, ea, eb = tr["trims"]
        print(f"status_{db}db = {tr['status']}")
        print(f"boost_{db}db = {tr['boost']}")
        print(f"pw_{db}db = {tr['pw']}")
        print(f"tap_{db}db = {tr['tap']}")
        print(f"tap_mv_{db}db = {tap_v[tr['tap']] * 1e3:.3f}")
        print(f"mask_v_{db}db = {tr['v']}")
        print(f"mask_h_{db}db = {tr['h']}")
        print(f"trim_de_{db}db = {de}")
        print(f"trim_do_{db}db = {do}")
        print(f"trim_ea_{db}db = {ea}")
        print(f"trim_eb_{db}db = {eb}")
        print(f"eye_adapted_{db}db_ui = {o['adapted']:.4f}")
        print(f"eye_best_{db}db_ui = {o['best_w']:.4f}")
        print(f"best_boost_{db}db = {o['best'][0]}")
        print(f"best_pw_{db}db = {o['best'][1]}")
        print(f"best_tap_{db}db = {o['best'][2]}")
        print(f"train_bits_{db}db = {tr['train_bits']}")
        print(f"train_us_{db}db = {tr['train_us']:.3f}")
        print(f"prbs_errors_{db}db = {tr['prbs_err']}")
        print(f"mission_bits_{db}db = {tr['mission_bits']}")
        print(f"dfe_cfg_{db}db = {tr['dfe_cfg']}")
    print(f"dfe_record_synthetic = {1 if synthetic else 0}")
    print(f"dfe_tap_max_mv = {max(tap_v) * 1e3:.3f}")
    print(f"dfe_settle_ps = {p['dfe_settle_s'] * 1e12:.3f}")

    c4 = cpu_seconds()
    (work / f"{NAME}.json").write_text(json.dumps({
        "corner": corner, "dfe_record_synthetic": synthetic,
        "channels": {str(db): dict(status=out[db]["train"]["status"], boost=out[db]["train"]["boost"],
                                   pw=out[db]["train"]["pw"], tap=out[db]["train"]["tap"],
                                   trims=list(out[db]["train"]["trims"]), v=out[db]["train"]["v"],
                                   h=out[db]["train"]["h"], gap_ui=out[db]["gap"],
                                   best=list(out[db]["best"]), best_ui=out[db]["best_w"],
                                   trace=str(out[db]["train"]["trace"]),
                                   train_bits=out[db]["train"]["train_bits"])
                     for db in training.DFE_CHANNELS},
        "gain_28db_ui": o28["gain"]}, indent=1) + "\n")
    print(f"cpu_s_block_runs_and_build = {c1 - c0:.1f}")
    print(f"cpu_s_channel_records = {c2 - c1:.1f}")
    print(f"cpu_s_model_runs = {c3 - c2:.1f}")
    print(f"cpu_s_eye_sweeps = {sum(out[db]['eye_cpu_s'] for db in training.DFE_CHANNELS):.1f}")
    print(f"cpu_s_total = {c4 - c0:.1f}")
    print(f"wall_s = {time.time() - t_wall:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SpiceError, rnm.ModelError, ValueError, OSError, RuntimeError) as e:
        fail(str(e))

#!/usr/bin/env python3
"""The lock floors' sweep: the monitor's mask against the eye, 16 to 28 dB, by the model.

What it runs (`make lock-sweep`; a longer run outside CI):
  1. at each corner (default tt and ss) the block runs (scripts/unmurk/sweeps.py
     block_params; --reuse takes a parameter file already in the folder);
  2. the channels: 16, 20, 24, 28 dB are the bench channels (benches/channels/);
     the others (default 18, 22, 23, 25, 26, 27 dB) the 16 dB channel's trace
     lengthened, fitted into the run folder (benches/channel.py fit_one); each
     one's S21 to 100 GHz by ngspice makes a further channel record of the
     model's parameter file (modelparams.with_channel: the three records of
     the block runs are kept as they are);
  3. on each channel and corner, the model around the real logic (rnm.train, seeds
     --seeds, default 1 to 5, noise on, the logic's reset values but LOCK_CFG's floors written to 0 right
     after reset, so that every adapted mask goes on to the lock check), and the
     noise-free sweep of every code (rnm.sweep; training.sweep_widths at +-25 mV);
  4. the relation: at the adapted code, the monitor's mask (V, H; the centred
     half-width H in phase codes, UI/64) against the sweep's eye width at +-25 mV;
     the lock check's verdict (status 4: passed; 13: failed) with the floors off;
     and what the reset floors (rtl/regs.sv VminReset, HminReset) make of it.
  5. writes the result (--out, default docs/lock-sweep.md): a generated file that
     names this script, the commit and the runs.

Run:  python3 scripts/lock_sweep.py [--corners tt ss] [--losses 16 18 ...] [-j 3]
                                   [--seeds 1 ...] [--dir build/lock-sweep] [--reuse]
                                   [--out docs/lock-sweep.md]
It exits non-zero, naming what failed, when a block run, a fit, the build or a model run fails.
"""
import argparse
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import numpy as np  # noqa: E402

from unmurk import modelparams as mp  # noqa: E402
from unmurk import rnm, sweeps, training  # noqa: E402

ADDR_LOCK_CFG = 0x4C
SPEC_EYE_UI = 0.35          # the specification's eye width at +-25 mV
DEFAULT_LOSSES = (16, 18, 20, 22, 23, 24, 25, 26, 27, 28)
DEFAULT_SEEDS = (1, 2, 3, 4, 5)


def lock_cfg(vmin, hmin, chk_log):
    """LOCK_CFG's value: [5:0] V floor, [13:8] H floor, [20:16] the lock check's log2 length."""
    for x, n in ((vmin, 63), (hmin, 63), (chk_log, 31)):
        if not 0 <= x <= n:
            raise ValueError(f"lock_cfg: {x} is out of its field's range 0..{n}")
    return (chk_log << 16) | (hmin << 8) | vmin


def status_at(row, vmin, hmin):
    """The status a run ends in with the floors vmin, hmin, from its run with the floors off:
    12 when a floor refuses its adapted mask (the compare comes first, in Lock), else its own."""
    if row["status"] in (4, 13) and (row["v"] < vmin or row["h"] < hmin):
        return 12
    return row["status"]


def run_one(job):
    """A sweep (kind 'sweep': the eye width at +-25 mV by code) or a training (kind 'train'),
    in a worker process."""
    exe, params, db, folder = job["exe"], job["params"], job["db"], Path(job["folder"])
    if job["kind"] == "sweep":
        sw = rnm.sweep(exe, params, db, folder)
        w = training.sweep_widths(sw)
        sweeps.log(f"{job['corner']} {db} dB: swept ({sw.cpu_s:.0f} CPU s)")
        return dict(job, widths={f"{b},{p}": e.width for (b, p), e in w.items()}, cpu_s=sw.cpu_s)
    tr = rnm.train(exe, params, db, folder, seed=job["seed"], writes=job["writes"])
    keep = {k: tr[k] for k in ("status", "boost", "pw", "v", "h", "prbs_err", "mission_bits",
                               "train_bits", "latency_words")}
    sweeps.log(f"{job['corner']} {db} dB seed {job['seed']}: status {tr['status']}, code "
               f"({tr['boost']}, {tr['pw']}), V {tr['v']}, H {tr['h']}, {tr['cpu_s']:.0f} CPU s")
    return dict(job, **keep, cpu_s=tr["cpu_s"])


def join(results):
    """The training rows with their eyes: each training's adapted code's eye width at +-25 mV
    and the best of its channel's sweep (a run that did not lock keeps its code's eye)."""
    widths = {(r["corner"], r["db"]): {tuple(int(x) for x in k.split(",")): v for k, v in r["widths"].items()}
              for r in results if r["kind"] == "sweep"}
    cpu = {(r["corner"], r["db"]): r["cpu_s"] for r in results if r["kind"] == "sweep"}
    rows = []
    for r in results:
        if r["kind"] != "train":
            continue
        w = widths[(r["corner"], r["db"])]
        top = max(w.values())
        best = min(c for c, x in w.items() if x >= top - 1e-9)
        rows.append(dict({k: v for k, v in r.items() if k not in ("exe", "params", "folder", "writes", "kind")},
                         eye_adapted_ui=w[(r["boost"], r["pw"])], eye_best_ui=top, best_code=list(best),
                         mask_ui=2 * r["h"] / 64.0, sweep_cpu_s=cpu[(r["corner"], r["db"])]))
    return rows


RELATION_BAND_UI = (0.25, 0.50)   # eyes about the specification's 0.35 UI where the relation is read


def choose_h_floor(rows, spec_ui=SPEC_EYE_UI, band=RELATION_BAND_UI):
    """The H floor from the rows (floors off), as a dict:
    good_h  the lowest H of an adapted eye of at least spec_ui (a floor above it refuses that eye);
    bad_h   the highest H of a run that failed the lock check or whose eye is below spec_ui;
    d_min, d_max  the eye less the mask 2H/64 (UI) over the runs that reached the lock check with
            an eye within `band`: the monitor's mask reads the eye that much narrower;
    h_at_spec  the H that an eye of spec_ui reads at d_max: floor((spec_ui - d_max) x 32);
    floor   the smaller of good_h and h_at_spec (None without a good eye): no eye of spec_ui or
            more, in these runs or at the relation's widest offset, is refused;
    failed_accepted  the runs that failed the lock check with H at or above the floor."""
    checked = [r for r in rows if r["status"] in (4, 13)]
    good = [r["h"] for r in checked if r["eye_adapted_ui"] >= spec_ui]
    bad = [r["h"] for r in rows if r["status"] == 13 or (r["status"] == 4 and r["eye_adapted_ui"] < spec_ui)]
    d = [r["eye_adapted_ui"] - 2 * r["h"] / 64 for r in checked if band[0] <= r["eye_adapted_ui"] <= band[1]]
    out = dict(good_h=min(good) if good else None, bad_h=max(bad) if bad else None,
               d_min=min(d) if d else None, d_max=max(d) if d else None, n_band=len(d))
    out["h_at_spec"] = int((spec_ui - out["d_max"]) * 32 // 1) if d else None
    if not good:
        out["floor"] = None
    else:
        out["floor"] = min(out["good_h"], out["h_at_spec"]) if d else out["good_h"]
    out["failed_accepted"] = [r for r in rows if r["status"] == 13 and out["floor"] is not None
                              and r["h"] >= out["floor"]]
    return out


def _s(x):
    return "-" if x is None else str(x)


def write_doc(path, rows, chans, args, commit, vmin, hmin, chk_log, cmd):
    ch = choose_h_floor(rows)
    L = ["# The lock floors' sweep: the monitor's mask against the eye (model)", "",
         f"Generated by `scripts/lock_sweep.py` (`{cmd}`) on commit {commit}; do not edit by hand.",
         "Model runs (the real logic of rtl/ in model/, Verilator), parameters from the block runs of "
         f"each corner, training seeds {', '.join(str(x) for x in args.seeds)}, noise on; LOCK_CFG written to "
         f"0x{lock_cfg(0, 0, chk_log):06X} (floors 0, the lock check of 2^{chk_log} core cycles) right "
         "after reset, so that every adapted mask goes on to the lock check. Eyes: the noise-free "
         "sweep of every code (the same executable), eye width at +-25 mV (scripts/unmurk/eye.py).", "",
         "## Channels", "",
         "| channel | netlist | loss from the model's taps at 6.25 GHz |", "|---|---|---|"]
    for db in sorted(chans):
        c = chans[db]
        L.append(f"| {db} dB | {c['netlist']} | {c['loss']:.2f} dB |")
    L += ["", "## Runs", "",
          "H is the centred mask's half-width in phase codes (UI/64), 2H/64 the mask's width in UI. "
          "Status with the floors off: 4 locked (the lock check passed), 13 the lock check failed, "
          "11 a time-out, 12 never here (floors 0). The last column: the status with the reset floors "
          f"V {vmin}, H {hmin} (rtl/regs.sv), derived from the run (the floors' compare in Lock comes "
          "first; nothing before it depends on them).", "",
          "| corner | channel | seed | status (floors off) | code | V | H | mask 2H/64 (UI) | eye at +-25 mV (UI) "
          "| eye less mask (UI) | best eye (UI) | PRBS errors in mission | latency (words) | status at the reset floors |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: (r["corner"], r["db"], r["seed"])):
        L.append(f"| {r['corner']} | {r['db']} dB | {r['seed']} | {r['status']} | ({r['boost']}, {r['pw']}) | {r['v']} | {r['h']} "
                 f"| {r['mask_ui']:.4f} | {r['eye_adapted_ui']:.4f} | {r['eye_adapted_ui'] - r['mask_ui']:+.4f} "
                 f"| {r['eye_best_ui']:.4f} | {r['prbs_err']} in {r['mission_bits']} | {r['latency_words']} "
                 f"| {status_at(r, vmin, hmin)} |")
    diffs = [r["eye_adapted_ui"] - r["mask_ui"] for r in rows if r["status"] in (4, 13)]
    L += ["", "## The relation", ""]
    if diffs:
        L.append(f"Over the {len(diffs)} runs that reached the lock check, the eye at +-25 mV less the "
                 f"mask 2H/64 is {min(diffs):+.4f} to {max(diffs):+.4f} UI.")
    L.append(f"Lowest H of an adapted eye of at least {SPEC_EYE_UI} UI: {_s(ch['good_h'])}; "
             f"highest H of a run whose eye is below {SPEC_EYE_UI} UI or that failed the lock check: "
             f"{_s(ch['bad_h'])}.")
    if ch["n_band"]:
        L.append(f"Over the {ch['n_band']} runs with an eye of {RELATION_BAND_UI[0]} to {RELATION_BAND_UI[1]} UI "
                 f"the monitor's mask reads the eye {ch['d_min']:.4f} to {ch['d_max']:.4f} UI narrower "
                 f"(eye less 2H/64); an eye of {SPEC_EYE_UI} UI at the widest of these reads "
                 f"H = floor(({SPEC_EYE_UI} - {ch['d_max']:.4f}) x 32) = {ch['h_at_spec']}.")
    L.append(f"The H floor that refuses none of these eyes of at least {SPEC_EYE_UI} UI, nor one at the "
             f"relation's widest offset: {_s(ch['floor'])} (the smaller of the two above). Runs that failed "
             f"the lock check with H at or above it: {len(ch['failed_accepted'])}.")
    refused = [r for r in rows if status_at(r, vmin, hmin) == 12 and r["eye_adapted_ui"] >= SPEC_EYE_UI]
    accepted_bad = [r for r in rows if status_at(r, vmin, hmin) == 4 and r["eye_adapted_ui"] < SPEC_EYE_UI]
    failed_check = [r for r in rows if status_at(r, vmin, hmin) == 13]
    L.append(f"At the reset floors (V {vmin}, H {hmin}): eyes of at least {SPEC_EYE_UI} UI refused: "
             f"{len(refused)}; locked with an eye below {SPEC_EYE_UI} UI: {len(accepted_bad)}; "
             f"the floor passed and the lock check failed: {len(failed_check)}.")
    cpu = sum(r["cpu_s"] for r in rows) + sum({(r["corner"], r["db"]): r["sweep_cpu_s"] for r in rows}.values())
    L += ["", f"CPU time of the model runs: {cpu:.0f} s ({len(rows)} trainings, "
          f"{len({(r['corner'], r['db']) for r in rows})} sweeps).", ""]
    Path(path).write_text("\n".join(L))
    return ch["floor"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--losses", nargs="+", type=int, default=list(DEFAULT_LOSSES))
    ap.add_argument("--seeds", nargs="+", type=int, default=list(DEFAULT_SEEDS),
                    help="training seeds (default 1 to 5)")
    ap.add_argument("-j", type=int, default=3, help="model runs at a time (default 3)")
    ap.add_argument("--dir", default=str(ROOT / "build" / "lock-sweep"))
    ap.add_argument("--reuse", action="store_true", help="take the parameter files already in --dir")
    ap.add_argument("--out", default=str(ROOT / "docs" / "lock-sweep.md"))
    a = ap.parse_args()
    work = Path(a.dir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    commit = sweeps.git_commit()
    vmin, hmin = sweeps.reset_value("VminReset"), sweeps.reset_value("HminReset")
    chk_log = sweeps.reset_value("ChkLogReset")
    writes = [(ADDR_LOCK_CFG, lock_cfg(0, 0, chk_log))]
    sweeps.log(f"lock sweep on {commit}: corners {a.corners}, losses {a.losses}, in {work}")
    exe = rnm.build(work / "obj")
    sweeps.log(f"model built: {exe}")
    chans = {}
    for db in a.losses:
        if db in (8, 12, 16):
            continue
        d, h, loss, path = sweeps.channel_record(db, work / "channels")
        chans[db] = dict(delay=d, taps=h, loss=loss, netlist=str(Path(path).relative_to(ROOT)))
        sweeps.log(f"channel {db} dB: {path}, {h.size} taps, {loss:.2f} dB from the taps")
    jobs = []
    for c in a.corners:
        base = sweeps.block_params(work / f"params_{c}", c, reuse=a.reuse)
        for db in a.losses:
            if db in (8, 12, 16):
                params = base
            else:
                params = sweeps.params_with(base, db, chans[db]["delay"], chans[db]["taps"],
                                            work / c / f"model_params_{db}db.txt")
            jobs.append(dict(kind="sweep", exe=str(exe), params=str(params), db=db, corner=c, seed=0,
                             folder=str(work / c / f"{db}db" / "sweep"), writes=writes))
            for seed in a.seeds:
                jobs.append(dict(kind="train", exe=str(exe), params=str(params), db=db, corner=c, seed=seed,
                                 folder=str(work / c / f"{db}db" / f"train_seed{seed}"), writes=writes))
    if 16 in a.losses:
        p = mp.read_file(base)
        chans[16] = dict(loss=float(-20 * np.log10(2 * abs(mp.response_at(p["ch16_taps"], 6.25e9)))),
                         netlist="benches/channels/channel_16db.sp")
    rows = join(sweeps.pool_map(run_one, jobs, a.j))
    (work / "lock_sweep.json").write_text(json.dumps(rows, indent=1) + "\n")
    cmd = "python3 scripts/lock_sweep.py " + " ".join(sys.argv[1:])
    hfloor = write_doc(a.out, rows, chans, a, commit, vmin, hmin, chk_log, cmd.strip())
    sweeps.log(f"wrote {a.out}; H floor that refuses no eye of {SPEC_EYE_UI} UI or more: at most {hfloor}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (rnm.ModelError, ValueError, RuntimeError, OSError) as e:
        print(f"lock_sweep: FAILED: {e}", file=sys.stderr)
        sys.exit(1)

"""Longer model sweeps outside sign-off: their shared steps (block runs, further channels, runs).

The make targets `lock-sweep` (scripts/lock_sweep.py) and `seed-spread`
(scripts/seed_spread.py) start here:

    block_params(folder, corner, reuse)  the model's parameter file of this corner's block runs
                                         (modelparams.write), or the one already in folder
    channel_netlist(db, work)            the netlist of a channel of db dB: the bench channel's
                                         (benches/channels/) when there is one, else the 16 dB
                                         channel's trace lengthened, fitted into work/ by
                                         benches/channel.py's fit_one
    channel_record(db, work)             (bulk delay, taps) of that channel as modelparams writes
                                         a channel record (its S21 to 100 GHz by ngspice)
    params_with(base, db, delay, taps, path)  a parameter file with the further channel record
    reset_value(name)                    a reset value of rtl/regs.sv (localparam NAME = W'dN)
    git_commit()                         the checkout's commit, with "+changes" when it is dirty

Every function raises RuntimeError or ValueError naming what failed.
"""
import importlib.util
import re
import subprocess
import sys
import time
from pathlib import Path

from . import channel as chl
from . import modelparams as mp

ROOT = Path(__file__).resolve().parents[2]


def log(msg):
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def block_params(folder, corner, reuse=False):
    """The parameter file of this corner's block runs in folder (model_params.txt): written by
    modelparams.write, or, with reuse, the file already there (its provenance must name the
    corner)."""
    folder = Path(folder)
    path = folder / "model_params.txt"
    if reuse and path.is_file():
        p = mp.read_file(path)
        if not str(p["provenance"]).endswith(f":{corner}"):
            raise ValueError(f"{path}: provenance {p['provenance']} is not of corner {corner}")
        log(f"block runs {corner}: the file in {folder} (reused)")
        return path
    folder.mkdir(parents=True, exist_ok=True)
    log(f"block runs {corner}: into {folder} (some 3 to 4 minutes on two processes)")
    mp.write(folder, corner=corner, provenance=f"scripts/unmurk/sweeps.py:{corner}",
             log=lambda m: log(f"block runs {corner}: {m}"))
    return path


def _bench_channel():
    spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def channel_netlist(db, work, generator="scripts/unmurk/sweeps.py"):
    """(subcircuit name, netlist path) of a channel of db dB at 6.25 GHz."""
    name = f"channel_{int(db)}db"
    if name in chl.CHANNELS:
        return name, chl.channel_path(name)
    work = Path(work)
    out = work / f"{name}.sp"
    bench = _bench_channel()
    bench.fit_one(name, float(db), out, work / "fit", generator=generator,
                  log=lambda m: log(m))
    return name, out


def channel_record(db, work):
    """(bulk delay s, taps) of the channel of db dB, as modelparams writes a channel record,
    and its loss at 6.25 GHz from the taps (dB)."""
    name, path = channel_netlist(db, work)
    folder = Path(work) / f"s21_{int(db)}db"
    folder.mkdir(parents=True, exist_ok=True)
    f, s21 = chl.sweep(name, fmax=mp.FMAX, df=mp.DF, path=path, folder=folder)
    d, h = mp.channel_taps(f, s21)
    loss = float(-20 * __import__("numpy").log10(2 * abs(mp.response_at(h, chl.F_LOSS))))
    return d, h, loss, path


def params_with(base, db, delay, taps, path):
    """Write base (a parameter file's path) with the further channel record of db dB to path."""
    p = mp.with_channel(mp.read_file(base), db, delay, taps)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    return mp.write_file(path, p)


def reset_value(name, path=None):
    """The reset value N of `localparam logic [..] NAME = W'dN;` in rtl/regs.sv."""
    text = Path(path or ROOT / "rtl" / "regs.sv").read_text()
    m = re.search(rf"localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*\d+'d(\d+)\s*;", text)
    if not m:
        raise ValueError(f"rtl/regs.sv: no reset value {name}")
    return int(m.group(1))


def git_commit():
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    c = git("rev-parse", "--short", "HEAD")
    if not c:
        raise RuntimeError("git rev-parse failed: not a checkout?")
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return c + ("+changes" if dirty else "")


def pool_map(fn, jobs, workers):
    """fn(job) over jobs in `workers` processes, in order; the first failure raises."""
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(fn, jobs))


if __name__ == "__main__":
    sys.exit("scripts/unmurk/sweeps.py is a module: see scripts/lock_sweep.py")

"""The lane trains itself: the block runs, the model and the real logic, as the benches call them.

Both benches `model` and `lane` start here, at their corner and in their own
run folder:

1. `block_params`: the project's blocks run in ngspice at this corner
   (scripts/unmurk/modelparams.py) and write the model's parameter file,
   `model_params.txt`, into the run folder;
2. `build`: Verilator compiles the real-number models (model/) around the
   real logic (rtl/) once;
3. `train`: from reset, the logic calibrates the four slicers and adapts the
   CTLE on the model of one channel, and locks to PRBS7 (scripts/unmurk/rnm.py);
4. `sweep_widths`: every (boost, peak-width) code in the model, noise off, at
   the same phase rule (the data clock on the cursor of each code's pulse
   response), measured by the project's one eye measurement
   (scripts/unmurk/eye.py, eye_scan at the +-25 mV mask);
5. `margins_1e12`: the 1e-12 estimates of the adapted code, from its
   noise-free eye and the model's stated noise and jitter.

The gap of a channel (the specification's adaptation rows) is the sweep's best
eye width less the adapted code's, both from the same sweep.  A training run
that ends without lock has adapted nothing: its code's eye width is taken as
0 UI, so its gap is the sweep's best width.

The DFE mode (bench `model_dfe`): the parameter file carries the DFE record
(block_params(dfe=...)); `dfe_sweep_widths` takes the same noise-free sweep
(one y(t) a CTLE code) and measures the equalised eye (eye.py eye_scan_dfe:
the waveform less the tap's equivalent input times the sign of the previous
bit) at each of the 32 tap codes; the sweep being noise-free and its eyes
measured where they are open, the decided bits are the bits sent.
`dfe_adapt_gap` is the best equalised eye over every (boost, peak width, tap)
less the adapted setting's; `dfe_gain` the adapted setting's equalised eye
less the CTLE-only mode's best eye (eye_scan, no tap) over every (boost, peak
width) of the same sweep.  A training without lock counts 0 UI as above.
"""
from pathlib import Path

import numpy as np

from . import eye as eyelib

UI = 80e-12
MASK_V = 0.025              # the specification's +-25 mV eye mask
Q_1E12 = 7.034              # the Gaussian tail at 1e-12: Q with 0.5 erfc(Q / sqrt 2) = 1e-12
CHANNELS = (8, 12, 16)
DFE_CHANNELS = (20, 24, 28)  # the DFE mode's bench channels (benches/channels/)
STATUS_LOCKED = 4


def block_params(folder, corner, provenance, dfe=None):
    """The model's parameter file from this corner's block runs: (path, summary dict).

    Every bench that needs the file runs the block runs itself, in its own run folder
    (scripts/unmurk/modelparams.py write()): no bench reads another's results, so a
    planted fault's rerun, a bench run by hand and a sign-off run make the file the
    same way.  The runs' progress lines go to stderr (the benches' stdout carries
    their figures only), each with the block runs' wall time so far.  dfe: as
    modelparams.write takes it (None: no DFE record; True: the tap's block run;
    a dict: a record given).
    """
    import sys
    import time
    from . import modelparams
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    log = lambda line: print(f"block runs {corner} [{time.time() - t0:5.0f} s] {line}",  # noqa: E731
                             file=sys.stderr, flush=True)
    path = modelparams.write(folder, corner=corner, provenance=provenance, log=log, dfe=dfe)
    return path, modelparams.summary(folder)


def build_model(folder):
    """The model's executable (rnm.build), built in `folder`.  Returns its path."""
    from . import rnm
    return rnm.build(folder)


def params_and_model(work, corner, provenance, dfe=None):
    """block_params and build_model side by side (the build in a thread of its own, its
    compiler a process of its own): (params path, summary, executable).  The block runs
    wait for nothing, and the build's minutes leave the path to the first training."""
    from concurrent.futures import ThreadPoolExecutor
    work = Path(work)
    with ThreadPoolExecutor(max_workers=1) as ex:
        fut = ex.submit(build_model, work / "obj")
        params, summary = block_params(work / "params", corner, provenance, dfe=dfe)
        exe = fut.result()
    return params, summary, exe


def code_width(entry, mask=MASK_V):
    """Eye width (UI) of one code's noise-free sweep waveform at the mask.

    `entry` is (t, y, bits, t_first_bit, cursor_s): the bits' eyes are centred
    a cursor after each bit's launch, so the nominal UI of bit k starts half a
    UI before that; eye_scan searches every phase around it.
    """
    t, y, bits, t_first, cursor = entry
    t0 = t_first + cursor - 0.5 * UI
    return eyelib.eye_scan(t, y, UI, bits, t0, mask)


def sweep_widths(sweep, mask=MASK_V):
    """{code: Eye} over every code of a sweep."""
    return {code: code_width(entry, mask) for code, entry in sweep.items()}


def best_code(widths):
    """The sweep's widest code: (code, width); a tie goes to the lower boost, then peak width."""
    top = max(e.width for e in widths.values())
    code = min(c for c, e in widths.items() if e.width >= top - 1e-9)
    return code, widths[code].width


def adapt_gap(widths, trained):
    """(gap in UI, adapted width, best code, best width) of one channel."""
    code, best = best_code(widths)
    if trained["status"] != STATUS_LOCKED:
        adapted = 0.0
    else:
        adapted = widths[(trained["boost"], trained["pw"])].width
    return best - adapted, adapted, code, best


def dfe_sweep_widths(sweep, tap_v, mask=MASK_V):
    """{(boost, pw, tap): Eye}: the equalised eye of every CTLE code of a sweep at each tap code,
    tap_v the DFE record's equivalent inputs of codes 0..31 (V)."""
    taps = np.asarray(tap_v, dtype=float)
    if taps.ndim != 1 or taps.size != 32 or not np.all(np.isfinite(taps)):
        raise ValueError("dfe_sweep_widths: tap_v must be the 32 finite values of tap codes 0..31")
    out = {}
    for (b, pw), (t, y, bits, t_first, cursor) in sweep.items():
        t0 = t_first + cursor - 0.5 * UI
        for c, e in enumerate(eyelib.eye_scan_dfe_taps(t, y, UI, bits, t0, mask, taps)):
            out[(b, pw, c)] = e
    return out


def dfe_best(widths):
    """The widest (boost, pw, tap): (setting, width); a tie goes to the lower boost, then peak
    width, then tap."""
    top = max(e.width for e in widths.values())
    code = min(c for c, e in widths.items() if e.width >= top - 1e-9)
    return code, widths[code].width


def dfe_adapted_width(widths, trained):
    """The adapted setting's equalised eye width (0 without lock)."""
    if trained["status"] != STATUS_LOCKED:
        return 0.0
    return widths[(trained["boost"], trained["pw"], trained["tap"])].width


def dfe_adapt_gap(widths, trained):
    """(gap in UI, adapted width, best setting, best width) of one channel in DFE mode."""
    code, best = dfe_best(widths)
    adapted = dfe_adapted_width(widths, trained)
    return best - adapted, adapted, code, best


def dfe_gain(widths, trained, ctle_widths):
    """(gain in UI, adapted equalised width, CTLE-only best code, its width): the adapted DFE
    setting's equalised eye less the CTLE-only mode's best eye (sweep_widths, no tap)."""
    code, best = best_code(ctle_widths)
    adapted = dfe_adapted_width(widths, trained)
    return adapted - best, adapted, code, best


def margins_1e12(entry, sigma_v, sigma_t, q=Q_1E12):
    """The 1e-12 estimates of one code from its noise-free eye: (width in UI, height in V).

    Dual-tail estimate with Gaussian tails: the horizontal margin is the eye's
    width at a mask of q x sigma_v (where the noise alone errs at 1e-12) less
    2 q x sigma_t of clock jitter; the vertical margin is the inner eye height
    at the data clock (the cursor), the worst over the jitter's +-q x sigma_t
    about it, less 2 q x sigma_v.  Either is negative where the estimate errs
    more often than 1e-12.
    """
    t, y, bits, t_first, cursor = entry
    if not (np.isfinite(sigma_v) and sigma_v >= 0 and np.isfinite(sigma_t) and sigma_t >= 0):
        raise ValueError(f"margins_1e12: noise and jitter must be finite and >= 0 "
                         f"(got {sigma_v}, {sigma_t})")
    b = np.asarray(bits)
    t0 = t_first + cursor - 0.5 * UI
    e = eyelib.eye_scan(t, y, UI, b, t0, q * sigma_v)
    width = e.width - 2 * q * sigma_t / UI
    centres = t_first + cursor + np.arange(b.size) * UI
    worst = np.inf
    for dtj in (-q * sigma_t, 0.0, q * sigma_t):
        s = np.interp(centres + dtj, t, y)
        ones, zeros = s[b == 1], s[b == 0]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError("margins_1e12: the bits need both ones and zeros")
        worst = min(worst, float(ones.min() - zeros.max()))
    height = worst - 2 * q * sigma_v
    return float(width), float(height)


def read_params(path):
    """The model's parameter file as a dict, ctle_h as {(boost, pw): taps}.

    Read and validated by scripts/unmurk/modelparams.py read_file (records in
    order, every count as stated, every value finite); anything else, and a
    missing file, raises ValueError naming the file and the key.
    """
    from . import modelparams
    try:
        p = modelparams.read_file(path)
    except OSError as e:
        raise ValueError(f"model parameters {path}: can't be read ({e})") from None
    except modelparams.ParamsError as e:
        msg = str(e)
        raise ValueError(msg if str(path) in msg else f"model parameters {path}: {msg}") from None
    p["ctle_h"] = {(int(b), int(pw)): g for b, pw, g in p["ctle_h"]}
    return p


def pulse(p, ch, code):
    """The linear pulse at the CTLE output for one transmitted bit of 1 V, from the parameters.

    The bit rises linearly over tx_edge_s from its launch at t = 0, holds to one
    UI and falls over tx_edge_s, on the dt grid; it goes through the channel's
    taps and the code's CTLE taps (no compression).  Returns (t, y) with the
    bulk delays added back, so t is from the bit's launch.
    """
    dt, ui, edge = p["dt_s"], p["ui_s"], p["tx_edge_s"]
    n = int(round((ui + edge) / dt)) + 2
    tt = np.arange(n) * dt
    x = np.clip(np.minimum(tt / edge, (ui + edge - tt) / edge), 0.0, 1.0)
    y = np.convolve(np.convolve(x, p[f"ch{ch}_taps"]), p["ctle_h"][tuple(code)])
    t = np.arange(y.size) * dt + p[f"ch{ch}_delay_s"] + p["ctle_delay_s"]
    return t, y


def rule_code(p, ch):
    """The first lane's bench rule on the model's own responses (the cross-check, never the pick).

    The code whose pulse has the largest peak-distortion eye (lanepick.pulse_eye);
    among openings within 1e-4 of the best (for a 1 V bit), the lower boost, then
    the lower peak width.  Returns (code, opening).
    """
    from .lanepick import pulse_eye
    if abs(p["ui_s"] - UI) > 1e-15:
        raise ValueError(f"rule_code: the pulse-eye rule is written for a UI of {UI} s")
    scored = []
    for b in range(16):
        for pw in range(8):
            t, y = pulse(p, ch, (b, pw))
            scored.append((pulse_eye(t, y)[0], (b, pw)))
    top = max(s[0] for s in scored)
    opening, code = min(((o, c) for o, c in scored if o >= top - 1e-4), key=lambda s: s[1])
    return code, float(opening)

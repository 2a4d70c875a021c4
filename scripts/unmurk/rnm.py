"""The real-number lane (model/*.sv around rtl/*.sv) from Python: build it, run it, read what it writes.

The executable is model/tb_lane.sv built by Verilator (`--binary --timing`,
at most `-j 2`); its modes and files are described in that file's header.
Every function raises ModelError (a RuntimeError: a build or a run failed)
or ValueError (a result file) with a message that names what failed: a
missing file, a garbled line, a non-zero exit, a missing `end` marker.

    build(folder) -> path of the executable
    sources(top=True) -> the files build() compiles, in order
    train(exe, params, channel, folder, seed=1, max_bits=4_000_000, ..., dfe=None) -> dict
    sweep(exe, params, channel, folder, bits=286) -> {(boost, pw): (t, y, bits, t_first_bit, cursor_s)}
    fixed(exe, params, channel, codes, trims, mask, first_bit, nbits, noise, folder, ..., tap=0) -> dict
    read_trace(path) -> list of dicts
    read_summary(path), read_sweep(path), read_fixed(path): the result files alone

Times are physical (seconds from the launch of bit 0 at the transmitter),
voltages differential (V).  `channel` is 8, 12 or 16 (dB), or N for a parameter file
that carries a further channel record chN (modelparams.with_channel).
"""
import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
# Packages before the modules that import them.
MODEL_ORDER = ["model_params.sv", "tx_model.sv", "channel_model.sv", "ctle_model.sv",
               "slicer_model.sv", "eom_model.sv", "lane_model.sv", "tb_lane.sv"]
EXE_NAME = "tb_lane"
CHANNELS = (8, 12, 16)
CORE_PERIOD_S = 1.28e-9       # clk_i, 781.25 MHz (16 UI at 80 ps); train_us uses it


class ModelError(RuntimeError):
    """The model's build or run failed (the compiler's or the model's own message)."""


ADAPT_INST_RE = re.compile(r"^\s*adapt_search\b\s*(?:#\s*\((?:[^;]*?)\))?\s*(\w+)\s*\(",
                           re.MULTILINE | re.DOTALL)


def sources(top=True):
    """The files to compile, in order: the model's packages, lane_model, (with top) tb_lane,
    then rtl/*.sv.  A bench of its own on lane_model takes sources(top=False) and adds itself."""
    files = _sources()
    return files if top else [f for f in files if f.name != "tb_lane.sv"]


def _sources():
    missing = [f for f in MODEL_ORDER if not (MODEL / f).is_file()]
    if missing:
        raise ModelError(f"rnm.build: model files missing: {', '.join(missing)}")
    extra = sorted(p.name for p in MODEL.glob("*.sv") if p.name not in MODEL_ORDER)
    rtl = sorted(RTL.glob("*.sv"))
    if not (RTL / "unmurk_ctrl.sv").is_file():
        raise ModelError(f"rnm.build: {RTL / 'unmurk_ctrl.sv'} is missing")
    return [MODEL / f for f in MODEL_ORDER[:-2]] + [MODEL / f for f in extra] + \
        [MODEL / f for f in MODEL_ORDER[-2:]] + rtl


def adapt_instance(text=None):
    """The instance name of adapt_search inside unmurk_ctrl (None when there is none)."""
    if text is None:
        text = (RTL / "unmurk_ctrl.sv").read_text()
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    m = ADAPT_INST_RE.search(text)
    return m.group(1) if m else None


def build(folder):
    """Compile model/*.sv and rtl/*.sv into folder/obj/tb_lane; returns its path.

    Raises ModelError with the compiler's message on any failure (warnings
    are errors, as Verilator has them by default).  When unmurk_ctrl holds an
    adapt_search instance its name is passed as UNMURK_ADAPT_INST, so that the
    training trace can show every measurement.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    mdir = folder / "obj"
    inst = adapt_instance()
    # Optimisation by part (Verilator's own make variables): the model's run-time code
    # (OPT_FAST) and Verilator's run-time library with its timing scheduler (OPT_GLOBAL) at
    # -O2, the code that runs once at start-up (OPT_SLOW) at -O0.  Against -CFLAGS -O2 on
    # everything, measured by hand at tt on the same tree: the build 112.5 -> 57.2 CPU s, a
    # 16 dB training on the block runs' parameters 45.5 -> 44.8 CPU s (side by side), its
    # summary and trace byte for byte the same.
    cmd = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--timescale", "1ps/1fs",
           "-j", "2", "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O2",
           "--top-module", "tb_lane", "-o", EXE_NAME, "--Mdir", str(mdir)]
    if inst:
        cmd.append(f"+define+UNMURK_ADAPT_INST={inst}")
    cmd += [str(p) for p in sources()]
    try:
        r = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as e:
        raise ModelError(f"rnm.build: verilator is not on PATH ({e})") from None
    (folder / "build.log").write_text(r.stdout + r.stderr)
    exe = mdir / EXE_NAME
    if r.returncode != 0 or not exe.is_file():
        msg = "\n".join(ln for ln in (r.stderr + r.stdout).splitlines() if ln.startswith("%"))
        raise ModelError(f"rnm.build: verilator failed (exit {r.returncode}); log in "
                           f"{folder / 'build.log'}:\n{msg[:4000] or (r.stderr + r.stdout)[-4000:]}")
    (folder / "build_info.txt").write_text(f"adapt_inst {inst or '-'}\n")
    return exe


def _cpu():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def _run(exe, args, folder, who):
    exe = Path(exe).resolve()
    if not exe.is_file():
        raise ModelError(f"{who}: the executable {exe} does not exist (rnm.build makes it)")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    c0, w0 = _cpu(), time.monotonic()
    r = subprocess.run([str(exe)] + args, cwd=folder, capture_output=True, text=True)
    cpu, wall = _cpu() - c0, time.monotonic() - w0
    (folder / f"{who.split('.')[-1]}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        tail = "\n".join((r.stdout + r.stderr).strip().splitlines()[-12:])
        raise ModelError(f"{who}: {exe.name} {' '.join(args)} exited {r.returncode}:\n{tail}")
    return r.stdout, cpu, wall


def _params_arg(params):
    p = Path(params).resolve()
    if not p.is_file():
        raise ModelError(f"rnm: parameter file {p} does not exist")
    return f"+params={p}"


def _channel(channel):
    """+channel=N: one of CHANNELS, or a parameter file's further channel record chN (1..99 dB;
    the model stops, naming it, when the file has none)."""
    if not isinstance(channel, (int, np.integer)) or isinstance(channel, bool) or not 1 <= channel <= 99:
        raise ValueError(f"rnm: channel {channel!r} is not one of {CHANNELS} or a further channel "
                         "of 1..99 dB")
    return f"+channel={int(channel)}"


def _lines(path, kind, who):
    """The lines of a result file of `kind`, checked for its header and `end`."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{who}: {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != [kind, "1"]:
        raise ValueError(f"{who}: {path} does not start with '{kind} 1' "
                         f"(first line {lines[0][:60] if lines else '(empty)'!r})")
    if lines[-1].strip() != "end":
        raise ValueError(f"{who}: {path} has no `end` marker (the run ended early?)")
    return lines[1:-1]


def _kv(lines, path, who, multi=()):
    """`key value...` lines into a dict of strings (lists for keys in `multi`)."""
    d = {}
    for i, ln in enumerate(lines):
        w = ln.split()
        if not w or w[0].startswith("#"):
            continue
        if len(w) < 2:
            raise ValueError(f"{who}: {path}: line {i + 2} '{ln[:60]}' has no value")
        if w[0] in d:
            raise ValueError(f"{who}: {path}: key {w[0]} appears twice")
        d[w[0]] = w[1:] if w[0] in multi else w[1]
    return d


def _num(d, key, path, who, kind=float):
    if key not in d:
        raise ValueError(f"{who}: {path}: key {key} is missing")
    try:
        v = kind(d[key])
    except ValueError:
        raise ValueError(f"{who}: {path}: {key} = {d[key]!r} is not a number") from None
    if kind is float and not np.isfinite(v):
        raise ValueError(f"{who}: {path}: {key} = {d[key]!r} is not finite")
    return v


def read_trace(path):
    """The rows of a training trace: dicts with kind ('state' or 'meas'), bit, state,
    status, boost, pw, v, h, window, count (ints).  Raises ValueError on a missing
    file, a bad header, a garbled row or no `end`."""
    who = "rnm.read_trace"
    lines = _lines(path, "unmurk_trace", who)
    cols = ["bit", "state", "status", "boost", "pw", "v", "h", "window", "count"]
    rows = []
    for i, ln in enumerate(lines):
        w = ln.split()
        if not w or w[0].startswith("#") or w[0] in ("params", "channel", "meas_rows"):
            continue
        if w[0] not in ("state", "meas") or len(w) != 1 + len(cols):
            raise ValueError(f"{who}: {path}: line {i + 2} is garbled: {ln[:80]!r}")
        try:
            vals = [int(x) for x in w[1:]]
        except ValueError:
            raise ValueError(f"{who}: {path}: line {i + 2} has a non-integer field: "
                             f"{ln[:80]!r}") from None
        rows.append(dict(kind=w[0], **dict(zip(cols, vals))))
    return rows


def _dfe_arg(dfe, who):
    """+dfe=...: "adapt", or ("forced", code 0..31)."""
    if dfe == "adapt":
        return "+dfe=adapt"
    if isinstance(dfe, (tuple, list)) and len(dfe) == 2 and dfe[0] == "forced" \
            and isinstance(dfe[1], (int, np.integer)) and not isinstance(dfe[1], bool) and 0 <= dfe[1] <= 31:
        return f"+dfe=forced:{int(dfe[1])}"
    raise ValueError(f"{who}: dfe={dfe!r} is not None, 'adapt' or ('forced', 0..31)")


def train(exe, params, channel, folder, seed=1, max_bits=4_000_000, mission_bits=100_000,
          writes=(), require_meas_trace=True, tx_mode=0, flip_bit=None, dfe=None):
    """Train from reset on a channel with noise on; returns a dict.

    Keys: status, state, boost, pw, trims (de, do, ea, eb, signed), v, h,
    train_bits (16 x train_cycles), train_us (train_cycles x 1.28 ns),
    train_cycles (TRAIN_CYCLES), lock, done, prbs_err (PRBS_ERR), mission_bits
    (bits launched from done to the PRBS_ERR read), bits (launched in all),
    trim_flags, eom_count, trace (path), rows (read_trace), cpu_s, wall_s.
    `writes` is a sequence of (address, data) APB writes made right after
    reset (see tb_lane); tx_mode the transmitter's pattern (0 PRBS7, 1 PRBS9,
    2 a fixed random stream, 3 1010); flip_bit a bit index to send inverted;
    dfe None (DFE_CFG left at reset), "adapt" or ("forced", code): DFE_CFG
    written right after reset (tb_lane +dfe).  Keys tap (the logic's tap_o at
    the end), dfe_mode (0, 1 adapt, 2 forced) and dfe_cfg (DFE_CFG read back,
    -1 without dfe) come with the rest.
    Raises ModelError when the logic's ID register does not read 0x554D0001
    (no register file), and, with require_meas_trace, when the build could
    not find adapt_search inside unmurk_ctrl (the trace would lack its
    measurement rows).
    """
    who = "rnm.train"
    folder = Path(folder).resolve()
    out, trace = folder / "train_summary.txt", folder / "train_trace.txt"
    for f in (out, trace):
        if f.exists():
            f.unlink()
    args = [_params_arg(params), "+mode=train", _channel(channel), f"+out={out}",
            f"+trace={trace}", f"+seed={int(seed)}", f"+max_bits={int(max_bits)}",
            f"+mission_bits={int(mission_bits)}", f"+tx_mode={int(tx_mode)}"]
    if flip_bit is not None:
        args.append(f"+flip_bit={int(flip_bit)}")
    if dfe is not None:
        args.append(_dfe_arg(dfe, who))
    if len(writes) > 8:
        raise ValueError(f"{who}: at most 8 writes, got {len(writes)}")
    for i, (a, dat) in enumerate(writes):
        args.append(f"+wr{i}={int(a):x}:{int(dat):x}")
    _, cpu, wall = _run(exe, args, folder, who)
    r = read_summary(out)
    if r["id"] != 0x554D0001:
        raise ModelError(f"{who}: the logic's ID register reads 0x{r['id']:08X}, not "
                           "0x554D0001: unmurk_ctrl's register file is not in place")
    if require_meas_trace and not r["meas_rows"]:
        raise ModelError(f"{who}: the executable was built without the measurement peek "
                           "(no adapt_search instance found in rtl/unmurk_ctrl.sv): the trace "
                           "has no measurement rows")
    r["trace"] = str(trace)
    r["rows"] = read_trace(trace)
    r["cpu_s"], r["wall_s"] = cpu, wall
    return r


def read_summary(out):
    """A training summary (tb_lane +mode=train) as a dict of ints (trims a list of 4),
    with train_us added."""
    who = "rnm.read_summary"
    out = Path(out)
    d = _kv(_lines(out, "unmurk_train", who), out, who, multi=("trims",))
    r = {k: _num(d, k, out, who, int) for k in
         ("status", "state", "lock", "done", "boost", "pw", "h", "v", "train_cycles",
          "train_bits", "prbs_err", "mission_bits", "bits", "bits_at_done", "eom_count", "id",
          "meas_rows", "trim_flags", "seed", "latency_words", "tap", "dfe_mode", "dfe_cfg")}
    if "trims" not in d or len(d["trims"]) != 4:
        raise ValueError(f"{who}: {out}: trims needs 4 values")
    try:
        r["trims"] = [int(x) for x in d["trims"]]
    except ValueError:
        raise ValueError(f"{who}: {out}: trims {d['trims']} are not integers") from None
    r["train_us"] = r["train_cycles"] * CORE_PERIOD_S * 1e6
    return r


def _floats(words, n, path, who, what):
    try:
        a = np.array([float(x) for x in words])
    except ValueError:
        raise ValueError(f"{who}: {path}: {what} holds a value that is not a number") from None
    if a.size != n:
        raise ValueError(f"{who}: {path}: {what} has {a.size} values, {n} stated")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{who}: {path}: {what} holds NaN or inf")
    return a


def _bits(s, n, path, who):
    if len(s) != n or set(s) - {"0", "1"}:
        raise ValueError(f"{who}: {path}: bits is not {n} characters of 0 and 1")
    return np.frombuffer(s.encode(), dtype=np.uint8) - ord("0")


class SweepResult(dict):
    """{(boost, pw): (t, y, bits, t_first_bit, cursor_s)} with the run's cpu_s as an attribute."""
    cpu_s = float("nan")


def sweep(exe, params, channel, folder, bits=286):
    """The CTLE output at every code, noise off: {(boost, pw): (t, y, bits, t_first_bit, cursor_s)}.

    t (s, physical, on the dt grid) and y (V) are the same window for every
    code; bits are the `bits` bits sent from bit first_bit on (the same for
    every code), t_first_bit the launch of the first of them.  The result's
    attribute cpu_s is the run's cpu seconds.
    """
    who = "rnm.sweep"
    out = Path(folder).resolve() / "sweep.txt"
    if out.exists():
        out.unlink()
    args = [_params_arg(params), "+mode=sweep", _channel(channel), f"+out={out}", f"+bits={int(bits)}"]
    _, cpu, wall = _run(exe, args, folder, who)
    res = read_sweep(out)
    res.cpu_s = cpu
    return res


def read_sweep(out):
    """A sweep file (tb_lane +mode=sweep) as sweep() returns it (without cpu_s)."""
    who = "rnm.read_sweep"
    out = Path(out)
    lines = _lines(out, "unmurk_sweep", who)
    head = {}
    res = SweepResult()
    t = b = None
    for i, ln in enumerate(lines):
        w = ln.split()
        if not w:
            continue
        if w[0] == "code":
            if t is None:
                for k in ("dt_s", "t0_s", "nsamples", "nbits", "bits", "t_first_bit_s"):
                    if k not in head:
                        raise ValueError(f"{who}: {out}: key {k} is missing before the codes")
                n = int(head["nsamples"])
                dt = float(head["dt_s"])
                t = float(head["t0_s"]) + dt * np.arange(n)
                b = _bits(head["bits"], int(head["nbits"]), out, who)
                tfb = float(head["t_first_bit_s"])
            if len(w) < 4:
                raise ValueError(f"{who}: {out}: line {i + 2} is garbled")
            try:
                code = (int(w[1]), int(w[2]))
                cur = float(w[3])
            except ValueError:
                raise ValueError(f"{who}: {out}: line {i + 2}: bad code or cursor") from None
            want = (len(res) // 8, len(res) % 8)
            if code != want:
                raise ValueError(f"{who}: {out}: code {code} where {want} is due")
            y = _floats(w[4:], n, out, who, f"code {code}")
            res[code] = (t, y, b, tfb, cur)
        else:
            if t is not None or len(w) != 2:
                raise ValueError(f"{who}: {out}: line {i + 2} is garbled: {ln[:60]!r}")
            head[w[0]] = w[1]
    if len(res) != 128:
        raise ValueError(f"{who}: {out}: {len(res)} codes, 128 expected")
    return res


def fixed(exe, params, channel, codes, trims, mask, first_bit, nbits, noise, folder, seed=None,
          tx_mode=0, flip_bit=None, tap=0, tap_word=1):
    """A live run at fixed codes: codes (boost, pw), trims (de, do, ea, eb signed), mask (V, H).

    err_a at +V and -H (early), err_b at -V and +H (late).  Returns a dict:
    t, y (the CTLE output over the bits), bits (sent), launch (each bit's
    launch, s), sample (each bit's data-clock instant, s), cursor_s,
    d (data decisions of every bit), ea, eb (error decisions, -1 for the odd
    bits), violations (even bits' error decisions that differ from the data
    decisions, err_a and err_b summed), tap, cpu_s.  tx_mode and flip_bit as in train(); tap the DFE tap code
    0..31 (ovr_tap_i, from word tap_word on (0: from the start, which the model refuses at
    bit 0); a nonzero tap needs first_bit >= 64 and a parameter file with the DFE record).
    """
    who = "rnm.fixed"
    out = Path(folder).resolve() / "fixed.txt"
    if out.exists():
        out.unlink()
    b, p = codes
    v, h = mask
    if len(trims) != 4:
        raise ValueError(f"{who}: trims needs 4 values (de, do, ea, eb)")
    args = [_params_arg(params), "+mode=fixed", _channel(channel), f"+out={out}",
            f"+boost={int(b)}", f"+pw={int(p)}", "+trims=" + ",".join(str(int(x)) for x in trims),
            f"+v={int(v)}", f"+h={int(h)}", f"+first_bit={int(first_bit)}", f"+nbits={int(nbits)}",
            f"+noise={1 if noise else 0}", f"+tx_mode={int(tx_mode)}", f"+tap={int(tap)}", f"+tap_word={int(tap_word)}"]
    if flip_bit is not None:
        args.append(f"+flip_bit={int(flip_bit)}")
    if seed is not None:
        args.append(f"+seed={int(seed)}")
    _, cpu, wall = _run(exe, args, folder, who)
    r = read_fixed(out)
    r["cpu_s"], r["wall_s"] = cpu, wall
    return r


def read_fixed(out):
    """A fixed-mode file (tb_lane +mode=fixed) as fixed() returns it (without cpu_s)."""
    who = "rnm.read_fixed"
    out = Path(out)
    lines = _lines(out, "unmurk_fixed", who)
    head, rows, y = {}, [], None
    for i, ln in enumerate(lines):
        w = ln.split()
        if not w or w[0].startswith("#"):
            continue
        if w[0] == "bit":
            if len(w) != 8:
                raise ValueError(f"{who}: {out}: line {i + 2} is garbled: {ln[:60]!r}")
            rows.append(w[1:])
        elif w[0] == "y":
            y = w[1:]
        elif w[0] == "trims":
            head["trims"] = w[1:]
        elif len(w) == 2:
            head[w[0]] = w[1]
        else:
            raise ValueError(f"{who}: {out}: line {i + 2} is garbled: {ln[:60]!r}")
    for k in ("t0_s", "dt_s", "nsamples", "nbits", "first_bit", "cursor_s", "violations", "tap"):
        if k not in head:
            raise ValueError(f"{who}: {out}: key {k} is missing")
    n = int(head["nsamples"])
    if y is None:
        raise ValueError(f"{who}: {out}: the waveform line y is missing")
    y = _floats(y, n, out, who, "y")
    t = float(head["t0_s"]) + float(head["dt_s"]) * np.arange(n)
    nb = int(head["nbits"])
    if len(rows) != nb:
        raise ValueError(f"{who}: {out}: {len(rows)} bit rows, {nb} stated")
    try:
        k = np.array([int(r[0]) for r in rows])
        launch = np.array([float(r[1]) for r in rows])
        sample = np.array([float(r[2]) for r in rows])
        sent = np.array([int(r[3]) for r in rows], dtype=np.uint8)
        d = np.array([int(r[4]) for r in rows], dtype=np.int8)
        ea = np.array([-1 if r[5] == "-" else int(r[5]) for r in rows], dtype=np.int8)
        eb = np.array([-1 if r[6] == "-" else int(r[6]) for r in rows], dtype=np.int8)
    except ValueError:
        raise ValueError(f"{who}: {out}: a bit row holds a non-number") from None
    if not np.array_equal(k, int(head["first_bit"]) + np.arange(nb)):
        raise ValueError(f"{who}: {out}: the bit rows are not bits first_bit .. first_bit + nbits - 1")
    return dict(t=t, y=y, bits=sent, launch=launch, sample=sample, cursor_s=float(head["cursor_s"]),
                d=d, ea=ea, eb=eb, violations=int(head["violations"]), first_bit=int(head["first_bit"]),
                tap=int(head["tap"]))

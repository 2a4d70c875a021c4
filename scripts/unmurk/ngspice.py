"""Run ngspice decks for the Unmurk benches.

Every bench that this project writes runs its decks through this module, so that
each run has the same start-up file (the ASAP7 BSIM-CMG OSDI model, one thread),
the same corner header and the same failure rules: a run that ngspice reports as
failed, that prints an error, or whose analysis stopped short raises SpiceError,
and no figure is printed from it.

Under `signoff` the corner header and the cells' netlists come from the files
that $SIGNOFF_HEADER and $SIGNOFF_NETLIST name.  Outside it (`make` targets
while designing) the same header is written here from the corner table below,
which copies the corners of the specification's locked limits.
"""
import os
import re
import tempfile
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

# The specification's corners (process, supply, temperature, R and C spread,
# wire load, mismatch sigma), as the locked limits file gives them.
CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, rscale=1.0, cscale=1.0, cwire=1.5e-16, vt_sigma=0.010),
    "ss": dict(process="SS", vdd=0.665, temp=105, rscale=1.15, cscale=1.15, cwire=1.5e-16, vt_sigma=0.010),
    "ff": dict(process="FF", vdd=0.735, temp=-10, rscale=0.85, cscale=0.85, cwire=1.5e-16, vt_sigma=0.010),
}


class SpiceError(RuntimeError):
    """An ngspice run failed, printed an error, or stopped short."""


class CornerError(SystemExit):
    """A corner that the table above does not hold.  It ends a bench as SystemExit does: the
    message on stderr and exit status 1, with no traceback, in every bench that asks for its
    corner (the benches call corner_name() or corner_value() before any run)."""


_told_by_hand = False


def under_signoff():
    """True inside a signoff run (signoff sets SIGNOFF_CORNER and the corner header)."""
    return bool(os.environ.get("SIGNOFF_CORNER"))


def _corner_row(name):
    row = CORNERS.get(name)
    if row is None:
        raise CornerError(f"unmurk: unknown corner '{name}': the corners are {', '.join(CORNERS)} "
                          "(the specification's, as scripts/unmurk/ngspice.py's table copies them); "
                          "set UNMURK_CORNER to one of them")
    return row


def by_hand_notice(name):
    """Say once, on stderr, that this run is outside sign-off: a run by hand, with the corner
    header written here from the table above (no signoff corner header), so that what it
    prints is no sign-off figure.  Under signoff it says nothing."""
    global _told_by_hand
    if _told_by_hand or under_signoff():
        return
    _told_by_hand = True
    how = ("UNMURK_CORNER" if os.environ.get("UNMURK_CORNER") else "UNMURK_CORNER unset, the default")
    print(f"unmurk: a run by hand outside sign-off, corner {name} ({how}); the corner header is "
          "written by scripts/unmurk/ngspice.py, not signoff's: its figures are not sign-off figures",
          file=sys.stderr, flush=True)


def corner_name():
    """The corner: $SIGNOFF_CORNER under signoff, else $UNMURK_CORNER (default tt), which must
    be one of the table's corners (CornerError names them).  A run by hand says so on stderr."""
    if under_signoff():
        return os.environ["SIGNOFF_CORNER"]
    name = os.environ.get("UNMURK_CORNER") or "tt"
    _corner_row(name)
    by_hand_notice(name)
    return name


def corner_value(key):
    """A corner parameter (vdd, temp, rscale, cscale, cwire, vt_sigma) as a float."""
    env = os.environ.get("SIGNOFF_" + key.upper())
    if env not in (None, "", "none"):
        return float(env)
    return float(_corner_row(corner_name())[key])


def work_dir(default_name):
    """The run folder: $SIGNOFF_DIR under signoff, else build/<name>/<corner>."""
    d = os.environ.get("SIGNOFF_DIR")
    if d:
        p = Path(d)
    else:
        p = ROOT / "build" / default_name / corner_name()
    p.mkdir(parents=True, exist_ok=True)
    return p


def yield_to_lane(nice=10):
    """Under signoff, lower this bench's scheduling priority (and its ngspice children's) by
    `nice`: a sign-off run starts every bench at every corner at once, and the lane's chain
    (its block runs, the training, its transient) is the longest, so the benches off
    that chain take the cores it leaves idle.  Their figures do not depend on it; by hand
    nothing changes.  The threshold bench does not call it: the planted threshold fault
    runs it again after every bench has finished, beside the trim fault's model benches,
    and at nice 10 its last corner ran alone at the end (CI 9380d89: notes, CI's time)."""
    if os.environ.get("SIGNOFF_DIR"):
        os.nice(nice)


def read_table(path, empty_msg="no data written", error=None):
    """(header words, 2-D array) of a wrdata table with a header line (`set wr_vecnames`).  A file
    that is missing or empty (empty_msg) or a value that does not parse raises `error` (default
    SpiceError), so that each bench raises its own kind."""
    error = error or SpiceError
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise error(f"{path}: {empty_msg}")
    with open(path) as f:
        head = f.readline().split()
        try:
            a = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise error(f"{path}: unreadable ({e})") from None
    return head, a


def header_text():
    """The corner header: models, temperature and parameters, and after them the defaults of
    the wire loads between blocks that it does not set (wire_param_lines)."""
    h = os.environ.get("SIGNOFF_HEADER")
    if h:
        text = Path(h).read_text()
        return text + "".join(line + "\n" for line in wire_param_lines(text))
    c = _corner_row(corner_name())
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f"* corner {corner_name()} (written by scripts/unmurk/ngspice.py)",
        f".include {pdk}/asap7/models/ngspice/7nm_{c['process']}.pm",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    for k in ("rscale", "cscale", "cwire", "vt_sigma"):
        lines.append(f".param {k}={c[k]}")
    lines += wire_param_lines("\n".join(lines))
    return "\n".join(lines) + "\n"


# The wire loads of the nets between blocks, one parameter for each kind of net (the slice's
# floorplan sketch gives each its route and estimate; circuits/rx_slice.sp and circuits/ctle.sp
# name the nets): a header that sets one (signoff sim ... --at cw_ctle_out=2e-15) sets it for
# every deck; one that does not leaves it at cwire, the corner's load of a net inside a block.
WIRE_PARAMS = (
    "cw_vcm_in",      # vcm_in: rx_term's common mode to cal_sw
    "cw_ctle_in",     # ctle_in_p/n: cal_sw to the CTLE's first stage
    "cw_vbn",         # vbn: bias_gen to the tails of both CTLE stages
    "cw_ctle_mid",    # mid_p/n: the CTLE's first stage to its second
    "cw_ctle_out",    # ctle_out_p/n: the CTLE to the four slicers and the three thr_dacs
    "cw_ref",         # ref0/refa/refb _p/_n: each thr_dac to its slicers
    "cw_ck_slicer",   # cke cko cka ckb: each clk_buf to its slicer and deserialiser
    "cw_ck_div",      # ckd: the divider's clk_buf to clk_div
    "cw_ck2",         # ck2: clk_div to the four deserialisers
    "cw_ck_word",     # ck_word (ck4): clk_div to the four deserialisers (the deser benches')
    "cw_slicer_q",    # se so sa sb _p/_n: each slicer to its deserialiser
    "cw_dfe_fb",      # a data slicer's q_p/q_n on to the other half's tap (and data_o's to the
                      # error slicers' taps): the DFE's feedback net, beside cw_slicer_q
)

# The defaults that are not cwire: the DFE's feedback net defaults to the floorplan sketch's
# estimate (docs: the slice's floorplan sketch), since its wire is the loop's own delay.
WIRE_DEFAULTS = {"cw_dfe_fb": "7.6e-16"}


def wire_param_lines(header):
    """The `.param NAME={cwire}` lines (NAME=WIRE_DEFAULTS[NAME] where it holds one) for the names
    of WIRE_PARAMS that the corner header `header` does not set, in WIRE_PARAMS's order (none
    when it sets them all).  Every
    `.param` line of the header must read `.param NAME=VALUE`; a cw_ name that WIRE_PARAMS
    does not hold, a cw_ value that is no number of farads (finite, not negative), a header
    without cwire or one that sets a name twice raises SpiceError: a load that a deck would
    not read is never dropped in silence."""
    seen = {}
    for line in header.splitlines():
        s = line.strip()
        if not s.lower().startswith(".param"):
            continue
        m = re.fullmatch(r"\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", s, re.IGNORECASE)
        if not m:
            raise SpiceError(f"the corner header's line {line!r} is no `.param NAME=VALUE`")
        name, value = m.group(1).lower(), m.group(2)
        if name in seen:
            raise SpiceError(f"the corner header sets {name} twice")
        seen[name] = value
        if name.startswith("cw_"):
            if name not in WIRE_PARAMS:
                raise SpiceError(f"the corner header sets {name}, which is no wire load of a deck "
                                 f"(they are {', '.join(WIRE_PARAMS)})")
            try:
                f = float(value)
            except ValueError:
                f = float("nan")
            if not (np.isfinite(f) and f >= 0):
                raise SpiceError(f"the corner header sets {name}={value}: not a load in farads")
    if "cwire" not in seen:
        raise SpiceError("the corner header sets no cwire, the default of every wire load")
    return [f".param {n}={WIRE_DEFAULTS.get(n, '{cwire}')}" for n in WIRE_PARAMS if n not in seen]


def cells_text(cells):
    """The leaf cells' netlists: $SIGNOFF_NETLIST under signoff, else circuits/<cell>.sp."""
    n = os.environ.get("SIGNOFF_NETLIST")
    if n:
        return Path(n).read_text()
    return "".join((ROOT / "circuits" / f"{c}.sp").read_text() + "\n" for c in cells)


def write_spiceinit(folder, refvalue=False):
    """The folder's .spiceinit (one thread, the kit's BSIM-CMG model), written whole under
    another name and then renamed into place, and left alone when it already holds the
    same text: an ngspice started a moment before in the same folder must never read it
    half-written (two ngspice sessions of the mismatch bench started in one folder, and
    at ff in one run the first read an empty file and found no BSIM-CMG model; later two
    threads of one process wrote the same temporary name, and the second rename found no
    file: each call now has a temporary file of its own).  refvalue: leave out `set
    norefvalue`, for a run whose progress a bench follows (ngspice.run with progress)."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    # refvalue: keep ngspice's progress lines (a run that a bench follows; see _REFVALUE)
    text = ("set num_threads=1\nset ng_nomodcheck\n" + ("" if refvalue else "set norefvalue\n")
            + f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    path = Path(folder) / ".spiceinit"
    try:
        if path.read_text() == text:
            return
    except OSError:
        pass
    # a name of this call's own: two threads of one bench (one process id) may write at once
    fd, tmp = tempfile.mkstemp(dir=str(path.parent), prefix=".spiceinit.", suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)


# Lines of an ngspice log that void a run.
_BAD = re.compile(r"(^|\s)(error|fatal|aborted|abort|timestep too small|singular matrix|"
                  r"no such vector|not available|failed)\b", re.IGNORECASE)
_IGNORED = (
    "unrecognized parameter (capmod)", "unrecognized parameter (nseg)",
)


# An operating-point homotopy: ngspice's gmin and source stepping.  While one runs,
# a trial step may hit a singular matrix and a stage may fail before the next
# stage starts; what counts is how the homotopy ends.
_HOMOTOPY_START = re.compile(r"^\s*Note: Starting (dynamic gmin|true gmin|source) stepping", re.IGNORECASE)
_HOMOTOPY_DONE = re.compile(r"^\s*Note: (Dynamic gmin|True gmin|Source) stepping completed", re.IGNORECASE)
_HOMOTOPY_TRIAL = re.compile(r"^\s*Warning: (singular matrix:|(dynamic gmin|true gmin|source) stepping failed)",
                             re.IGNORECASE)


def bad_lines(text):
    """The lines of an ngspice log that void its run, in order.

    Any line naming an error, an abort, a failure, a singular matrix, a time step
    too small or a missing vector voids the run, with one exception: the trial
    warnings of an operating-point homotopy (a singular matrix in the direct
    Newton try just before ngspice starts gmin stepping, a singular matrix at a
    gmin or source step, a stepping stage that failed) when that homotopy then
    ends with "stepping completed" before anything else is printed.  A homotopy
    that never completes, or a singular matrix anywhere else (in a transient
    step, say), still voids the run.
    """
    bad, pending, in_homotopy = [], [], False
    for line in text.splitlines():
        low = line.lower()
        if any(s in low for s in _IGNORED) or not line.strip():
            continue
        if _HOMOTOPY_START.search(line):
            in_homotopy = True        # the warnings held back so far were the homotopy's first try
            continue
        if _HOMOTOPY_DONE.search(line) and in_homotopy:
            in_homotopy, pending = False, []
            continue
        if _HOMOTOPY_TRIAL.search(line):
            pending.append(line.strip())
            continue
        # anything else: what was held back did not end in a completed homotopy
        bad += pending
        in_homotopy, pending = False, []
        if _BAD.search(line):
            bad.append(line.strip())
    bad += pending
    if in_homotopy:
        bad.append("an operating-point homotopy did not complete")
    return bad


def process_cpu_s(pid):
    """CPU seconds (user and system) that a running process has used so far, from
    the kernel's per-process statistics; None where they cannot be read (the process has
    ended, or the system has no such table)."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        fields = stat[stat.rindex(")") + 2:].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, ValueError, IndexError):
        return None


# ngspice's own progress line, "Reference value :  1.23456e-08" ended by a carriage return,
# printed about four times a CPU second while an analysis runs unless `norefvalue` is set.
# The folder's .spiceinit sets it, except for a run with a progress function (run(): its
# .spiceinit leaves it out).  An `unset norefvalue` in a deck's .control does not bring the
# lines back (ngspice 45, tried by hand), so it is the .spiceinit's.
_REFVALUE = re.compile(r"[ \t]*Reference value\s*:\s*([-+0-9.eE]+)\s*\r")


def last_reference(text):
    """The last of ngspice's "Reference value" progress lines in `text` (the analysis'
    simulated time or frequency so far), or None when there is none.  A progress line
    whose number does not read as one raises SpiceError."""
    found = _REFVALUE.findall(text)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError as e:
        raise SpiceError(f"unreadable ngspice progress line: {found[-1]!r}") from e


def without_reference(text):
    """`text` without ngspice's progress lines (so that a log holds what the run said)."""
    return _REFVALUE.sub("", text)


def _run_reporting(cmd, folder, timeout, progress, every):
    """(returncode, stdout, stderr) of cmd, calling progress(wall s, ngspice CPU s or None,
    the analysis' reference value so far or None) every `every` seconds while it runs.
    Its output is read as it comes (a thread for each stream), so the last progress line
    that ngspice printed is known while it runs."""
    import codecs
    import threading
    t0 = time.time()
    # bytes, decoded here: text mode would turn the progress lines' carriage returns into newlines
    proc = subprocess.Popen(cmd, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    chunks = {"out": [], "err": []}

    def drain(stream, key):
        dec = codecs.getincrementaldecoder("utf-8")(errors="replace")
        for block in iter(lambda: stream.read1(65536), b""):
            chunks[key].append(dec.decode(block))
        chunks[key].append(dec.decode(b"", final=True))

    def text_of(key):
        # the progress lines out, then newlines as text mode gives them
        return without_reference("".join(chunks[key])).replace("\r\n", "\n").replace("\r", "\n")

    readers = [threading.Thread(target=drain, args=(proc.stdout, "out"), daemon=True),
               threading.Thread(target=drain, args=(proc.stderr, "err"), daemon=True)]
    for r in readers:
        r.start()
    seen = 0
    ref = None
    while True:
        wait = every if timeout is None else max(0.1, min(every, timeout - (time.time() - t0)))
        try:
            proc.wait(timeout=wait)
            for r in readers:
                r.join()
            return proc.returncode, text_of("out"), text_of("err")
        except subprocess.TimeoutExpired:
            elapsed = time.time() - t0
            if timeout is not None and elapsed >= timeout:
                proc.kill()
                proc.wait()
                raise
            # the output since the last call, with the end of the one before (a line may straddle)
            text = "".join(chunks["out"][max(0, seen - 1):])
            seen = len(chunks["out"])
            new = last_reference(text) if text else None
            ref = ref if new is None else new
            progress(elapsed, process_cpu_s(proc.pid), ref)


def run(deck, folder, name="deck", timeout=None, done_marker=None, progress=None, every=60.0):
    """Run one deck in batch mode; return its log text.

    The deck's .control block should echo `done_marker` after its last analysis
    completes, so that a run which ngspice ends early (exit code 0, no data)
    is caught.  progress: a function called every `every` seconds while ngspice runs,
    with the wall seconds so far, ngspice's CPU seconds so far (None where they cannot be
    read) and the analysis' last "Reference value" (None before the first; a deck prints
    them only where it unsets `norefvalue`), for a bench's progress lines; it changes
    nothing of the run.  The log holds the run's output without those progress lines.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, refvalue=progress is not None)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    cmd = ["ngspice", "-b", path.name]
    try:
        if progress is None:
            p = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=timeout)
            rc, out, err = p.returncode, p.stdout, p.stderr
        else:
            rc, out, err = _run_reporting(cmd, folder, timeout, progress, every)
    except subprocess.TimeoutExpired as e:
        raise SpiceError(f"{name}: ngspice timed out after {timeout} s") from e
    text = without_reference(out + err)
    log.write_text(text)
    if rc != 0:
        raise SpiceError(f"{name}: ngspice exit code {rc}; see {log}")
    bad = bad_lines(text)
    if bad:
        raise SpiceError(f"{name}: ngspice said '{bad[0]}'; see {log}")
    if done_marker and done_marker not in text:
        raise SpiceError(f"{name}: the analysis did not finish ('{done_marker}' missing); see {log}")
    return text


def measures(log, names):
    """Values of `name = number` lines in a log; every name must be there."""
    out = {}
    for n in names:
        m = re.findall(rf"^\s*{re.escape(n)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not m:
            raise SpiceError(f"measure '{n}' is missing from the ngspice log")
        out[n] = float(m[-1])
    return out


def read_wrdata(path, ncols):
    """Read an ngspice `wrdata` file of `ncols` vectors (x, y pairs) into arrays.

    Returns (x, [y1, y2, ...]).  A missing, empty or ragged file raises SpiceError.
    """
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SpiceError(f"{path}: no data written")
    try:
        a = np.loadtxt(path)
    except ValueError as e:
        raise SpiceError(f"{path}: unreadable data ({e})") from e
    if a.ndim != 2 or a.shape[1] != 2 * ncols:
        raise SpiceError(f"{path}: expected {2 * ncols} columns, found {a.shape}")
    return a[:, 0], [a[:, 2 * i + 1] for i in range(ncols)]

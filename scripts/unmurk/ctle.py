"""The CTLE's ac sweep, as functions that the benches call.

One ngspice deck at the corner: a 50 ohm per side differential source (ac 1,
AC-coupled by bench capacitors) drives the pads, rx_term sets their common
mode, the calibration switch (circuits/cal_sw.sp, in its mission state, cal = 0)
joins them to the two-stage CTLE (circuits/ctle.sp, the parent of two ctle_stage),
which is biased by bias_gen from the bench reference current into `iref`, and its
output is loaded by four StrongARM slicers (clock held low, that is in reset,
trim codes 0, reference inputs at the CTLE output common mode through 100 kohm
resistors), as the lane loads it.  The code bits come from static sources
through 100 ohm, like the logic's CMOS drivers.  For every (boost, peak-width)
code asked for, the deck alters the code sources and runs an ac sweep from
1 MHz to 10 GHz (or the f_stop asked for); the gain is the differential output over the differential
pad voltage (the CTLE's own gain, rx_term's divide by two is not in it).

With mid, the sweep also writes the gain from the pads to the node between
the two stages.  dc_stages() runs the deck's DC-coupled variant once: the
CTLE's DC transfer, and every stage's own tables (see deck_text's stage_cm).

sweep() returns the deck's operating point (common modes, supply currents)
and, for each code, the frequency points, the complex gain and the gain in dB
at DC (1 MHz), 3 GHz and 6.25 GHz.  The known-answer tests of the curve
measurements are in tests/test_ctle.py.

Saved vectors: the operating point keeps every node (its print and the
.nodeset dump read them); the ac sweeps after it save only AC_SAVE, the nodes
that the gains are taken from.  With every node saved, each code's ac plot
stayed in memory whole: the model's block runs' deck (128 codes to 40 GHz,
by hand at tt on e4f0dff, schematic, two runs at once, one a core, then the
cores swapped) peaked at 2.96 GB and took 38.4 / 36.9 CPU s; with AC_SAVE
37 MB and 24.0 / 17.1 CPU s, every ac_<k>.txt and mid_<k>.txt the same byte
for byte.  The noise and DC decks are left as they were: a noise plot holds
only its spectra (the same block runs' noise deck peaked at 25 MB), and the
DC deck runs one sweep.

Every failure (ngspice error, unfinished analysis, a missing or ragged data
file, a missing measure) raises ngspice.SpiceError naming what failed.
"""
from pathlib import Path

import numpy as np

from . import ngspice
from . import trimlines

ROOT = Path(__file__).resolve().parents[2]

IREF_A = 20e-6          # the bench reference current into bias_gen's iref pin
F_START = 1e6           # "DC": the ac sweep's first point, above the bench coupling corner
F_STOP = 10e9
POINTS_PER_DECADE = 40
F_MID = 3e9             # the peak-width figure's lower frequency
F_NYQ = 6.25e9          # Nyquist of 12.5 Gb/s
CELLS = ["rx_term", "cal_sw", "bias_gen", "ctle_stage", "strongarm"]
ALL_CODES = [(b, pw) for b in range(16) for pw in range(8)]   # every (boost, peak-width) pair
DONE = "UNMURK_CTLE_AC_DONE"
# the nodes that an ac sweep saves (after its operating point, which keeps every node): the
# pads and outputs of the gain h, and the first stage's outputs of h_mid
AC_SAVE = ("out_p", "out_n", "pad_p", "pad_n", "xctle.mid_p", "xctle.mid_n")


def _bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def deck_text(codes, cells=None, f_stop=F_STOP, noise=None, dc=None, cal_sw=True, cal=0, mid=False,
              stage_cm=None, nodeset=None, op_nodes=None):
    """The ac deck over `codes`, a list of (boost, peak_width) pairs; `cells` is the
    leaf cells' netlist text (default: CELLS from circuits/ or $SIGNOFF_NETLIST).

    The CTLE's inputs are behind the slice's calibration switch (circuits/cal_sw.sp)
    as in rx_slice, its `cal` from a static source through 100 ohm: cal = 0, the
    mission state, by default; cal = 1 gives the calibration state (the pads cut off,
    the CTLE's inputs tied to rx_term's vcm).  cal_sw=False joins the pads to the CTLE
    directly, for the comparison of the CTLE with and without the switch only.

    noise = (f_start, f_stop, points a decade): the same deck, but each code
    runs a .noise analysis of the differential output v(out_p, out_n) instead
    of the ac sweep and writes its output noise density (V/sqrt(Hz)) to
    noise_<k>.txt (see noise_sweep).

    dc = (pad_cm, v_max, v_step): the bench source is DC-coupled instead (no
    bench capacitors): a balanced source, src_p = pad_cm + vsd and src_n =
    pad_cm - vsd (a differential EMF of 2 vsd, which rx_term's 50 ohm per side
    halves, so the pads see about vsd), each behind its 50 ohm, so that the
    pads keep the common mode that rx_term gives them when pad_cm is that
    common mode; the first code then runs `dc vsd -v_max v_max v_step` and
    writes dc_transfer.txt (see dc_transfer).

    mid: the ac sweep also writes mid_<k>.txt, the gain from the pads to the
    first stage's output (the node between the two stages, xctle.mid).

    stage_cm (with dc only): the deck also holds a second, stand-alone
    ctle_stage at the code, its inputs from a balanced source about stage_cm
    (the second stage's input common mode in the CTLE, from its operating
    point), src2 = stage_cm +- vsd / 2 behind 50 ohm a side (gates: the
    stage's input sees vsd), its outputs loaded by four more slicers as the
    lane loads the CTLE; the sweep writes dc_stages.txt, every stage's
    differential input, source nodes, pair-B drains and output (see
    dc_stages).

    op_nodes: a file name: the deck runs its operating point alone (the first code's)
    and writes every node's voltage there (`print all`; see op_nodeset).  nodeset: a
    `.nodeset` line (op_nodeset's) that starts every code's operating point from that
    one, so that Newton's method converges in a few steps instead of ngspice's gmin
    stepping from zero volts (by hand at tt, 16 codes to 40 GHz: 4.7 against 22.6 CPU s,
    the gains equal within 1.2e-8); such a deck uses ngspice's default solver, since
    .nodeset under KLU stopped with 'out of memory'."""
    for b, pw in codes:
        if not (0 <= b <= 15 and 0 <= pw <= 7):
            raise ngspice.SpiceError(f"CTLE code out of range: boost {b}, peak width {pw}")
    if cells is None:
        cells = ngspice.cells_text(CELLS)
    lines = [
        f"* CTLE ac sweep, corner {ngspice.corner_name()} (deck written by scripts/unmurk/ctle.py)",
        ngspice.header_text(),
        cells,
        f".include {ROOT / 'circuits' / 'ctle.sp'}",
        "* supplies: the CTLE, rx_term, the reference current and the slicers each their own",
        "Vvdd vdd 0 {vdd}",
        "Vvterm vdd_term 0 {vdd}",
        "Vviref vdd_iref 0 {vdd}",
        "Vvsa vdd_sa 0 {vdd}",
        f"Iref vdd_iref iref {IREF_A:.6g}",
        "Xbias iref vbn vdd 0 bias_gen",
    ]
    if dc is None:
        lines += [
            "* bench source: 50 ohm per side, ac 1 differential, AC-coupled",
            "Vsp src_p 0 dc 0 ac 0.5",
            "Vsn src_n 0 dc 0 ac 0.5 180",
            "Rsp src_p tx_p 50",
            "Rsn src_n tx_n 50",
            "Csp tx_p pad_p 10n",
            "Csn tx_n pad_n 10n",
        ]
    else:
        lines += [
            "* bench source: DC-coupled and balanced about the pads' common mode, 50 ohm per side",
            f"Vscm src_cm 0 dc {dc[0]:.9g}",
            "Vsd src_p src_cm dc 0",
            "Esn src_n src_cm src_cm src_p 1",
            "Rsp src_p pad_p 50",
            "Rsn src_n pad_n 50",
        ]
    if stage_cm is not None:
        if dc is None:
            raise ngspice.SpiceError("stage_cm needs the dc deck")
        lines += [
            "* the stand-alone stage: balanced source about the second stage's input common mode",
            f"Vs2cm s2cm 0 dc {stage_cm:.9g}",
            "Es2p s2src_p s2cm src_p src_cm 0.5",
            "Es2n s2src_n s2cm src_cm src_p 0.5",
            "Rs2p s2src_p s2in_p 50",
            "Rs2n s2src_n s2in_n 50",
            "Vvst vdd_st 0 {vdd}",
            "Xst s2in_p s2in_n s2out_p s2out_n b0 b1 b2 b3 pw0 pw1 pw2 vbn vdd_st 0 ctle_stage",
            "Rrefp2 s2out_p refc2 100k",
            "Rrefn2 s2out_n refc2 100k",
            "Cref2 refc2 0 1p",
        ]
        for k in range(4):
            lines.append(f"Xsb{k} s2out_p s2out_n refc2 refc2 ck r{k}_p r{k}_n {trimlines.nets(f'tb{k}_')} "
                         f"dbn{k} dbp{k} vdd_sa 0 strongarm")
            lines += trimlines.tie_lines(f"tb{k}_", 0)
        for n, w in (("s2in_p", "cw_ctle_mid"), ("s2in_n", "cw_ctle_mid"),
                     ("s2out_p", "cw_ctle_out"), ("s2out_n", "cw_ctle_out")):
            lines.append(f"Cw_{n} {n} 0 {{{w}}}")
    lines += [
        "Xterm pad_p pad_n vcm vdd_term 0 rx_term",
    ]
    if cal_sw:
        lines += [
            "* the calibration switch, cal from a static source through 100 ohm",
            f"Vcal cal_s 0 {'{vdd}' if cal else 0}",
            "Rcal cal_s cal 100",
            "Xcal pad_p pad_n in_p in_n vcm cal vdd 0 cal_sw",
            "Xctle in_p in_n out_p out_n b0 b1 b2 b3 pw0 pw1 pw2 vbn vdd 0 ctle",
        ]
    else:
        lines.append("Xctle pad_p pad_n out_p out_n b0 b1 b2 b3 pw0 pw1 pw2 vbn vdd 0 ctle")
    lines += [
        "* code bits: static sources through a CMOS driver's 100 ohm",
    ]
    for i in range(4):
        lines += [f"Vb{i} b{i}_s 0 0", f"Rb{i} b{i}_s b{i} 100"]
    for i in range(3):
        lines += [f"Vpw{i} pw{i}_s 0 0", f"Rpw{i} pw{i}_s pw{i} 100"]
    lines.append("* the bench's wire loads on the nets between blocks")
    for n, w in ((("pad_p", "cwire"), ("pad_n", "cwire"), ("vcm", "cw_vcm_in"), ("out_p", "cw_ctle_out"),
                  ("out_n", "cw_ctle_out"), ("vbn", "cw_vbn"), ("iref", "cwire"))
                 + ((("in_p", "cw_ctle_in"), ("in_n", "cw_ctle_in")) if cal_sw else ())):
        lines.append(f"Cw_{n} {n} 0 {{{w}}}")
    lines += [
        "* load: the four StrongARM slicers, clock held low (reset), trim 0,",
        "* reference inputs at the output common mode through 100 kohm",
        "Rrefp out_p refc 100k",
        "Rrefn out_n refc 100k",
        "Cref refc 0 1p",
        "Vck ck_s 0 0",
        "Rck ck_s ck 50",
    ]
    for k in range(4):
        lines.append(f"Xsa{k} out_p out_n refc refc ck q{k}_p q{k}_n {trimlines.nets(f'ta{k}_')} dan{k} dap{k} vdd_sa 0 strongarm")
        lines += trimlines.tie_lines(f"ta{k}_", 0)
    # The first plain Newton step of some codes' operating point meets a singular
    # matrix (an off triode device of the peak-width array with zero Vds); gmin
    # stepping, which follows it anyway, converges, so the deck starts there.
    # KLU, the sparse solver, halves the ac runs' cost with the same gains (within 1e-8, by
    # hand at tt: 8 codes to 40 GHz, 21.2 against 10.5 CPU s); ngspice's .noise does not
    # run under KLU, so the noise decks keep the default solver.
    if nodeset is not None:
        lines += [nodeset, ".option"]
    else:
        lines.append(".option noopiter" + (" klu" if noise is None else ""))
    lines += [".control", "set wr_singlescale", "let vh = @vvdd[dc]",
              "op",
              *(["set numdgt=12", f"print all > {op_nodes}"] if op_nodes else []),
              "let ctle_ua = -i(vvdd)*1e6",
              "let term_ua = -i(vvterm)*1e6",
              "let iref_ua = -i(vviref)*1e6",
              "let out_cm = (v(out_p)+v(out_n))/2",
              "let out_dm = v(out_p)-v(out_n)",
              "let mid_cm = (v(xctle.mid_p)+v(xctle.mid_n))/2",
              "let pad_cm = (v(pad_p)+v(pad_n))/2",
              "let vbn_v = v(vbn)",
              "print ctle_ua term_ua iref_ua out_cm out_dm mid_cm pad_cm vbn_v"]
    if dc is None and noise is None and not op_nodes:
        # the ac sweeps save only the nodes that the gains are taken from: with every node
        # saved, each code's plot stayed in memory whole (see the module notes, Saved vectors)
        lines.append("save " + " ".join(AC_SAVE))
    for k, (b, pw) in enumerate(codes):
        if (dc is not None or op_nodes) and k > 0:
            break
        if op_nodes:
            break
        for i, bit in enumerate(_bits(b, 4)):
            lines.append(f"alter vb{i} dc = {'vh' if bit else '0'}")
        for i, bit in enumerate(_bits(pw, 3)):
            lines.append(f"alter vpw{i} dc = {'vh' if bit else '0'}")
        if dc is not None:
            lines += [f"dc vsd {-dc[1]:.6g} {dc[1]:.6g} {dc[2]:.6g}",
                      "let vout = v(out_p)-v(out_n)",
                      "let vpad = v(pad_p)-v(pad_n)",
                      "let vpcm = (v(pad_p)+v(pad_n))/2",
                      "set numdgt=12",
                      "wrdata dc_transfer.txt vpad vout vpcm",
                      *(_stage_lines() if stage_cm is not None else []),
                      f"echo UNMURK_CODE_DONE {k}"]
            continue
        if noise is not None:
            # each noise analysis makes two plots: noise<2k+1> the density, noise<2k+2> the total
            n0, n1, ppd = noise
            lines += [f"noise v(out_p,out_n) vsp dec {int(ppd)} {n0:g} {n1:g}",
                      f"setplot noise{2 * k + 1}",
                      f"wrdata noise_{k}.txt onoise_spectrum",
                      f"echo UNMURK_CODE_DONE {k}"]
            continue
        lines += [f"ac dec {POINTS_PER_DECADE} {F_START:g} {f_stop:g}",
                  "let h = (v(out_p)-v(out_n))/(v(pad_p)-v(pad_n))",
                  "let hr = real(h)",
                  "let hi = imag(h)",
                  f"wrdata ac_{k}.txt hr hi",
                  *([f"let hm = (v(xctle.mid_p)-v(xctle.mid_n))/(v(pad_p)-v(pad_n))",
                     "let hmr = real(hm)", "let hmi = imag(hm)", f"wrdata mid_{k}.txt hmr hmi"]
                    if mid else []),
                  f"echo UNMURK_CODE_DONE {k}"]
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


# dc_stages.txt: per stage (1 in the CTLE, 2 the stand-alone copy of the second stage) its
# differential input, pair A's source nodes, pair B's source nodes, pair B's drains and output
STAGE_NODES = {1: ("pad", "xctle.x1.sa", "xctle.x1.sb", "xctle.x1.ob", "xctle.mid"),
               2: ("s2in", "xst.sa", "xst.sb", "xst.ob", "s2out")}
STAGE_COLUMNS = ("vin", "vsa", "vsb", "vob", "vout")


def _stage_lines():
    lets, names = [], []
    for s, nodes in STAGE_NODES.items():
        for col, n in zip(STAGE_COLUMNS, nodes):
            lets.append(f"let s{s}_{col} = v({n}_p)-v({n}_n)")
            names.append(f"s{s}_{col}")
    return lets + ["wrdata dc_stages.txt " + " ".join(names)]


def _at(f, g_db, f0):
    if f0 < f[0] or f0 > f[-1]:
        raise ngspice.SpiceError(f"{f0:g} Hz is outside the sweep")
    return float(np.interp(np.log10(f0), np.log10(f), g_db))


def n_points(f_stop=F_STOP):
    """Points of the sweep from F_START to f_stop at POINTS_PER_DECADE."""
    return int(round(POINTS_PER_DECADE * np.log10(f_stop / F_START))) + 1


N_POINTS = n_points()


def read_curve(path, n_expect=N_POINTS):
    """(f, h) from a wrdata file of the real and imaginary gain (3 columns)."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise ngspice.SpiceError(f"{path}: no data written")
    try:
        a = np.loadtxt(path)
    except ValueError as e:
        raise ngspice.SpiceError(f"{path}: unreadable ({e})") from e
    if a.ndim != 2 or a.shape[1] != 3 or abs(a.shape[0] - n_expect) > 1:
        raise ngspice.SpiceError(f"{path}: expected about {n_expect} rows of 3 columns, found {a.shape}")
    f, h = a[:, 0], a[:, 1] + 1j * a[:, 2]
    if not (np.all(np.isfinite(h)) and np.all(np.diff(f) > 0)) or np.any(h == 0):
        raise ngspice.SpiceError(f"{path}: zero or non-finite gain, or unordered frequencies")
    return f, h


def figures(f, h):
    """The figures of one code's curve: dc_db (first point), g3_db, g625_db."""
    db = 20 * np.log10(np.abs(h))
    return dict(f=f, h=h, db=db, dc_db=float(db[0]),
                g3_db=_at(f, db, F_MID), g625_db=_at(f, db, F_NYQ))


def parse_op_nodes(text):
    """The `.nodeset` line from a `print all` of an operating point: every node voltage
    (`name = value`), leaving out the devices' internal nodes and branch currents (names
    with '#') and anything that is not a plain node name.  No node, or a value that is
    not a finite number, raises."""
    vals = []
    for ln in text.splitlines():
        parts = ln.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        if not name or any(ch in name for ch in "#()@ ") or name.startswith("n."):
            continue
        try:
            v = float(value)
        except ValueError:
            raise ngspice.SpiceError(f"operating point dump: '{ln.strip()}' is not a node voltage") from None
        if not np.isfinite(v):
            raise ngspice.SpiceError(f"operating point dump: {name} = {value} is not finite")
        vals.append(f"v({name})={v:.10g}")
    if not vals:
        raise ngspice.SpiceError("operating point dump: no node voltage in it")
    return ".nodeset " + " ".join(vals)


def op_nodeset(folder, cells, name, **deck):
    """The `.nodeset` line of the deck's operating point (its static sources as the deck
    starts: code 0, 0), from a run of its own in `folder`, named name + '_op'."""
    folder = Path(folder)
    dump = folder / f"{name}_op_nodes.txt"
    if dump.exists():
        dump.unlink()
    ngspice.run(deck_text([(0, 0)], cells, op_nodes=dump.name, **deck), folder, name=f"{name}_op",
                done_marker=DONE)
    if not dump.exists():
        raise ngspice.SpiceError(f"{name}_op: the operating point's node voltages were not written")
    return parse_op_nodes(dump.read_text())


def sweep(codes, folder, cells=None, name="ctle_ac", f_stop=F_STOP, cal_sw=True, cal=0, mid=False,
          nodeset=None):
    """Run the ac sweep over `codes` in `folder`.

    Returns (op, results): op is a dict of the operating point (ctle_ua,
    term_ua, iref_ua, out_cm, out_dm, mid_cm, pad_cm, vbn_v), and results a
    dict keyed by (boost, peak_width) with f (Hz), h (complex gain), db
    (gain in dB), and dc_db, g3_db, g625_db.  f_stop (default 10 GHz, at
    least 6.25 GHz) ends the sweep: the narrow-peak codes still rise at 10 GHz.
    cal_sw and cal as deck_text has them (default: the switch in, mission state).
    mid: each result also holds h_mid, the complex gain from the pads to the
    node between the two stages (the first stage's output).
    nodeset: the `.nodeset` line of the same deck's operating point (op_nodeset), when a run
    before this one has it; None runs op_nodeset here.
    """
    codes = [tuple(int(x) for x in c) for c in codes]
    if not codes:
        raise ngspice.SpiceError("no CTLE codes to sweep")
    folder = Path(folder)
    for old in list(folder.glob("ac_*.txt")) + list(folder.glob("mid_*.txt")):
        old.unlink()
    if not F_NYQ < f_stop <= 1e12:
        raise ngspice.SpiceError(f"f_stop {f_stop:g} Hz: the sweep must pass 6.25 GHz")
    if cells is None:
        cells = ngspice.cells_text(CELLS)
    ns = nodeset or op_nodeset(folder, cells, name, f_stop=f_stop, cal_sw=cal_sw, cal=cal)
    log = ngspice.run(deck_text(codes, cells, f_stop, cal_sw=cal_sw, cal=cal, mid=mid, nodeset=ns), folder,
                      name=name, done_marker=DONE)
    for k in range(len(codes)):
        if f"UNMURK_CODE_DONE {k}" not in log:
            raise ngspice.SpiceError(f"{name}: the ac run of code {codes[k]} did not finish")
    op = ngspice.measures(log, ["ctle_ua", "term_ua", "iref_ua", "out_cm", "out_dm",
                                "mid_cm", "pad_cm", "vbn_v"])
    results = {}
    for k, c in enumerate(codes):
        f, h = read_curve(folder / f"ac_{k}.txt", n_points(f_stop))
        results[c] = figures(f, h)
        if mid:
            fm, hm = read_curve(folder / f"mid_{k}.txt", n_points(f_stop))
            if not np.array_equal(fm, f):
                raise ngspice.SpiceError(f"{name}: mid_{k}.txt is not on the sweep's frequencies")
            results[c]["h_mid"] = hm
    return op, results


def peak(f, db):
    """(f_peak, db_peak, at_end) of a gain curve on a rising log grid.

    The largest sample, refined by a parabola in log10(f) through it and its
    two neighbours; at_end is True (and no refinement made) when the largest
    sample is the first or the last, so the curve may peak outside the sweep.
    """
    f, db = np.asarray(f, dtype=float), np.asarray(db, dtype=float)
    if f.ndim != 1 or f.shape != db.shape or f.size < 3 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise ngspice.SpiceError("peak: the curve needs 3 points or more on a rising positive grid")
    if not np.all(np.isfinite(db)):
        raise ngspice.SpiceError("peak: the gain holds values that are not finite")
    i = int(np.argmax(db))
    if i == 0 or i == f.size - 1:
        return float(f[i]), float(db[i]), True
    x = np.log10(f[i - 1:i + 2])
    a, b, c = np.polyfit(x, db[i - 1:i + 2], 2)
    if a >= 0:
        return float(f[i]), float(db[i]), False
    xp = -b / (2 * a)
    return float(10 ** xp), float(np.polyval([a, b, c], xp)), False


def boost_db(r):
    """Gain at 6.25 GHz over the gain at DC, dB."""
    return r["g625_db"] - r["dc_db"]


def slope_db(r):
    """gain(3 GHz) - gain(6.25 GHz), dB: the figure the peak-width code moves."""
    return r["g3_db"] - r["g625_db"]


def noise_sweep(codes, folder, cells=None, band=(2e5, 2e11), points_per_decade=20, name="ctle_noise",
                nodeset=None):
    """The differential output noise density of each code, by ngspice .noise.

    The deck is deck_text's (the CTLE as the lane loads it, the bench source's
    50 ohm per side and rx_term included), with one .noise analysis a code over
    `band` (Hz) at `points_per_decade`.  Returns {code: (f, density)}, the
    density in V/sqrt(Hz).  A missing, short or non-positive spectrum raises.  nodeset: as
    sweep's (the operating point of the same deck, switch in, cal = 0).
    """
    codes = [tuple(int(x) for x in c) for c in codes]
    if not codes:
        raise ngspice.SpiceError("no CTLE codes for the noise runs")
    folder = Path(folder)
    for old in folder.glob("noise_*.txt"):
        old.unlink()
    f0, f1 = band
    if cells is None:
        cells = ngspice.cells_text(CELLS)
    ns = nodeset or op_nodeset(folder, cells, name)
    log = ngspice.run(deck_text(codes, cells, noise=(f0, f1, points_per_decade), nodeset=ns), folder,
                      name=name, done_marker=DONE)
    out = {}
    for k, c in enumerate(codes):
        if f"UNMURK_CODE_DONE {k}" not in log:
            raise ngspice.SpiceError(f"{name}: the noise run of code {c} did not finish")
        out[c] = read_noise(folder / f"noise_{k}.txt", band, points_per_decade)
    return out


def read_noise(path, band, points_per_decade):
    """(f, density) from a noise run's wrdata file (2 columns), checked against its band."""
    f0, f1 = band
    n_expect = int(round(points_per_decade * np.log10(f1 / f0))) + 1
    f, (v,) = ngspice.read_wrdata(path, 1)
    if abs(len(f) - n_expect) > 1 or not (np.all(np.diff(f) > 0) and np.all(v > 0)
                                          and np.all(np.isfinite(v))):
        raise ngspice.SpiceError(f"{path}: {len(f)} points (expected about {n_expect}), "
                                 "unordered, or a density that is not positive and finite")
    if f[0] > f0 * 1.001 or f[-1] < f1 * 10 ** (-0.5 / points_per_decade):
        raise ngspice.SpiceError(f"{path}: spans {f[0]:g}..{f[-1]:g} Hz, not the band")
    return f, v



def dc_transfer(code, folder, cells=None, pad_cm=0.5, v_max=0.6, v_step=0.01, name="ctle_dc"):
    """The CTLE's DC transfer at one code: (vpad, vout, vpad_cm) arrays.

    deck_text with dc=(pad_cm, v_max, v_step): the balanced DC-coupled source's
    vsd swept from -v_max to +v_max (the pads see about vsd); vpad is the differential
    pad voltage, vout the differential output, vpad_cm the pads' common mode
    at each point.  A missing, short or garbled table raises.
    """
    folder = Path(folder)
    data = folder / "dc_transfer.txt"
    if data.exists():
        data.unlink()
    log = ngspice.run(deck_text([tuple(code)], cells, dc=(pad_cm, v_max, v_step)), folder, name=name,
                      done_marker=DONE)
    if "UNMURK_CODE_DONE 0" not in log:
        raise ngspice.SpiceError(f"{name}: the dc sweep did not finish")
    return read_dc_transfer(data, int(round(2 * v_max / v_step)) + 1)


def _finite_table(path, ncol):
    """A wrdata table of ncol finite columns, else SpiceError (missing, empty, garbled)."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise ngspice.SpiceError(f"{path}: no data written")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise ngspice.SpiceError(f"{path}: unreadable ({e})") from e
    if a.shape[1] != ncol or not np.all(np.isfinite(a)):
        raise ngspice.SpiceError(f"{path}: expected {ncol} finite columns, found {a.shape}")
    return a


def read_dc_transfer(path, n_expect):
    """(vpad, vout, vpad_cm) from dc_transfer.txt: the sweep, then the three vectors
    (wr_singlescale); n_expect rising points, all finite, else SpiceError."""
    vsd, vpad, vout, vcm = _finite_table(path, 4).T
    if len(vsd) != n_expect or not np.all(np.diff(vsd) > 0):
        raise ngspice.SpiceError(f"{path}: {len(vsd)} points, expected {n_expect} in rising order")
    return vpad, vout, vcm


def dc_stages(code, folder, cells=None, pad_cm=0.5, stage_cm=0.5, v_max=0.6, v_step=0.01,
              name="ctle_dc"):
    """The CTLE's DC transfer and each stage's own large-signal tables, one .dc run.

    deck_text with dc=(pad_cm, v_max, v_step) and stage_cm: the CTLE as in
    dc_transfer, and a stand-alone copy of the second stage whose input is
    swept over the same +-v_max (the CTLE's own second stage sees only the
    first stage's compressed output).  Returns (transfer, stages): transfer
    the (vpad, vout, vpad_cm) of dc_transfer; stages {1: .., 2: ..}, each a
    dict of the differential vin, vsa, vsb, vob, vout arrays (V) of that stage
    (1: the CTLE's first stage, pads to mid; 2: the stand-alone stage).  A
    missing, short or garbled table raises.
    """
    folder = Path(folder)
    for f in ("dc_transfer.txt", "dc_stages.txt"):
        if (folder / f).exists():
            (folder / f).unlink()
    log = ngspice.run(deck_text([tuple(code)], cells, dc=(pad_cm, v_max, v_step), stage_cm=stage_cm),
                      folder, name=name, done_marker=DONE)
    if "UNMURK_CODE_DONE 0" not in log:
        raise ngspice.SpiceError(f"{name}: the dc sweep did not finish")
    n = int(round(2 * v_max / v_step)) + 1
    return read_dc_transfer(folder / "dc_transfer.txt", n), read_dc_stages(folder / "dc_stages.txt", n)


def read_dc_stages(path, n_expect):
    """{1: {vin, vsa, vsb, vob, vout}, 2: {...}} from dc_stages.txt (the sweep, then the
    ten vectors, wr_singlescale); n_expect points, the sweep rising, all finite."""
    a = _finite_table(path, 1 + len(STAGE_NODES) * len(STAGE_COLUMNS))
    if a.shape[0] != n_expect or not np.all(np.diff(a[:, 0]) > 0):
        raise ngspice.SpiceError(f"{path}: {a.shape[0]} points, expected {n_expect} in rising order")
    out, i = {}, 1
    for s in STAGE_NODES:
        out[s] = {}
        for col in STAGE_COLUMNS:
            out[s][col] = a[:, i].copy()
            i += 1
    return out


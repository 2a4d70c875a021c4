#!/usr/bin/env python3
"""Bench `channel`: the six bench channels' loss and pulse response.

Run from the project's root, once (no corner of the die bears on the board):

    python3 benches/channel.py          the figures below
    python3 benches/channel.py --plot   the same, and writes plots/channel_loss.png
    python3 benches/channel.py --fit [NAME ...]
                                        refits the trace lengths and rewrites
                                        benches/channels/channel_{8,12,16,20,24,28}db.sp
                                        (those named, or all)

Its run folder is $SIGNOFF_DIR when set, else build/channel/.  For each of
channel_8db, channel_12db, channel_16db and the longer channel_20db, channel_24db,
channel_28db (the 16 dB channel's trace lengthened), all by ngspice, in this run:
  1. loss_<n>db_db: differential insertion loss |S21dd| at 6.25 GHz between
     50 ohm ports (50 ohm source and load per side, no pad capacitance), by one
     ac point (scripts/unmurk/channel.py loss_db, the run the lane deck holds);
  2. the complex S21dd from DC (an operating point) to 100 GHz in 50 MHz steps;
     dc_loss_<n>db_db is its DC point, and its 6.25 GHz point must agree with 1;
  3. the pulse: one 80 ps bit of 1 V differential with 15 ps 20-80 % linear
     edges, from 50 ohm per side, (a) by a transient run of the channel and
     (b) by the inverse FFT of S21dd/2 times the same bit's spectrum (20 ns
     period, 1 ps step); the transient (largest step 0.5 ps) runs to 1.5 ns
     past the peak; pulse_error_pct is the largest difference between the
     two over the transient's span, in % of the peak, worst of the three;
     delay_<n>db_ps is the transient pulse's peak less the input bit's centre.
It exits non-zero, naming what failed, when a run fails or a check does not hold.
"""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)

from unmurk import channel as chl  # noqa: E402
from unmurk import ngspice  # noqa: E402

FMAX = 100e9        # top of the S21 sweep for the FFT
DF = 50e6           # its step: the FFT's period is 1/DF = 20 ns
DT = 1e-12          # the FFT pulse's time step
TAIL = 1.5e-9       # the transient runs this long past the FFT pulse's peak
TMAX = 0.5e-12      # the transient's largest time step
PLOT_FMAX = 20e9

# ------------------------------------------------------------------ the ladder
# Per-metre values of the host trace: an FR4-class stripline, 127 um (5 mil)
# wide, 17.8 um (0.5 oz) copper.  See the header that write_netlist() writes.
C0 = 299792458.0
TRACE = dict(
    z0=50.0,            # ohm, |Zc| at 6.25 GHz
    er=4.0,             # relative permittivity at 6.25 GHz (delay 66.7 ps/cm)
    tand=0.020,         # loss tangent, flat over 300 MHz .. 40 GHz
    rdc=1.72e-8 / (127e-6 * 17.8e-6),   # ohm/m, copper strip
    rac1g=100.0,        # ohm/m at 1 GHz, times sqrt(f / 1 GHz)
)
SKIN_CORNERS = np.logspace(7.5, 10.5, 5)     # Hz, R/(2 pi L) of the parallel R-L pairs
SKIN_BAND = (50e6, 40e9)                     # Hz, where R(f) is fitted to sqrt(f)
DIEL_CORNERS = np.logspace(8.25, 10.75, 4)   # Hz, 1/(2 pi R C) of the series R-C branches
DIEL_BAND = (300e6, 40e9)                    # Hz, where G(f) is fitted to f
CONNECTOR = dict(
    z=55.0,             # ohm, body impedance (the discontinuity)
    sections=8,         # LC sections
    td=3.73e-12,        # s per section (30 ps in all)
    r=0.010,            # ohm per section: contacts and plating
    c_lump=30e-15,      # F at each end: the launch via on the host, the module's pad
)
# How each line is built: most of the trace's time of flight as a lossless 50 ohm
# T line (exact in ac, and nearly free per transient time point), the loss in
# a short ladder of cells that each hold the R(f) and G(f) of length / cells of
# trace, with the lossless L and C scaled down together to fit the ladder's delay.
LADDER = dict(
    cells=48,           # RLGC cells per line up to cells_to_m of trace (the 1 mm cells of the
                        # whole 16 dB trace were 350); 4 more for each further cell_step_m
    cells_to_m=0.36,
    cell_step_m=0.03,
    tcell=4.0e-12,      # s, delay of one cell at 6.25 GHz (two LC half-cells of 2 ps)
    rel=10,             # the T line's breakpoint tolerance (fewer forced time steps)
)
REF_CELL = 1.0e-3       # m, the cell of the full-length ladder the compressed one is compared with
COMPARE_FREQS = (1e9, 6.25e9, 12.5e9, 20e9)
# Starting lengths for the fit (m) and the losses to centre on (dB).
START = {"channel_8db": 0.17, "channel_12db": 0.26, "channel_16db": 0.35,
         "channel_20db": 0.44, "channel_24db": 0.53, "channel_28db": 0.62}


def start_length(target):
    """A starting length (m) for the fit of a channel of `target` dB: the 16 dB channel's
    length scaled by the loss (the connector's part is small)."""
    return 0.35 * target / 16.0


def cells_for(length):
    """RLGC cells of the ladder of a `length` m trace: 48 up to LADDER's cells_to_m (the 8, 12
    and 16 dB channels), then 4 more for each cell_step_m begun, so that the ladder keeps some
    8 % of the time of flight (room for C_inf; layout() refuses less)."""
    extra = length - LADDER["cells_to_m"]
    if extra <= 0:
        return LADDER["cells"]
    return LADDER["cells"] + 4 * math.ceil(extra / LADDER["cell_step_m"] - 1e-9)


def fail(msg):
    print(f"channel: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def _fit_relative(basis, target):
    coef, *_ = np.linalg.lstsq(basis / target[:, None], np.ones_like(target), rcond=None)
    return coef


def ladder_values():
    """Per-metre element values of one trace line, from TRACE and the corner lists.

    Skin effect: series parallel R-L pairs whose resistance, summed, follows
    rac1g sqrt(f / 1 GHz) over SKIN_BAND (least squares on the relative error).
    Dielectric loss: series R-C branches in shunt whose conductance, summed,
    follows 2 pi f C tand over DIEL_BAND.  C_inf makes the real capacitance at
    6.25 GHz er / (c z0); L_ext makes |Zc(6.25 GHz)| = z0.
    """
    f = np.logspace(math.log10(SKIN_BAND[0]), math.log10(SKIN_BAND[1]), 300)
    u = (f[:, None] / SKIN_CORNERS) ** 2
    rk = _fit_relative(u / (1 + u), TRACE["rac1g"] * np.sqrt(f / 1e9))
    lk = rk / (2 * np.pi * SKIN_CORNERS)
    c_ref = math.sqrt(TRACE["er"]) / (C0 * TRACE["z0"])
    f = np.logspace(math.log10(DIEL_BAND[0]), math.log10(DIEL_BAND[1]), 300)
    wk = 2 * np.pi * DIEL_CORNERS
    u = (f[:, None] / DIEL_CORNERS) ** 2
    ck = _fit_relative(wk * u / (1 + u), 2 * np.pi * f * c_ref * TRACE["tand"])
    rd = 1 / (wk * ck)
    if np.any(rk <= 0) or np.any(ck <= 0):
        raise ValueError("a skin or dielectric branch came out negative: move the corners")
    v = dict(rdc=TRACE["rdc"], rk=rk, lk=lk, ck=ck, rd=rd, c_ref=c_ref)
    v["l_ext"], v["c_inf"] = compressed_values(v, 1.0)      # the trace's own: no compression
    return v


def branch_z(v, f):
    """Series impedance per metre of the skin pairs alone."""
    jw = 2j * np.pi * np.asarray(f)[:, None]
    return (jw * v["lk"] * v["rk"] / (v["rk"] + jw * v["lk"])).sum(axis=1)


def branch_y(v, f):
    """Shunt admittance per metre of the dielectric branches alone."""
    jw = 2j * np.pi * np.asarray(f)[:, None]
    return (jw * v["ck"] / (1 + jw * v["rd"] * v["ck"])).sum(axis=1)


def fit_quality(v):
    """Worst ratio of the ladder's R(f) to the sqrt(f) law and of G(f) to the f law, in their bands."""
    f = np.logspace(math.log10(SKIN_BAND[0]), math.log10(SKIN_BAND[1]), 300)
    r = branch_z(v, f).real / (TRACE["rac1g"] * np.sqrt(f / 1e9))
    f2 = np.logspace(math.log10(DIEL_BAND[0]), math.log10(DIEL_BAND[1]), 300)
    g = branch_y(v, f2).real / (2 * np.pi * f2 * v["c_ref"] * TRACE["tand"])
    return r.min(), r.max(), g.min(), g.max()


def compressed_values(v, s):
    """Per-metre L_ext and C_inf of a ladder whose delay is s times the trace's (s = 1: the trace's).

    The skin pairs and dielectric branches stay as they are (the same R(f) and
    G(f) per metre, so the same totals over the trace), and so do the internal
    inductance and the rise of C that come with them; only the lossless parts
    shrink: C_inf makes the real capacitance at 6.25 GHz s er / (c z0), and
    L_ext makes |Zc(6.25 GHz)| = z0 again.  s too small leaves no room for
    C_inf (the dielectric branches alone hold 4.6 % of C at 6.25 GHz): ValueError.
    """
    w0 = 2 * np.pi * chl.F_LOSS
    yb = branch_y(v, np.array([chl.F_LOSS]))[0]
    c_inf = s * v["c_ref"] - yb.imag / w0
    if c_inf <= 0:
        raise ValueError(f"a ladder of {s:.3f} of the trace's delay leaves no room for C_inf: "
                         "give it more cells or longer ones")
    y = 1j * w0 * c_inf + yb
    zs = branch_z(v, np.array([chl.F_LOSS]))[0] + v["rdc"]
    mag = TRACE["z0"] ** 2 * abs(y)
    l_ext = (math.sqrt(mag ** 2 - zs.real ** 2) - zs.imag) / w0
    return l_ext, c_inf


def layout(v, length):
    """How a trace of `length` m is built: the T line's delay, the ladder's cells and values."""
    tof = length * math.sqrt(v["l_ext"] * v["c_ref"])     # the trace's time of flight at 6.25 GHz
    n = cells_for(length)
    t_lad = n * LADDER["tcell"]
    if t_lad >= 0.5 * tof:
        raise ValueError(f"a {length * 1e3:.1f} mm trace is too short for {n} cells of "
                         f"{LADDER['tcell'] * 1e12:.2f} ps")
    s = t_lad / tof
    l_ext, c_inf = compressed_values(v, s)
    return dict(n=n, dx=length / n, s=s, tof=tof, td=tof - t_lad, t_lad=t_lad,
                l_ext=l_ext, c_inf=c_inf)


def _mul(a, b):
    return np.einsum("ijf,jkf->ikf", a, b)


def _power(a, k):
    res = None
    while k:
        if k & 1:
            res = a if res is None else _mul(res, a)
        a = _mul(a, a)
        k >>= 1
    return res


def _ser(z, n):
    one = np.ones(n, dtype=complex)
    return np.array([[one, z * one], [0 * one, one]])


def _sh(y, n):
    one = np.ones(n, dtype=complex)
    return np.array([[one, 0 * one], [y * one, one]])


def _abcd_cell(v, f, dx, l_ext, c_inf):
    """ABCD matrices (2, 2, len(f)) of one netlist cell of length dx with these L_ext, C_inf."""
    w = 2 * np.pi * f
    n = len(f)
    zl = (v["rdc"] + branch_z(v, f)) * dx
    yc = 1j * w * c_inf * dx
    mats = [_sh(yc / 4, n), _ser(zl, n), _ser(1j * w * l_ext * dx / 2, n),
            _sh(yc / 2 + branch_y(v, f) * dx, n), _ser(1j * w * l_ext * dx / 2, n), _sh(yc / 4, n)]
    out = mats[0]
    for m in mats[1:]:
        out = _mul(out, m)
    return out


def _abcd_connector(f):
    cn = CONNECTOR
    w = 2 * np.pi * f
    n = len(f)
    lc, cc = cn["z"] * cn["td"], cn["td"] / cn["z"]
    out = _sh(1j * w * (cn["c_lump"] + cc / 2), n)
    for k in range(1, cn["sections"] + 1):
        out = _mul(out, _ser(cn["r"] + 1j * w * lc, n))
        out = _mul(out, _sh(1j * w * (cc / 2 if k == cn["sections"] else cc), n))
    return _mul(out, _sh(1j * w * cn["c_lump"], n))


def abcd_line(v, length, f, kind):
    """ABCD of one line (trace then connector) as this script builds it, or as it is compared.

    kind "netlist": the T line then the compressed ladder (what write_netlist writes);
    "fine": the whole trace as a ladder of cells of about REF_CELL with the full
    L_ext and C_inf (the structure the netlists had before the delay was taken out);
    "distributed": the distributed line of the same R, L, G, C per metre.
    """
    f = np.asarray(f, float)
    w = 2 * np.pi * f
    if kind == "netlist":
        lay = layout(v, length)
        th = w * lay["td"]
        z0 = TRACE["z0"]
        tl = np.array([[np.cos(th) + 0j, 1j * z0 * np.sin(th)], [1j * np.sin(th) / z0, np.cos(th) + 0j]])
        trace = _mul(tl, _power(_abcd_cell(v, f, lay["dx"], lay["l_ext"], lay["c_inf"]), lay["n"]))
    elif kind == "fine":
        n = max(1, round(length / REF_CELL))
        trace = _power(_abcd_cell(v, f, length / n, v["l_ext"], v["c_inf"]), n)
    elif kind == "distributed":
        z = v["rdc"] + branch_z(v, f) + 1j * w * v["l_ext"]
        y = 1j * w * v["c_inf"] + branch_y(v, f)
        g, zc = np.sqrt(z * y), np.sqrt(z / y)
        trace = np.array([[np.cosh(g * length), zc * np.sinh(g * length)],
                          [np.sinh(g * length) / zc, np.cosh(g * length)]])
    else:
        raise ValueError(f"no such kind of line: {kind}")
    return _mul(trace, _abcd_connector(f))


def s_params(m, z=50.0):
    """S21 and S11 of ABCD matrices between z ohm ports."""
    den = m[0, 0] + m[0, 1] / z + m[1, 0] * z + m[1, 1]
    return 2 / den, (m[0, 0] + m[0, 1] / z - m[1, 0] * z - m[1, 1]) / den


def zc_abs(v, f, l_ext, c_inf):
    """|Zc| of a ladder's per-metre values (the trace's, or the compressed ladder's)."""
    w = 2 * np.pi * np.asarray(f, float)
    z = v["rdc"] + branch_z(v, f) + 1j * w * l_ext
    y = 1j * w * c_inf + branch_y(v, f)
    return np.abs(np.sqrt(z / y))


def compare(v, length, freqs=COMPARE_FREQS):
    """How the netlist's line compares with the fine ladder and the distributed line (ABCD).

    Returns the dB of |S21| of the netlist's line less the fine ladder's and less
    the distributed line's at `freqs` (+ = more loss), the largest |difference|
    to the fine ladder from 50 MHz to 20 GHz, the largest |S11| of each from
    100 MHz to 20 GHz and |S22| (the connector's end) from 2 to 20 GHz, and
    the phase delays (s) of the netlist's line and the fine
    ladder's at 20 GHz.  The fine ladder's length is the one whose loss at
    6.25 GHz is the netlist's (a secant on its length), so that the shapes are
    compared at the same loss.
    """
    f0 = np.array([chl.F_LOSS])

    def loss(kind, ln, ff):
        return -20 * np.log10(np.abs(s_params(abcd_line(v, ln, ff, kind))[0]))

    target = loss("netlist", length, f0)[0]
    refs = {kind: secant_length(lambda ln, k=kind: loss(k, ln, f0)[0], length, target, 1e-6, 30)[0]
            for kind in ("fine", "distributed")}
    fq = np.asarray(freqs, float)
    band = np.arange(1, 401) * 50e6
    new = loss("netlist", length, fq)
    d_band = loss("netlist", length, band) - loss("fine", refs["fine"], band)
    s11, s22_hf = {}, {}
    hf = band >= 2e9
    for k, ln in (("netlist", length), ("fine", refs["fine"])):
        m = abcd_line(v, ln, band, k)
        s11[k] = float(np.max(np.abs(s_params(m)[1][1:])))
        rev = np.array([[m[1, 1], m[0, 1]], [m[1, 0], m[0, 0]]])     # the line seen from its far end
        s22_hf[k] = float(np.max(np.abs(s_params(rev)[1][hf])))
    ph = {}
    for k, ln in (("netlist", length), ("fine", refs["fine"])):
        s21 = s_params(abcd_line(v, ln, band, k))[0]
        ph[k] = -np.unwrap(np.angle(s21))[-1] / (2 * np.pi * band[-1])
    return dict(vs_fine=new - loss("fine", refs["fine"], fq),
                vs_dist=new - loss("distributed", refs["distributed"], fq),
                max_vs_fine=float(np.max(np.abs(d_band))), s11=s11, s22_hf=s22_hf,
                fine_length=refs["fine"],
                phase_delay=ph)


def secant_length(loss_of, length, target, tol, tries):
    """The length (m) at which loss_of(length) (dB) is `target` within `tol`: a secant
    on the length from `length`, the first step proportional.  Returns (length, loss);
    raises ValueError when `tries` steps do not get there."""
    pts = []
    for _ in range(tries):
        a = loss_of(length)
        pts.append((length, a))
        if abs(a - target) < tol:
            return length, a
        if len(pts) == 1:
            length = length * target / a
        else:
            (l0, a0), (l1, a1) = pts[-2], pts[-1]
            length = l1 + (target - a1) * (l1 - l0) / (a1 - a0)
    raise ValueError(f"the length fit did not reach {target} dB: {pts}")


def write_netlist(name, length, path, v=None, loss=None, dc_loss=None, delay=None, target=None,
                  generator=None):
    """Write the netlist of channel `name` with a trace of `length` metres to `path` (target:
    its loss in dB, by default the bench channel's)."""
    v = v or ladder_values()
    target = chl.CHANNELS[name] if target is None else target
    p = name.replace("channel_", "ch")            # prefix of the private subcircuits
    lay = layout(v, length)
    n, dx = lay["n"], lay["dx"]
    cn = CONNECTOR
    lc, cc = cn["z"] * cn["td"], cn["td"] / cn["z"]
    r_line = v["rdc"] * length + cn["r"] * cn["sections"]
    r0, r1, g0, g1 = fit_quality(v)
    cmp = compare(v, length)
    fq = [f"{x / 1e9:g}" for x in COMPARE_FREQS]
    c_f0 = lay["s"] * v["c_ref"]                   # the ladder's real C per metre at 6.25 GHz
    l_f0 = lay["l_ext"] + branch_z(v, np.array([chl.F_LOSS]))[0].imag / (2 * np.pi * chl.F_LOSS)
    fc_half = 1 / (math.pi * math.sqrt(l_f0 * c_f0) * dx / 2)
    fc_inf = 1 / (math.pi * math.sqrt(lay["l_ext"] * lay["c_inf"]) * dx / 2)
    fc_conn = 1 / (math.pi * cn["td"])
    zf = np.array([100e6, 1e9, chl.F_LOSS, 20e9])
    z_trace = zc_abs(v, zf, v["l_ext"], v["c_inf"])
    z_lad = zc_abs(v, zf, lay["l_ext"], lay["c_inf"])
    c_lo = lay["c_inf"] + v["ck"].sum()
    g = lambda x: f"{x:.6g}"  # noqa: E731
    dl = lambda a: ", ".join(f"{x:+.3f}" for x in a)  # noqa: E731
    loss_txt = f"{loss:.3f} dB" if loss is not None else "(not measured)"
    dcl_txt = f"{dc_loss:.3f} dB" if dc_loss is not None else "(not measured)"
    dly_txt = f"{delay * 1e12:.1f} ps" if delay is not None else "(not measured)"
    hdr = f"""\
* {name}: bench channel of {target:.0f} dB at 6.25 GHz, host board trace plus connector
*   (specification: the channel is the team's own RLGC ladder with skin and dielectric loss)
* {"Written by `python3 benches/channel.py --fit`" if generator is None else "Written by " + generator}, which fitted the trace length: edit that
* script, not this file.  A bench part, not IP: no transistor, kit device or corner is here.
* Every bench channel is the same trace per metre, connector and cell: only the length
*   (and with it the ladder's cell count) differs; above 16 dB, the 16 dB channel's trace lengthened.
*
* ports : in_p in_n  from the bench transmitter (its 50 ohm per side)
*         out_p out_n to the receiver (pad_esd, then rx_term); vss the board's reference
* figures, by ngspice on this file (the fit; the bench `channel` measures them again):
*   differential insertion loss |S21dd| at 6.25 GHz, 50 ohm source and load per side,
*   no pad capacitance: {loss_txt}; at DC: {dcl_txt} (R per line {r_line:.3f} ohm)
*   delay of one 80 ps bit (15 ps 20-80 % edges), peak of its response less the bit's
*   centre: {dly_txt} (FFT of the S21 sweep); time of flight {lay['tof'] * 1e12:.0f} ps (trace,
*   at 6.25 GHz) + {cn['sections'] * cn['td'] * 1e12:.0f} ps (connector)
*
* topology: two identical single-ended 50 ohm lines, in_p -> out_p and in_n -> out_n,
*   uncoupled (no mutual L or C): the differential mode sees 100 ohm and S21dd equals
*   each line's S21; crosstalk and mode conversion are not modelled.  Each line is
*   {p}_trace (the host board) then {p}_conn (the connector at the module's end).
* trace: FR4-class stripline, 127 um (5 mil) wide, 17.8 um (0.5 oz) copper,
*   length {length * 1e3:.3f} mm.  Per metre:
*   L_ext {v['l_ext'] * 1e9:.2f} nH (sets |Zc(6.25 GHz)| = 50.0 ohm),
*   C {v['c_ref'] * 1e12:.2f} pF at 6.25 GHz (er {TRACE['er']:.1f}, {math.sqrt(TRACE['er']) / C0 * 1e12 / 100:.1f} ps/cm)
*   = C_inf {v['c_inf'] * 1e12:.2f} pF + dielectric branches ({(v['c_inf'] + v['ck'].sum()) * 1e12:.2f} pF at DC),
*   R_dc {v['rdc']:.2f} ohm, R_ac {TRACE['rac1g']:.0f} ohm at 1 GHz x sqrt(f / 1 GHz) (smooth-copper Rs/w of
*   the strip and its planes, 65 ohm, times 1.5 for foil roughness), tan d {TRACE['tand']:.3f}.
* the trace's delay taken out ({p}_trace, per line): a lossless 50 ohm line (T, rel=10) of
*   {lay['td'] * 1e12:.2f} ps, the time of flight less the ladder's, then the loss in a compressed
*   ladder of {n} cells ({lay['t_lad'] * 1e12:.0f} ps, {lay['s'] * 100:.2f} % of the time of flight): each cell holds the
*   R(f) and G(f) of {dx * 1e3:.4f} mm of trace, with the lossless L and C scaled down together,
*   L_ext {lay['l_ext'] * 1e9:.3f} nH/m and C_inf {lay['c_inf'] * 1e12:.3f} pF/m (C {c_f0 * 1e12:.3f} pF/m at 6.25 GHz, {c_lo * 1e12:.3f} at DC,
*   |Zc(6.25 GHz)| = 50.0 ohm).  The T line is exact in ac; in transient it reads its history.
* one cell ({p}_cell, per line): series R_dc, {len(v['rk'])} parallel R-L pairs, L_ext in two halves;
*   shunt C_inf split 1/4, 1/2, 1/4 over the three nodes (so cells join as pi sections)
*   and {len(v['ck'])} series R-C branches at the middle node.
*   Skin effect: the pairs (corners {', '.join(f'{x / 1e9:.3g}' for x in SKIN_CORNERS)} GHz) give
*   R(f) = R_dc + ({r0:.3f} .. {r1:.3f}) x R_ac(f) from 50 MHz to 40 GHz, and the internal
*   inductance that goes with it.  Dielectric loss: the branches (corners
*   {', '.join(f'{x / 1e9:.3g}' for x in DIEL_CORNERS)} GHz) give G(f) = ({g0:.3f} .. {g1:.3f}) x 2 pi f C tan d
*   from 300 MHz to 40 GHz, and the rise of C toward DC that goes with it (causal).
*   Each LC half-cell's cutoff 1/(pi sqrt(L C)) is {fc_half / 1e9:.0f} GHz with L and C at 6.25 GHz
*   ({fc_inf / 1e9:.0f} GHz with L_ext and C_inf alone).
* what the compression does (ABCD, in the fit): the internal inductance and the rise of C
*   are those of the whole trace on a ladder of {lay['s'] * 100:.1f} % of its L and C, so the ladder's own
*   |Zc| is {', '.join(f'{x:.1f}' for x in z_lad)} ohm at 0.1, 1, 6.25, 20 GHz (the trace's
*   {', '.join(f'{x:.1f}' for x in z_trace)} ohm).  Against the ladder of 1 mm cells that the trace
*   was before (full L and C, length refitted to the same loss), the loss differs by
*   {dl(cmp['vs_fine'])} dB at {', '.join(fq)} GHz (+ = more loss; largest {cmp['max_vs_fine']:.3f} dB
*   from 50 MHz to 20 GHz); |S11| peaks at {cmp['s11']['netlist']:.3f} from 0.1 to 20 GHz, below 2 GHz (the
*   1 mm ladder {cmp['s11']['fine']:.3f}); |S22| from 2 to 20 GHz, the receiver's side, peaks at
*   {cmp['s22_hf']['netlist']:.3f} (the 1 mm ladder {cmp['s22_hf']['fine']:.3f}: the connector sets it); the phase delay at 20 GHz is
*   {cmp['phase_delay']['netlist'] * 1e12:.1f} ps (the 1 mm ladder {cmp['phase_delay']['fine'] * 1e12:.1f} ps, whose LC cells add delay toward
*   their cutoff).  Against the distributed line of the same R, L, G, C per metre (same loss
*   at 6.25 GHz): {dl(cmp['vs_dist'])} dB at the same frequencies.
* connector ({p}_conn, per line): {cn['sections']} LC sections of {cn['z']:.0f} ohm and {cn['td'] * 1e12:.2f} ps
*   (L {lc * 1e12:.0f} pH, C {cc * 1e15:.1f} fF, cutoff {fc_conn / 1e9:.0f} GHz), {cn['r'] * 1e3:.0f} mohm each (contacts, plating),
*   and {cn['c_lump'] * 1e15:.0f} fF lumps at both ends (the launch via on the host, the module's pad).
* not scaled by rscale or cscale: the board and the connector are not on the die, so
*   the die's R and C spread does not bear on them, and no corner changes this file.
* The 150 fF of pad and ESD per line at the receiver is pad_esd.sp, kept apart so that
*   the loss above is trace plus connector only.
"""
    lines = [hdr.rstrip("\n"), ""]
    lines += [f".subckt {p}_cell a b vss",
              f"* one cell of the compressed ladder, one line: the loss of {dx * 1e3:.4f} mm of trace",
              f"Ca a vss {g(lay['c_inf'] * dx / 4)}",
              f"Rdc a s0 {g(v['rdc'] * dx)}"]
    for k, (rk, lk) in enumerate(zip(v["rk"], v["lk"])):
        lines += [f"Rs{k + 1} s{k} s{k + 1} {g(rk * dx)}", f"Ls{k + 1} s{k} s{k + 1} {g(lk * dx)}"]
    ns = len(v["rk"])
    lines += [f"La s{ns} m {g(lay['l_ext'] * dx / 2)}",
              f"Cm m vss {g(lay['c_inf'] * dx / 2)}"]
    for k, (ck, rd) in enumerate(zip(v["ck"], v["rd"])):
        lines += [f"Rd{k + 1} m d{k + 1} {g(rd / dx)}", f"Cd{k + 1} d{k + 1} vss {g(ck * dx)}"]
    lines += [f"Lb m b {g(lay['l_ext'] * dx / 2)}",
              f"Cb b vss {g(lay['c_inf'] * dx / 4)}",
              f".ends {p}_cell", ""]
    # Cells in blocks of 2, 4, 8 ... so that the ladder is one line per set bit of n.
    top = n.bit_length() - 1
    for b in range(1, top + 1):
        lines += [f".subckt {p}_x{1 << b} a b vss",
                  f"X1 a m vss {p}_{'cell' if b == 1 else f'x{1 << (b - 1)}'}",
                  f"X2 m b vss {p}_{'cell' if b == 1 else f'x{1 << (b - 1)}'}",
                  f".ends {p}_x{1 << b}"]
    lines += ["", f".subckt {p}_trace a b vss",
              f"* the delay: a lossless 50 ohm line; then the loss: {n} cells in all",
              f"T1 a vss t0 vss z0={TRACE['z0']:g} td={lay['td']:.6g} rel={LADDER['rel']:g}"]
    node = "t0"
    bits = [b for b in range(top, -1, -1) if n >> b & 1]
    for i, b in enumerate(bits):
        nxt = "b" if i == len(bits) - 1 else f"t{i + 1}"
        lines.append(f"X{i + 1} {node} {nxt} vss {p}_{'cell' if b == 0 else f'x{1 << b}'}")
        node = nxt
    lines += [f".ends {p}_trace", ""]
    lines += [f".subckt {p}_conn a b vss", "* the connector, one line"]
    lines += [f"Cla a vss {g(cn['c_lump'])}", f"C0 a vss {g(cc / 2)}"]
    prev = "a"
    for k in range(1, cn["sections"] + 1):
        nxt = "b" if k == cn["sections"] else f"n{k}"
        lines += [f"R{k} {prev} r{k} {g(cn['r'])}", f"L{k} r{k} {nxt} {g(lc)}",
                  f"C{k} {nxt} vss {g(cc / 2 if k == cn['sections'] else cc)}"]
        prev = nxt
    lines += [f"Clb b vss {g(cn['c_lump'])}", f".ends {p}_conn", ""]
    lines += [f".subckt {name} in_p in_n out_p out_n vss",
              f"Xtp in_p tp vss {p}_trace", f"Xcp tp out_p vss {p}_conn",
              f"Xtn in_n tn vss {p}_trace", f"Xcn tn out_n vss {p}_conn",
              f".ends {name}", ""]
    Path(path).write_text("\n".join(lines))
    return n, dx


def fit_one(name, target, out, work, v=None, generator=None, log=print):
    """Fit the trace of channel `name` (subcircuit name) until its loss at 6.25 GHz is `target`
    dB (secant on the length), and write its netlist to `out`.  Returns (length m, loss dB)."""
    v = v or ladder_values()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tmp = work / f"{name}.sp"

    def netlist_loss(length):
        write_netlist(name, length, tmp, v, target=target, generator=generator)
        a = chl.loss_db(name, path=tmp, folder=work)
        log(f"fit {name}: length {length * 1e3:.4f} mm -> {a:.5f} dB")
        return a

    length, loss = secant_length(netlist_loss, START.get(name, start_length(target)), target, 2e-4, 12)
    f, s21 = chl.sweep(name, fmax=FMAX, df=DF, path=tmp, folder=work)
    dc = -20 * math.log10(abs(s21[0]))
    t_f, y_f = chl.fft_pulse(f, s21 / 2, chl.pulse_spectrum(f), DT)
    delay = chl.pulse_delay(t_f, y_f)
    write_netlist(name, length, out, v, loss=loss, dc_loss=dc, delay=delay, target=target,
                  generator=generator)
    log(f"fit {name}: wrote {out} (length {length * 1e3:.3f} mm, {loss:.4f} dB, DC {dc:.4f} dB, "
        f"delay {delay * 1e12:.1f} ps)")
    return length, loss


def fit(names):
    """Fit each bench channel's trace length until its loss at 6.25 GHz is centred, and
    rewrite benches/channels/<name>.sp."""
    v = ladder_values()
    work = chl.run_dir() / "fit"
    for name in names:
        fit_one(name, chl.CHANNELS[name], chl.channel_path(name), work, v)


def measure(name, folder):
    """All figures of one channel, from its own runs in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    loss = chl.loss_db(name, folder=folder)
    f, s21 = chl.sweep(name, fmax=FMAX, df=DF, folder=folder)
    sweep_loss = chl.loss_at(f, s21, chl.F_LOSS)
    if abs(sweep_loss - loss) > 0.005:
        raise ngspice.SpiceError(f"{name}: the sweep reads {sweep_loss:.4f} dB at 6.25 GHz, "
                                 f"the loss run {loss:.4f} dB")
    x = chl.pulse_spectrum(f)
    t_f, y_f = chl.fft_pulse(f, s21 / 2, x, DT)
    peak_f = float(np.max(y_f))
    t_pk = t_f[int(np.argmax(y_f))]
    # the FFT pulse must have died out by the end of its period (no wrap-around)
    late = np.max(np.abs(y_f[t_f > 1 / DF - 2e-9])) / peak_f
    if late > 1e-3:
        raise ngspice.SpiceError(f"{name}: the FFT pulse is still {late * 100:.3f} % of its peak "
                                 f"at the end of its {1 / DF * 1e9:.0f} ns period")
    tstop = t_pk + TAIL
    t_t, y_t = chl.tran_pulse(name, tstop, folder=folder, tmax=TMAX)
    err = chl.pulse_error_pct(t_t, y_t, t_f, y_f)
    return dict(loss=loss, dc=-20 * math.log10(abs(s21[0])), f=f, s21=s21, err=err,
                delay=chl.pulse_delay(t_t, y_t), peak=float(np.max(y_t)), late=late,
                t_t=t_t, y_t=y_t, t_f=t_f, y_f=y_f)


def plot(results, path, folder):
    """plots/channel_loss.png: each channel's loss against frequency, its loss at 6.25 GHz
    marked against the specification's window for it (from the locked limits), the run
    (folder, commit) in the caption."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from unmurk import plotinfo
    fig, ax = plt.subplots(figsize=(7.6, 4.6), dpi=100)
    for name, r in results.items():
        keep = r["f"] <= PLOT_FMAX
        lim = plotinfo.limit(name)              # channel_8db, channel_12db, channel_16db
        line, = ax.plot(r["f"][keep] / 1e9, -20 * np.log10(np.abs(r["s21"][keep])),
                        label=f"{name}: {r['loss']:.2f} dB at 6.25 GHz (limit {lim['min']:g} .. "
                              f"{lim['max']:g}), {r['dc']:.2f} dB at DC")
        ax.plot([chl.F_LOSS / 1e9], [r["loss"]], "o", color=line.get_color(), ms=4)
        ax.errorbar([chl.F_LOSS / 1e9 + 0.3], [0.5 * (lim["min"] + lim["max"])],
                    yerr=[[0.5 * (lim["max"] - lim["min"])]], color=line.get_color(), capsize=4, lw=1.2)
    ax.axvline(chl.F_LOSS / 1e9, color="k", ls="--", lw=0.8)
    ax.text(chl.F_LOSS / 1e9 - 0.2, 0.5, "6.25 GHz", fontsize=8, ha="right")
    ax.set_xlim(0, PLOT_FMAX / 1e9)
    ax.set_ylim(bottom=0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("loss -20 log10 |S21dd| (dB)")
    ax.text(chl.F_LOSS / 1e9 + 0.6, 2.0, "bars: the specification's window", fontsize=8, color="0.3")
    ax.set_title("Bench channels: trace + connector, 50 ohm ports, no pad capacitance", fontsize=10)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=8, loc="upper left")
    how = "signoff" if os.environ.get("SIGNOFF_DIR") else "by hand"
    fig.text(0.01, 0.01, plotinfo.caption([folder], how=f"{how}, python3 benches/channel.py --plot "
                                          "(ngspice ac, 50 MHz steps)"), fontsize=7.5, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main():
    tools.need('channel', ['ngspice'])
    cost.track("channel")
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--plot", action="store_true", help="also write plots/channel_loss.png")
    ap.add_argument("--fit", nargs="*", metavar="NAME",
                    help="refit the lengths and rewrite the netlists (of the channels named, "
                         "e.g. channel_20db; none named: every bench channel)")
    args = ap.parse_args()
    if args.fit is not None:
        bad = [n for n in args.fit if n not in chl.CHANNELS]
        if bad:
            raise ValueError(f"--fit: {bad} not among the bench channels {list(chl.CHANNELS)}")
        fit(args.fit or list(chl.CHANNELS))
        return 0
    work = chl.run_dir()
    with ThreadPoolExecutor(max_workers=2) as pool:            # two ngspice runs at a time
        futs = {n: pool.submit(measure, n, work / n) for n in chl.CHANNELS}
        results = {n: fu.result() for n, fu in futs.items()}
    for name, r in results.items():
        print(f"loss_{name.replace('channel_', '')}_db = {r['loss']:.4f}")
    print(f"pulse_error_pct = {chl.worst_pct({n: r['err'] for n, r in results.items()}):.4f}")
    for name, r in results.items():
        tag = name.replace("channel_", "")
        print(f"pulse_error_{tag}_pct = {r['err']:.4f}")
        print(f"dc_loss_{tag}_db = {r['dc']:.4f}")
        print(f"delay_{tag}_ps = {r['delay'] * 1e12:.2f}")
        print(f"pulse_peak_{tag}_mv = {r['peak'] * 1e3:.2f}")
    if args.plot:
        out = ROOT / "plots" / "channel_loss.png"
        plot(results, out, work)
        print(f"# wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SpiceError, ValueError) as e:
        fail(str(e))

#!/usr/bin/env python3
"""Bench `cal_path`: the slice's calibration state with live data at the pads, in transistors.

What it shows: while the logic's offset calibration runs (cal = 1), each slicer
must see zero input difference at its working common mode although PRBS7 still
arrives at the pads.  The calibration switch (circuits/cal_sw.sp) then cuts the
pads off the CTLE and ties the CTLE's inputs to rx_term's common mode.  The
bench measures what the live data still leaves at the slicers' inputs, and what
the switch costs the CTLE in mission mode.

1. Calibration state, one transient deck at the corner with two copies of the
   slice's front end, identical but for the transmitter: in copy `live` the
   bench transmitter (benches/lane.py's: PRBS7 at 12.5 Gb/s, 800 mVppd into 100 ohm,
   1.6 Vppd open circuit, 15 ps 20-80 % edges, 50 ohm per side, AC-coupled) drives the 8 dB channel (the
   least loss, so the largest swing at the pads), in copy `idle` the same
   transmitter is held at zero.  Each copy: channel_8db, pad_esd, rx_term,
   cal_sw (cal = vdd through a logic driver's 100 ohm), bias_gen from a
   20 uA reference (1 Mohm, 20 fF, as in the lane), the two-stage CTLE at
   boost 15, peak width 7 (the largest gain at 6.25 GHz: the code that
   amplifies a residual at the CTLE's input most), the three thr_dacs at code
   zero (the mask is zeroed in calibration) and the four StrongARM slicers,
   trim 0, each clocked through its own clk_buf from a 6.25 GHz bench clock
   (15 ps 20-80 % edges, 50 ohm) as in the lane (ck_i, ck_ib a UI later, ck_ea
   and ck_eb on ck_i: the mask's phase offsets are zero in calibration); each
   slicer's q_p carries the deserialiser's 0.12 fF input and each clk_buf
   output the deserialiser's 0.23 fF clock pin (deser_1to4 header), with the
   wire of every net.  The two copies share the time steps of one run, so
   their difference is the live data's effect and nothing of the slicers'
   kickback or of the time grid.
   Figures: the residual r(t) = (ctle_out_p - ctle_out_n) of `live` less the
   same of `idle`, over the bits after settling, at every slicer's sampling
   instant (its clock pin rising through vdd/2, after its clk_buf: two
   slicers a bit): cal_residual_mv, the largest |r| there, and
   cal_residual_mean_mv, its mean; the same at the CTLE's inputs
   (cal_residual_in_mv, cal_residual_in_mean_mv).  The same over every time
   point of the window: cal_residual_wave_mv and the others with _wave_.  The
   waveform figure also holds what follows each decision: with trim 0 and no
   mismatch a slicer sits at its metastable point, so a difference of a few
   microvolts decides it one way in `live` and another in `idle`, and the
   kickback after the decision (up to 1.3 mV, printed as idle_out_diff_max_mv)
   then differs between the copies; by hand at ss, `--trim 6` (every slicer
   17 mV off its trip point in both copies, decisions fixed) gave a waveform
   figure of 0.083 mV against 1.27 mV at trim 0, and the same sampled figure,
   0.082 mV.  The window: from SETTLE_BITS after the data's first arrival at
   the pads (|pad_p - pad_n| first above ARRIVAL_V in `live`), WINDOW_BITS
   long.  Also printed: the pads' differential swing in the window (the data
   is live), the idle copy's CTLE output difference (the front end's own
   offset, zero without mismatch, and its kickback) and common modes, against
   the mission ones.
   Cost: about 45 CPU s a nanosecond for the two copies (3000 BSIM-CMG
   devices at steps of 1.9 ps), so the window is 24 bits: 47 bits simulated
   in all (the 1.2 ns of flight first), 166 / 141 / 190 CPU s at tt / ss / ff,
   and 195 / 197 / 210 CPU s for the whole bench with parts 2 and 3.  By hand at tt, a
   window of 127 bits (160 bits simulated, 770 CPU s) gave 0.015 mV over the
   waveform, against 0.014 mV over the 24 bits.
2. Mission state, ac runs of the CTLE as benches/ctle_ac.py builds it
   (scripts/unmurk/ctle.py, to 40 GHz) at codes (0, 0), (8, 4) (the logic's
   start codes) and (15, 7), with cal_sw in (cal = 0) and with the pads joined
   to the CTLE directly: the gain at DC (1 MHz) and 6.25 GHz with and without
   the switch, their differences, the largest |difference| up to 12.5 GHz
   (mission_delta_max_db) and at 40 GHz (mission_delta_40g_db); and the calibration state's gain from the pads (cal = 1) at
   6.25 GHz, the small-signal feed-through.
3. The cell alone (one small deck of operating points and ac runs at the pads'
   common mode from part 2): the series on-resistance in mission at the
   common mode and 0.2 V either side of it (cell_r_on_*), the capacitance that
   one side of the cell adds to its pad and CTLE input together at 6.25 GHz
   (cell_c_side_ff), and in calibration the shunt's differential resistance,
   the differential feed-through from the pads at 6.25 GHz, and the static
   offset and current that the off series switches' leakage leaves with the
   pads held at the 8 dB channel's extremes, common mode +- 0.2 V
   (cell_leak_offset_uv, cell_leak_na): the figures of the cell's header.

Run by signoff (`signoff sim signoff/unmurk.toml cal_path --corner tt`), with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR, or by hand
(`UNMURK_CORNER=tt python3 benches/cal_path.py`).  The CPU cost of each part
is printed.  It exits non-zero, naming what failed, when ngspice fails or stops
early, a data file is missing or garbled, or the data never reaches the pads.
"""
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import bits as bitlib  # noqa: E402
from unmurk import ctle as ctlelib  # noqa: E402
from unmurk import trimlines  # noqa: E402
from unmurk import lanepick  # noqa: E402
from unmurk import ngspice  # noqa: E402
from unmurk import wave  # noqa: E402

UI = 80e-12                 # 12.5 Gb/s
TX_VPP_SE_OPEN = 0.8        # each side's open-circuit swing, 0.8 Vpp: 1.6 Vppd open circuit, 800 mVppd into 100 ohm (lane's transmitter)
T_TX0 = 0.1e-9              # the transmitter's first bit
ARRIVAL_V = 0.1             # the data has arrived once |pad_p - pad_n| first exceeds 100 mV
FLIGHT_BITS = 16            # the 8 dB channel's 1.2 ns of flight, and a little more
SETTLE_BITS = 2             # bits after the first arrival before the window (nothing of the CTLE
                            # settles in calibration: its inputs are held from the operating point on)
WINDOW_BITS = 24            # the window (see the module's header for the cost)
CAL_CODE = (15, 7)          # the CTLE code of the transient: the largest gain at 6.25 GHz
AC_CODES = [(0, 0), (8, 4), (15, 7)]
F_BAND = 12.5e9             # the mission figure's band: the largest change of gain up to the bit rate
CHANNEL = "channel_8db"
CELLS = ["rx_term", "cal_sw", "bias_gen", "ctle_stage", "strongarm", "thr_dac", "clk_buf"]
DESER_D_F = 0.12e-15        # deser_1to4's d input (its header, tt)
DESER_CK_F = 0.23e-15       # deser_1to4's ck input (its header, tt)
DONE = "UNMURK_CAL_PATH_DONE"
SLICER_CLOCKS = ("cke", "cko", "cka", "ckb")   # each slicer's clock pin, after its clk_buf


class MeasureError(ValueError):
    """A waveform that the bench's measurements can't use."""


def fail(msg):
    print(f"cal_path: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def _check_wave(t, *vs):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError(f"the time axis must be 1-D with 2 points or more, not {t.shape}")
    out = []
    for v in vs:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise MeasureError(f"a waveform of shape {v.shape} against a time axis of {t.shape}")
        out.append(v)
    if not all(np.all(np.isfinite(a)) for a in [t] + out):
        raise MeasureError("a waveform or the time axis holds values that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    return t, out


def first_arrival(t, v, level):
    """The first time at which |v| reaches `level` (> 0), interpolated linearly; MeasureError if never."""
    if not level > 0:
        raise MeasureError(f"the arrival level must be positive, not {level}")
    t, (v,) = _check_wave(t, v)
    a = np.abs(v)
    i = np.nonzero(a >= level)[0]
    if i.size == 0:
        raise MeasureError(f"|v| never reaches {level:g} (largest {a.max():.4g})")
    k = int(i[0])
    if k == 0:
        return float(t[0])
    return float(t[k - 1] + (level - a[k - 1]) * (t[k] - t[k - 1]) / (a[k] - a[k - 1]))


def residual(t, live, idle, t0, t1):
    """(largest |live - idle|, mean of live - idle) over the time points of [t0, t1].

    live and idle are sampled at the same times t (one run).  The window must
    lie inside the record and hold 10 points or more; the mean is the
    trapezoidal time average, so that uneven steps weigh by their length.
    """
    t, (live, idle) = _check_wave(t, live, idle)
    if not (t0 < t1):
        raise MeasureError(f"the window [{t0:g}, {t1:g}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"the window [{t0:g}, {t1:g}] s is outside the record [{t[0]:g}, {t[-1]:g}] s")
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 10:
        raise MeasureError(f"the window [{t0:g}, {t1:g}] s holds {np.count_nonzero(m)} points, fewer than 10")
    r = (live - idle)[m]
    tw = t[m]
    mean = float(np.sum((r[1:] + r[:-1]) * np.diff(tw)) / 2 / (tw[-1] - tw[0]))
    return float(np.max(np.abs(r))), mean


def sampled_residual(t, live, idle, instants, t0, t1):
    """(largest |live - idle|, mean of live - idle) at the sampling instants inside [t0, t1].

    live and idle share the time points t; each instant's value is interpolated
    linearly between the two points around it.  At least one instant must lie in
    the window, and the window inside the record.
    """
    t, (live, idle) = _check_wave(t, live, idle)
    ins = np.asarray(instants, dtype=float)
    if ins.ndim != 1 or not np.all(np.isfinite(ins)):
        raise MeasureError("the sampling instants must be a 1-D array of finite times")
    if not (t0 < t1) or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"the window [{t0:g}, {t1:g}] s is empty or outside the record "
                           f"[{t[0]:g}, {t[-1]:g}] s")
    ins = ins[(ins >= t0) & (ins <= t1)]
    if ins.size == 0:
        raise MeasureError(f"no sampling instant in the window [{t0:g}, {t1:g}] s")
    r = np.interp(ins, t, live - idle)
    return float(np.max(np.abs(r))), float(np.mean(r))




def threshold_lines(path=ROOT / "circuits" / "rx_slice.sp"):
    """rx_slice's three thr_dac instances (Xthz, Xtha, Xthb), their code pins (tha*, thb*,
    sga, sgb) and vss tied to 0, so that the bench wires the DACs as the slice does."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    code = {f"th{s}{i}" for s in "ab" for i in range(6)} | {"sga", "sgb", "vss"}
    out = []
    for line in joined:
        tok = line.split()
        if tok and tok[0].lower() in ("xthz", "xtha", "xthb"):
            if tok[-1].lower() != "thr_dac":
                raise MeasureError(f"rx_slice: {tok[0]} is not a thr_dac: {line}")
            out.append(" ".join("0" if t.lower() in code else t for t in tok))
    if len(out) != 3:
        raise MeasureError(f"rx_slice holds {len(out)} of the three thr_dac lines Xthz, Xtha, Xthb")
    return out


def front_end_subckt(boost, pw, trim=0):
    """The bench's front end (one copy): channel to slicers, in the calibration state; every
    slicer at trim code `trim` (-31..31, sign and magnitude as the slicers take it)."""
    code = lambda v, n: [(v >> i) & 1 for i in range(n)]  # noqa: E731
    if not -31 <= trim <= 31:
        raise MeasureError(f"trim code {trim} out of range")
    lines = [
        "* one copy of the slice's front end: transmitter's 50 ohm, AC coupling, channel, pads,",
        "* rx_term, cal_sw, bias_gen, CTLE, thr_dacs at code 0, four clocked slicers",
        ".subckt cal_fe tx_p_s tx_n_s cki ckib ckea ckeb cal vdd",
        "Rtxp tx_p_s txp 50", "Rtxn tx_n_s txn 50",
        "Cacp txp chin_p 100n", "Cacn txn chin_n 100n",
        f"Xch chin_p chin_n pad_p pad_n 0 {CHANNEL}",
        "Xpad pad_p pad_n 0 pad_esd",
        "* the reference current (the chip's bias: 1 Mohm of output resistance, 20 fF of wire)",
        f"Iref vdd iref {lanepick.IREF_A}", "Riref vdd iref 1meg", "Ciref iref 0 20f",
        "Xterm pad_p pad_n vcm_in vdd 0 rx_term",
        "Xbias iref vbn vdd 0 bias_gen",
        "Xcal pad_p pad_n ctle_in_p ctle_in_n vcm_in cal vdd 0 cal_sw",
        "Xctle ctle_in_p ctle_in_n ctle_out_p ctle_out_n b0 b1 b2 b3 pw0 pw1 pw2 vbn vdd 0 ctle",
        "* the CTLE's code from the logic's static drivers (100 ohm)",
    ]
    for i, b in enumerate(code(boost, 4)):
        lines += [f"Vb{i} b{i}_s 0 {{vdd*{b}}}", f"Rb{i} b{i}_s b{i} 100"]
    for i, b in enumerate(code(pw, 3)):
        lines += [f"Vpw{i} pw{i}_s 0 {{vdd*{b}}}", f"Rpw{i} pw{i}_s pw{i} 100"]
    lines += [
        "* thresholds at code zero (the mask is zeroed in calibration): rx_slice's thr_dac lines",
        "* with every code pin at vss",
        *threshold_lines(),
        "* clocks: each phase through its own clk_buf",
        "Xcbe cki cke vdd 0 clk_buf", "Xcbo ckib cko vdd 0 clk_buf",
        "Xcba ckea cka vdd 0 clk_buf", "Xcbb ckeb ckb vdd 0 clk_buf",
        f"* the four slicers, trim {trim}",
        f"Xsde ctle_out_p ctle_out_n ref0_p ref0_n cke se_p se_n {trimlines.nets('de_')} dde_n dde_p vdd 0 strongarm",
        *trimlines.tie_lines("de_", trim),
        f"Xsdo ctle_out_p ctle_out_n ref0_p ref0_n cko so_p so_n {trimlines.nets('do_')} ddo_n ddo_p vdd 0 strongarm",
        *trimlines.tie_lines("do_", trim),
        f"Xsea ctle_out_p ctle_out_n refa_p refa_n cka sa_p sa_n {trimlines.nets('ea_')} dea_n dea_p vdd 0 strongarm",
        *trimlines.tie_lines("ea_", trim),
        f"Xseb ctle_out_p ctle_out_n refb_p refb_n ckb sb_p sb_n {trimlines.nets('eb_')} deb_n deb_p vdd 0 strongarm",
        *trimlines.tie_lines("eb_", trim),
        "* the deserialisers' inputs: d on each q_p, ck on each buffered clock",
    ]
    for s in ("se", "so", "sa", "sb"):
        lines.append(f"Cd_{s} {s}_p 0 {DESER_D_F:.3g}")
    for c in ("cke", "cko", "cka", "ckb"):
        lines.append(f"Cdck_{c} {c} 0 {DESER_CK_F:.3g}")
    lines.append("* wire loads of the nets between blocks")
    nets = ["pad_p", "pad_n", "vcm_in", "iref", "vbn", "ctle_in_p", "ctle_in_n", "ctle_out_p", "ctle_out_n",
            "ref0_p", "ref0_n", "refa_p", "refa_n", "refb_p", "refb_n", "cke", "cko", "cka", "ckb",
            "se_p", "se_n", "so_p", "so_n", "sa_p", "sa_n", "sb_p", "sb_n", "cal"]
    wire = {"vcm_in": "cw_vcm_in", "vbn": "cw_vbn", "ctle_in_p": "cw_ctle_in", "ctle_in_n": "cw_ctle_in",
            "ctle_out_p": "cw_ctle_out", "ctle_out_n": "cw_ctle_out",
            **{n: "cw_ref" for n in nets if n.startswith("ref")},
            **{n: "cw_ck_slicer" for n in ("cke", "cko", "cka", "ckb")},
            **{n: "cw_slicer_q" for n in nets if n[:2] in ("se", "so", "sa", "sb")}}
    lines += [f"Cw_{n} {n} 0 {{{wire.get(n, 'cwire')}}}" for n in nets]
    lines.append(".ends cal_fe")
    return lines


def build_deck(cells, sent, t_stop, vdd, trim=0):
    ch = ROOT / "benches" / "channels"
    clk = lambda name, delay: lanepick.clock_source(name, delay, vdd)  # noqa: E731
    lines = [
        f"* cal_path: the calibration state with live and idle data, corner {ngspice.corner_name()}",
        "* (deck written by benches/cal_path.py)",
        ngspice.header_text(),
        cells,
        f".include {ROOT / 'circuits' / 'ctle.sp'}",
        f".include {ch / (CHANNEL + '.sp')}",
        f".include {ch / 'pad_esd.sp'}",
        *front_end_subckt(*CAL_CODE, trim=trim),
        "Vvdd vdd 0 {vdd}",
        "* the logic's cal, high (calibration), from a static driver's 100 ohm; one for each copy",
        "Vcal cal_s 0 {vdd}", "Rcal_l cal_s cal_l 100", "Rcal_i cal_s cal_i 100",
        "* bench transmitter of copy live: PRBS7; of copy idle: held at zero",
        bitlib.pwl_nrz(sent, T_TX0, TX_VPP_SE_OPEN, "Vtxp_l txp_l 0"),
        bitlib.pwl_nrz([1 - b for b in sent], T_TX0, TX_VPP_SE_OPEN, "Vtxn_l txn_l 0"),
        "Vtxp_i txp_i 0 0", "Vtxn_i txn_i 0 0",
        "* clocks: 6.25 GHz, 15 ps 20-80 % edges, 50 ohm; each copy its own sources",
        clk("cki_l", 0.0), clk("ckib_l", UI), clk("ckea_l", 0.0), clk("ckeb_l", 0.0),
        clk("cki_i", 0.0), clk("ckib_i", UI), clk("ckea_i", 0.0), clk("ckeb_i", 0.0),
        "Xl txp_l txn_l cki_l ckib_l ckea_l ckeb_l cal_l vdd cal_fe",
        "Xi txp_i txn_i cki_i ckib_i ckea_i ckeb_i cal_i vdd cal_fe",
    ]
    vecs = [f"v(x{c}.{n})" for c in ("l", "i")
            for n in ("ctle_out_p", "ctle_out_n", "ctle_in_p", "ctle_in_n", "pad_p", "pad_n", "vcm_in")]
    vecs += [f"v(xl.{c})" for c in SLICER_CLOCKS]
    lines += [
        "* KLU, as the lane (the same residuals as the default solver to 0.0003 mV over 127 bits at",
        "* tt, by hand, in 30 % less time)",
        ".options klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=14",
        "save " + " ".join(vecs),
        "* steps of at most 1.9 ps, the lane's limit when this bench was measured (the lane now",
        "* runs at 2.4 ps: notes, the lane's cost; 3.8 and 5.7 ps stopped here with 'timestep too",
        "* small' within the first 60 ps at tt or ff, by hand)",
        f"tran 1p {t_stop * 1e12:.1f}p 0 1.9p",
        f"if time[length(time) - 1] ge {t_stop * 0.999:.6e}",
        f"  echo {DONE}",
        "end",
        "wrdata cal_path.dat " + " ".join(vecs),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cpu_children():
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return c.ru_utime + c.ru_stime


def calibration_state(work, cells, vdd, trim=0):
    t_stop = T_TX0 + (FLIGHT_BITS + SETTLE_BITS + WINDOW_BITS + 4) * UI
    n_bits = int(np.ceil((t_stop - T_TX0) / UI)) + 1
    sent = bitlib.prbs7(n_bits)
    old = work / "cal_path.dat"
    if old.exists():
        old.unlink()                   # never read an older run's table
    ngspice.run(build_deck(cells, sent, t_stop, vdd, trim), work, name="cal_path", done_marker=DONE)
    d = wave.read_table(work / "cal_path.dat", min_rows=100)
    t = d["time"]

    def diff(c, a):
        return d[f"v(x{c}.{a}_p)"] - d[f"v(x{c}.{a}_n)"]

    pad_l = diff("l", "pad")
    t_arr = first_arrival(t, pad_l, ARRIVAL_V)
    t0 = t_arr + SETTLE_BITS * UI
    t1 = t0 + WINDOW_BITS * UI
    if t1 > t[-1]:
        raise MeasureError(f"the data arrived at {t_arr * 1e9:.3f} ns, too late for the window "
                           f"({t1 * 1e9:.3f} ns) before the end ({t[-1] * 1e9:.3f} ns)")
    # the sampling instants: each slicer's clock pin rising through vdd/2 (the live copy's; the
    # two copies' clocks are the same sources through the same buffers)
    inst = np.sort(np.concatenate([wave.crossings(t, d[f"v(xl.{c})"], vdd / 2, "r") for c in SLICER_CLOCKS]))
    out_max, out_mean = sampled_residual(t, diff("l", "ctle_out"), diff("i", "ctle_out"), inst, t0, t1)
    in_max, in_mean = sampled_residual(t, diff("l", "ctle_in"), diff("i", "ctle_in"), inst, t0, t1)
    w_out_max, w_out_mean = residual(t, diff("l", "ctle_out"), diff("i", "ctle_out"), t0, t1)
    w_in_max, w_in_mean = residual(t, diff("l", "ctle_in"), diff("i", "ctle_in"), t0, t1)
    n_inst = int(np.count_nonzero((inst >= t0) & (inst <= t1)))
    m = (t >= t0) & (t <= t1)
    idle_out = diff("i", "ctle_out")[m]
    fig = dict(
        cal_residual_mv=out_max * 1e3, cal_residual_mean_mv=out_mean * 1e3,
        cal_residual_in_mv=in_max * 1e3, cal_residual_in_mean_mv=in_mean * 1e3,
        cal_residual_wave_mv=w_out_max * 1e3, cal_residual_wave_mean_mv=w_out_mean * 1e3,
        cal_residual_in_wave_mv=w_in_max * 1e3, cal_residual_in_wave_mean_mv=w_in_mean * 1e3,
        sampling_instants=n_inst,
        pad_swing_mvppd=float(np.ptp(pad_l[m])) * 1e3,
        data_arrival_ns=t_arr * 1e9,
        idle_out_diff_mean_mv=float(np.mean(idle_out)) * 1e3,
        idle_out_diff_max_mv=float(np.max(np.abs(idle_out))) * 1e3,
        cal_in_cm_v=float(np.mean((d["v(xl.ctle_in_p)"] + d["v(xl.ctle_in_n)"])[m]) / 2),
        cal_vcm_in_v=float(np.mean(d["v(xl.vcm_in)"][m])),
        cal_out_cm_v=float(np.mean((d["v(xl.ctle_out_p)"] + d["v(xl.ctle_out_n)"])[m]) / 2),
        window_bits=WINDOW_BITS, bits_simulated=n_bits,
    )
    return fig


def mission_state(work, cells):
    op_sw, with_sw = ctlelib.sweep(AC_CODES, work / "ac_with", cells=cells, f_stop=40e9, cal_sw=True)
    _, without = ctlelib.sweep(AC_CODES, work / "ac_without", cells=cells, f_stop=40e9, cal_sw=False)
    _, cal = ctlelib.sweep([CAL_CODE], work / "ac_cal", cells=cells, f_stop=40e9, cal_sw=True, cal=1)
    fig = {}
    worst = worst40 = 0.0
    for b, pw in AC_CODES:
        a, z = with_sw[(b, pw)], without[(b, pw)]
        if not np.array_equal(a["f"], z["f"]):
            raise MeasureError("the two ac sweeps have different frequency points")
        tag = f"b{b}_pw{pw}"
        fig[f"mission_dc_db_{tag}"] = a["dc_db"]
        fig[f"mission_dc_nosw_db_{tag}"] = z["dc_db"]
        fig[f"mission_625_db_{tag}"] = a["g625_db"]
        fig[f"mission_625_nosw_db_{tag}"] = z["g625_db"]
        fig[f"mission_dc_delta_db_{tag}"] = a["dc_db"] - z["dc_db"]
        fig[f"mission_625_delta_db_{tag}"] = a["g625_db"] - z["g625_db"]
        band = a["f"] <= F_BAND
        worst = max(worst, float(np.max(np.abs(a["db"] - z["db"])[band])))
        worst40 = max(worst40, abs(float(a["db"][-1] - z["db"][-1])))
    fig["mission_delta_max_db"] = worst
    fig["mission_delta_40g_db"] = worst40
    fig["mission_out_cm_v"] = op_sw["out_cm"]
    fig["mission_pad_cm_v"] = op_sw["pad_cm"]
    c = cal[CAL_CODE]
    fig["cal_feedthrough_dc_db"] = c["dc_db"]
    fig["cal_feedthrough_625_db"] = c["g625_db"]
    fig["cal_isolation_625_db"] = with_sw[CAL_CODE]["g625_db"] - c["g625_db"]
    return fig


def cell_deck(cells, vcm):
    """The cell alone at the pads' common mode vcm: mission on-resistance and load, calibration
    feed-through, shunt resistance and leakage offset (ac at 1 MHz and 6.25 GHz, operating points)."""
    lines = [
        f"* cal_path: cal_sw alone, corner {ngspice.corner_name()} (deck written by benches/cal_path.py)",
        ngspice.header_text(),
        cells,
        "Vvdd vdd 0 {vdd}",
        f"Vvcm vcm 0 {vcm:.6f}",
        "Vlo lo 0 0",
        "Vhi hi 0 {vdd}",
        "* XM, mission: pad_p and in_p held at dc levels, ac 1 V on pad_p: the series on-resistance",
        f"Vpm pm 0 dc {vcm:.6f} ac 1",
        f"Vnm nm 0 dc {vcm:.6f}",
        f"Vipm ipm 0 dc {vcm:.6f}",
        f"Vinm inm 0 dc {vcm:.6f}",
        "XM pm nm ipm inm vcm lo vdd 0 cal_sw",
        "* XC, mission: pad_p and in_p driven together: the cell's load on one side",
        f"Vpc pc 0 dc {vcm:.6f} ac 1",
        f"Vnc nc 0 dc {vcm:.6f}",
        "XC pc nc pc nc vcm lo vdd 0 cal_sw",
        "* XK, calibration: ac 1 V differential on the pads, in_p and in_n held by the shunt only",
        f"Vpk pk 0 dc {vcm:.6f} ac 0.5",
        f"Vnk nk 0 dc {vcm:.6f} ac 0.5 180",
        "XK pk nk ikp ikn vcm hi vdd 0 cal_sw",
        "* XR, calibration: 1 A ac into in_p and out of in_n: the shunt's differential resistance",
        f"Vpr pr 0 dc {vcm:.6f}",
        f"Vnr nr 0 dc {vcm:.6f}",
        "Iirp 0 irp dc 0 ac 1",
        "Iirn irn 0 dc 0 ac 1",
        "XR pr nr irp irn vcm hi vdd 0 cal_sw",
        "* XL, calibration: the pads at the 8 dB channel's extremes, vcm +- 0.2 V: the leakage offset",
        f"Vpl pl 0 dc {vcm + 0.2:.6f}",
        f"Vnl nl 0 dc {vcm - 0.2:.6f}",
        "XL pl nl ilp iln vcm hi vdd 0 cal_sw",
        "* wire loads of the nets between the sources and the cells",
        *[f"Cw_{n} {n} 0 {{cwire}}" for n in ("ikp", "ikn", "irp", "irn", "ilp", "iln")],
        ".control",
        "op",
        "let leak_offset_uv = (v(ilp) - v(iln)) * 1e6",
        "let leak_na = -i(vpl) * 1e9",
        "print leak_offset_uv leak_na",
        "ac lin 1 1e6 1e6",
        "let r_on_ohm = 1 / real(i(vipm))",
        "let r_shunt_ohm = real(v(irp) - v(irn))",
        "print r_on_ohm r_shunt_ohm",
    ]
    for k, dv in enumerate((-0.2, 0.2)):
        lines += [f"alter vpm dc = {vcm + dv:.6f}", f"alter vipm dc = {vcm + dv:.6f}",
                  "ac lin 1 1e6 1e6", f"let r_on_{'lo' if dv < 0 else 'hi'}_ohm = 1 / real(i(vipm))",
                  f"print r_on_{'lo' if dv < 0 else 'hi'}_ohm"]
    lines += [
        f"alter vpm dc = {vcm:.6f}", f"alter vipm dc = {vcm:.6f}",
        "ac lin 1 6.25e9 6.25e9",
        "let c_side_ff = -imag(i(vpc)) / (2 * pi * 6.25e9) * 1e15",
        "let ft = (v(ikp) - v(ikn)) / (v(pk) - v(nk))",
        "let feedthrough_625_db = db(ft)",
        "print c_side_ff feedthrough_625_db",
        f"echo {DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


CELL_FIGS = ["leak_offset_uv", "leak_na", "r_on_ohm", "r_shunt_ohm", "r_on_lo_ohm", "r_on_hi_ohm",
             "c_side_ff", "feedthrough_625_db"]


def cell_figures(work, cells, vcm):
    log = ngspice.run(cell_deck(cells, vcm), work / "cell", name="cal_sw_cell", done_marker=DONE)
    return ngspice.measures(log, CELL_FIGS)


def main():
    tools.need('cal_path', ['ngspice'])
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--trim", type=int, default=0,
                    help="by hand only: every slicer at this trim code in both copies")
    args = ap.parse_args()
    if args.trim and os.environ.get("SIGNOFF_DIR"):
        fail("--trim is for runs by hand, never in a signoff run")
    work = ngspice.work_dir("cal_path" if not args.trim else f"cal_path_trim{args.trim}")
    vdd = ngspice.corner_value("vdd")
    cells = ngspice.cells_text(CELLS)
    if ".subckt cal_sw" not in cells.lower():
        fail("the netlist has no cal_sw")
    c0 = cpu_children()
    cal = calibration_state(work, cells, vdd, args.trim)
    if args.trim:
        print(f"trim_by_hand = {args.trim}")
    c1 = cpu_children()
    mis = mission_state(work, cells)
    cell = cell_figures(work, cells, mis["mission_pad_cm_v"])
    c2 = cpu_children()
    print(f"# corner {ngspice.corner_name()}, CTLE code {CAL_CODE} in the transient, channel {CHANNEL}")
    for k in ("cal_residual_mv", "cal_residual_mean_mv", "cal_residual_in_mv", "cal_residual_in_mean_mv",
              "cal_residual_wave_mv", "cal_residual_wave_mean_mv", "cal_residual_in_wave_mv",
              "cal_residual_in_wave_mean_mv", "pad_swing_mvppd", "data_arrival_ns", "idle_out_diff_mean_mv", "idle_out_diff_max_mv"):
        print(f"{k} = {cal[k]:.6f}")
    for k in ("cal_in_cm_v", "cal_vcm_in_v", "cal_out_cm_v"):
        print(f"{k} = {cal[k]:.5f}")
    for k in ("mission_pad_cm_v", "mission_out_cm_v"):
        print(f"{k} = {mis[k]:.5f}")
    for k, v in mis.items():
        if k not in ("mission_pad_cm_v", "mission_out_cm_v"):
            print(f"{k} = {v:.4f}")
    for k in CELL_FIGS:
        print(f"cell_{k} = {cell[k]:.4f}")
    print(f"window_bits = {cal['window_bits']}")
    print(f"sampling_instants = {cal['sampling_instants']}")
    print(f"bits_simulated = {cal['bits_simulated']}")
    print(f"cpu_s_transient = {c1 - c0:.1f}")
    print(f"cpu_s_ac_cell = {c2 - c1:.1f}")
    print(f"cpu_s_total = {c2 - c0:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SpiceError, MeasureError) as e:
        fail(str(e))

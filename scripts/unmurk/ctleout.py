"""The CTLE's output as a slicer's inputs see it: the network that stands for it in the
slicer banks, and the check of that network against the CTLE at the corner.

In the slice (circuits/rx_slice.sp) the four strongarms hang on the CTLE's outputs, whose
impedance is some 1.7 kohm at DC and 0.5 to 0.6 kohm at 6 to 25 GHz.  A slicer's trip point
depends on the impedance behind its inputs: the charge that the input pair kicks back while
it evaluates is absorbed by a 50 ohm bench source and not by the CTLE.  So a bench that finds
trip points puts each slicer's in_p / in_n behind this network, one for each side:

  source (the Thevenin level) --RLA-- in      RLA = 1.78 kohm x rscale, pair A's load, in
  source --R_O-- in                           parallel with R_O = 50 kohm, pair A's output
                                              resistance
  source --RLB-- ob --CC-- in                 pair B's load RLB = 850 ohm x rscale behind the
                                              coupling capacitor CC = 100 fF x cscale
  in --C_OUT-- ground                         C_OUT = 3 fF, the output's own capacitance

(RLA, RLB and CC as circuits/ctle_stage.sp has them.)  R_O and C_OUT are the fit of the
network to the CTLE's impedance with its four slicers and three thr_dacs on it, measured at
tt (one side, |Z| at 0.1 / 1 / 6.25 / 12.5 / 25 / 50 GHz: front end 1693 1024 577 554 528
463 ohm, a slicer on the network 1693 1014 580 560 539 485 ohm; within 1 % to 6 GHz, 2 % at
25 GHz, 6 % at 50 GHz, no capacitance on pair B's node fitting better).  Every bench that
uses the network checks it against the CTLE at its own corner in every run (check(): an
ac current of +1 / -1 into the two outputs of a front end and into the two inputs of one
slicer on the network; more than ZOUT_TOL apart up to ZOUT_CHECK_HZ fails).

A step of the source settles at the input within a few ps: the input and pair B's node move
together through RLA || RLB (about 580 ohm) into C_OUT and the slicer's input, and CC is
left at the voltage it had.  At DC the thr_dac's sense resistors (500 kohm x rscale a side to
its sensed common mode) load the network: the input's differential level is the source's
over source_gain() (1.0034 at tt); the common mode is the source's.

Used by benches/threshold.py, benches/mismatch.py and scripts/unmurk/slicerbank.py (the
model's trim and threshold tables) and benches/slicer_char.py (the trim's characterisation).
"""
from pathlib import Path

import numpy as np

from . import ngspice
from . import trimlines

ROOT = Path(__file__).resolve().parents[2]

R_LA = "{1.78k*rscale}"
R_LB = "{850*rscale}"
C_CC = "{100f*cscale}"
R_O = 50e3                  # ohm
C_OUT = "3f"
R_SENSE = 500e3             # thr_dac's common-mode sense resistors (each side), x rscale
IREF_A = 20e-6              # the check's bench reference current into bias_gen
ZOUT_F = (1e8, 1e9, 3e9, 6.25e9, 12.5e9, 25e9, 50e9, 100e9)
ZOUT_CHECK_HZ = 12.5e9      # the network is checked against the front end up to here ...
ZOUT_TOL = 0.05             # ... within this share of |Z| (the fit: within 1 % to 6 GHz, 2 % at 25 GHz)
CELLS = ["rx_term", "cal_sw", "bias_gen", "ctle_stage", "strongarm", "thr_dac", "clk_buf"]
DONE = "UNMURK_ZOUT_DONE"


class ZoutError(ngspice.SpiceError):
    """The impedance check could not be made, or the network misses the CTLE (a SpiceError,
    so that every bench's handler of a failed run names it)."""


def source_gain():
    """The source's differential level over the slicer input's (at DC): the thr_dac's sense
    resistors (R_SENSE x rscale a side to the sensed common mode) on the network's DC
    resistance, RLA || R_O."""
    rs = ngspice.corner_value("rscale")
    r_eq = 1.0 / (1.0 / (1.78e3 * rs) + 1.0 / R_O)
    return 1.0 + r_eq / (R_SENSE * rs)


def network_lines(p, inputs=None):
    """The network of both sides for instance suffix p: from the sources' nodes isp{p} /
    isn{p} to the slicer's inputs inp{p} / inn{p} (pair B's nodes obp{p} / obn{p});
    inputs: the two input nodes' names instead, (p side, n side)."""
    L = []
    for side, k in (("p", 0), ("n", 1)):
        node = f"in{side}{p}" if inputs is None else inputs[k]
        L += [f"Rla{side}{p} is{side}{p} {node} {R_LA}",
              f"Ro{side}{p} is{side}{p} {node} {R_O:.6g}",
              f"Rlb{side}{p} is{side}{p} ob{side}{p} {R_LB}",
              f"Ccc{side}{p} ob{side}{p} {node} {C_CC}",
              f"Co{side}{p} {node} 0 {C_OUT}"]
    return L


def dc_nodes(p, cm, x, inputs=None):
    """{node: V} of instance p's network at its DC state for a level x at the slicer's
    inputs (common mode cm): the inputs (inp{p} / inn{p}, or `inputs`) at cm +- x / 2,
    pair B's nodes at the source's levels (no DC current through CC); for a transient's
    `.ic`."""
    g = source_gain()
    ip, im = (f"inp{p}", f"inn{p}") if inputs is None else inputs
    return {ip: cm + x / 2, im: cm - x / 2,
            f"obp{p}": cm + x * g / 2, f"obn{p}": cm - x * g / 2}


# ------------------------------------------------------------------ the check

def front_lines(vdd, cal=0):
    """The front end as rx_slice builds it, no mismatch: the pads behind 50 ohm at rx_term's
    common mode (zero difference), pad_esd, rx_term, cal_sw at `cal` (its line `cal`, from a
    source the deck writes), bias_gen from IREF_A, the CTLE at codes 0, 0 (outputs cp, cn),
    three thr_dacs at code zero sensing cp / cn (outputs r0p/r0n, rap/ran, rbp/rbn) and the
    four strongarms, clocks held low through 50 ohm from `ck_s`, trims zero; the nets'
    wire loads.  A deck that holds it includes circuits/ctle.sp and pad_esd.sp and writes
    Vvdd, Vcal and Vck (zout_deck's)."""
    vcm_src = vdd * 25.0 / 35.0      # rx_term's divider (10k over 25k): the pads' common mode
    z = "0 0 0 0 0 0 0"
    L = [f"Vpp pps 0 {vcm_src:.6f}", "Rpp pps pad_p 50", f"Vpn pns 0 {vcm_src:.6f}", "Rpn pns pad_n 50",
         "Xpad pad_p pad_n 0 pad_esd",
         "Xterm pad_p pad_n vcm vdd 0 rx_term",
         "Xcal pad_p pad_n in_p in_n vcm cal vdd 0 cal_sw",
         f"Iref vdd iref {IREF_A:.6g}", "Xbias iref vbn vdd 0 bias_gen",
         "Xctle in_p in_n cp cn 0 0 0 0 0 0 0 vbn vdd 0 ctle",
         f"Xthz {z} cp cn r0p r0n vdd 0 thr_dac",
         f"Xtha {z} cp cn rap ran vdd 0 thr_dac",
         f"Xthb {z} cp cn rbp rbn vdd 0 thr_dac",
         "Rck ck_s ck 50"]
    for s, r in enumerate(("r0", "r0", "ra", "rb")):
        L.append(f"Xs{s} cp cn {r}p {r}n ck qp{s} qn{s} {trimlines.nets(f't{s}_')} dn{s} dp{s} vdd 0 strongarm")
        L += trimlines.tie_lines(f"t{s}_", 0)
    L += [f"Cw_{n} {n} 0 {{{w}}}" for n, w in
          (("vcm", "cw_vcm_in"), ("in_p", "cw_ctle_in"), ("in_n", "cw_ctle_in"), ("vbn", "cw_vbn"),
           ("cp", "cw_ctle_out"), ("cn", "cw_ctle_out"), ("r0p", "cw_ref"), ("r0n", "cw_ref"), ("rap", "cw_ref"),
           ("ran", "cw_ref"), ("rbp", "cw_ref"), ("rbn", "cw_ref"), ("ck", "cw_ck_slicer"))]
    return L


def deck_head(cells, vdd, cal, title):
    """A deck's first lines for front_lines: title, corner header, cells, the includes, the
    supply, the cal line and the held clock."""
    return [f"* {title}, corner {ngspice.corner_name()}",
            ngspice.header_text(), cells,
            f".include {ROOT / 'circuits' / 'ctle.sp'}",
            f".include {ROOT / 'benches' / 'channels' / 'pad_esd.sp'}",
            "Vvdd vdd 0 {vdd}", f"Vcal cal 0 {vdd if cal else 0}", "Vck ck_s 0 0"]


def zout_deck(cells, vdd, cm, cal=0):
    """One side's impedance (half the differential), in one ac run: (1) the front end of
    front_lines at `cal`, an ac current of +1 / -1 into its two outputs; (2) one strongarm
    on the network at common mode cm, with its thr_dac at code zero sensing its inputs, its
    clk_buf held low through 50 ohm and its outputs each on a 1-fin inverter, likewise into
    its inputs."""
    z = "0 0 0 0 0 0 0"
    L = deck_head(cells, vdd, cal, "the CTLE's output impedance against the slicers' network "
                  "(deck written by scripts/unmurk/ctleout.py)")
    L += ["* (1) the front end", *front_lines(vdd, cal)]
    L += ["* (2) one slicer on the network",
          f"Vipe ispe 0 dc {cm:.6f}", f"Vine isne 0 dc {cm:.6f}", *network_lines("e"),
          f"Xthe {z} inpe inne rpe rne vdd 0 thr_dac",
          "Rcke ck_s ckine 50", "Xcbe ckine cke vdd 0 clk_buf",
          f"Xse inpe inne rpe rne cke qpe qne {trimlines.nets('te_')} dne dpe vdd 0 strongarm",
          *trimlines.tie_lines("te_", 0),
          "Nlpn lpe qpe 0 0 nmos_lvt l=20n nfin=1", "Nlpp lpe qpe vdd vdd pmos_lvt l=20n nfin=1",
          "Nlnn lne qne 0 0 nmos_lvt l=20n nfin=1", "Nlnp lne qne vdd vdd pmos_lvt l=20n nfin=1",
          *[f"Cw_{n}e {n}e 0 {{{w}}}" for n, w in
            (("inp", "cw_ctle_out"), ("inn", "cw_ctle_out"), ("rp", "cw_ref"), ("rn", "cw_ref"),
             ("ckin", "cwire"), ("ck", "cw_ck_slicer"), ("lp", "cwire"), ("ln", "cwire"))]]
    L += ["Izp 0 cp dc 0 ac 1", "Izn 0 cn dc 0 ac 1 180",
          "Ize 0 inpe dc 0 ac 1", "Izf 0 inne dc 0 ac 1 180",
          ".options klu noopiter", ".control", "set wr_singlescale", "set wr_vecnames",
          "ac dec 40 1e7 2e11", "let zf = (v(cp) - v(cn)) / 2", "let ze = (v(inpe) - v(inne)) / 2",
          "wrdata zout.txt zf ze", f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(L)


def read_zout(path):
    """(f, Z front end, Z instance) at ZOUT_F (complex, ohm) from a zout.txt table; a missing
    or garbled table raises ZoutError."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise ZoutError(f"{path}: no impedance written")
    try:
        with open(path) as fh:
            fh.readline()
            a = np.loadtxt(fh, ndmin=2)
    except ValueError as e:
        raise ZoutError(f"{path}: unreadable ({e})") from None
    if a.ndim != 2 or a.shape[1] != 5 or a.shape[0] < 2:
        raise ZoutError(f"{path}: {a.shape} values, 5 columns expected")
    f = a[:, 0]
    zf, ze = a[:, 1] + 1j * a[:, 2], a[:, 3] + 1j * a[:, 4]
    fs = np.array(ZOUT_F)
    if f.min() > fs.min() or f.max() < fs.max():
        raise ZoutError(f"{path}: {f.min():g} .. {f.max():g} Hz does not cover {fs.min():g} .. {fs.max():g}")
    return fs, np.interp(fs, f, zf.real) + 1j * np.interp(fs, f, zf.imag), \
        np.interp(fs, f, ze.real) + 1j * np.interp(fs, f, ze.imag)


def misfit(fs, zf, ze, f_max=ZOUT_CHECK_HZ):
    """The largest |ze / zf - 1| at the frequencies fs <= f_max (zf the front end's, ze the
    network's); no frequency in range, or an impedance that is zero or not finite, raises."""
    fs, zf, ze = np.asarray(fs, float), np.asarray(zf, complex), np.asarray(ze, complex)
    m = fs <= f_max
    if not m.any():
        raise ZoutError(f"zout: no frequency at or below {f_max:g} Hz")
    if not (np.all(np.isfinite(zf[m])) and np.all(np.isfinite(ze[m]))) or np.any(zf[m] == 0):
        raise ZoutError("zout: an impedance that is zero or not finite")
    return float(np.max(np.abs(ze[m] / zf[m] - 1.0)))


def zout(cells, vdd, folder, cm, cal=0):
    """(f, Z front end, Z instance) at ZOUT_F from one run of zout_deck in folder."""
    ngspice.run(zout_deck(cells, vdd, cm, cal), folder, name="zout", done_marker=DONE)
    return read_zout(Path(folder) / "zout.txt")


def check(cells, vdd, folder, cm, cal=0):
    """(misfit, (f, Z front end, Z instance)): the network against the CTLE at this corner;
    a misfit above ZOUT_TOL up to ZOUT_CHECK_HZ raises ZoutError (a stale network fails here
    instead of moving every trip point)."""
    fs, zf, ze = zout(cells, vdd, folder, cm, cal)
    m = misfit(fs, zf, ze)
    if m > ZOUT_TOL:
        raise ZoutError(f"the slicers' network is {m * 100:.2f} % off the CTLE's output impedance "
                        f"(tolerance {ZOUT_TOL * 100:.0f} % to {ZOUT_CHECK_HZ / 1e9:g} GHz): "
                        + ", ".join(f"{f / 1e9:g} GHz {abs(a):.0f} / {abs(b):.0f} ohm"
                                    for f, a, b in zip(fs, zf, ze) if f <= ZOUT_CHECK_HZ))
    return m, (fs, zf, ze)

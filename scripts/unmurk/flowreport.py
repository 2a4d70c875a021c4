"""Figures of the logic's routed flow, read from the stock flow's own reports and logs.

The bench `flow` (benches/flow.py) takes unmurk_ctrl through OpenROAD-flow-scripts on
asap7 and prints, from what that flow wrote:

- slack: the flow's final report step runs flow/final_corners.tcl after it has
  extracted the routed logic and read the SPEF, and writes 6_corners.rpt, one line for
  each corner of CORNERS,
      corner NAME setup_ws_ps X hold_ws_ps Y
  the worst slack of every path end (every path group: both clocks, the ports and the
  asynchronous reset's recovery and removal) at that corner alone, in ps (the asap7
  Liberty's unit), ending in "# end".  `read_corners` returns {corner: (setup_ns,
  hold_ns)}.
- route violations: the detailed router's DRC report (5_route_drc.rpt, one
  "violation type:" entry a violation) and its log's last "Number of violations = N"
  line (DRT).  `read_route_violations` returns N, and fails unless both agree.
- derate: the SDC that the flow's final timing read (written by the flow's write_sdc:
  "set_timing_derate -early 0.9500", "-late 1.0500", with an optional -cell_delay,
  -net_delay or -cell_check).  `read_derate_pct` returns the smallest margin, in %,
  of the early derates below 1 and the late ones above 1 (5 for 0.95 and 1.05), and
  fails unless both an early and a late derate are there.
- period: the same SDC's create_clock lines (ps); `read_periods` returns {clock:
  period_ns} and `fastest_period_ns` the shortest.
- area: the last "Design area A um^2 U% utilization." line of the flow's final report
  log (6_report.log); `read_design_area` returns (A, U); `read_die_um` the die's
  width and height from the final DEF's DIEAREA, and `read_die_bbox_um` the same from the
  floorplan step's log (2_1_floorplan.log: "[INFO IFP-0100] Die BBox: ( x0 y0 ) ( x1 y1 )
  um", the one place where a run folder of the bench states the die in um).

Every reader raises ReportError, naming the file and the line, when its report is
missing, empty, or has a line that it can't parse; none returns a default.
"""
import re
from pathlib import Path

PS_PER_NS = 1000.0


class ReportError(RuntimeError):
    """A report of the flow that is missing, incomplete or can't be read."""


def _text(path):
    p = Path(path)
    if not p.is_file():
        raise ReportError(f"{p}: missing")
    t = p.read_text(errors="replace")
    if not t.strip():
        raise ReportError(f"{p}: empty")
    return t


def _number(s, where):
    try:
        x = float(s)
    except ValueError:
        raise ReportError(f"{where}: not a number: {s!r}") from None
    if x != x or x in (float("inf"), float("-inf")):
        raise ReportError(f"{where}: not a finite number: {s!r}")
    return x


_CORNER = re.compile(r"^corner (\S+) setup_ws_ps (\S+) hold_ws_ps (\S+)$")


def read_corners(path, corners):
    """{corner: (setup_slack_ns, hold_slack_ns)} from 6_corners.rpt; every corner named must be there once."""
    text = _text(path)
    out = {}
    ended = False
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        where = f"{path}:{n}"
        if not s:
            continue
        if s == "# end":
            ended = True
            continue
        if s.startswith("#"):
            continue
        if ended:
            raise ReportError(f"{where}: a line after the end marker: {s!r}")
        m = _CORNER.match(s)
        if not m:
            raise ReportError(f"{where}: can't read {s!r}")
        name = m.group(1)
        if name in out:
            raise ReportError(f"{where}: corner {name} twice")
        out[name] = (_number(m.group(2), where) / PS_PER_NS, _number(m.group(3), where) / PS_PER_NS)
    if not ended:
        raise ReportError(f"{path}: no end marker (cut short)")
    missing = [c for c in corners if c not in out]
    if missing:
        raise ReportError(f"{path}: no line for corner(s) {', '.join(missing)}")
    extra = [c for c in out if c not in corners]
    if extra:
        raise ReportError(f"{path}: corner(s) {', '.join(extra)} not asked for")
    return out


_DRT_COUNT = re.compile(r"Number of violations\s*=\s*(\S+?)\.?$")


def read_route_violations(drc_report, route_log):
    """Violations after detailed routing: the DRC report's entries, which must equal the log's last count."""
    log = _text(route_log)
    counts = []
    for n, line in enumerate(log.splitlines(), 1):
        m = _DRT_COUNT.search(line.strip())
        if m:
            v = _number(m.group(1), f"{route_log}:{n}")
            if v < 0 or v != int(v):
                raise ReportError(f"{route_log}:{n}: not a count: {m.group(1)!r}")
            counts.append(int(v))
    if not counts:
        raise ReportError(f"{route_log}: no 'Number of violations' line (detailed routing did not end)")
    p = Path(drc_report)
    if not p.is_file():
        raise ReportError(f"{p}: missing")
    entries = sum(1 for line in p.read_text(errors="replace").splitlines()
                  if line.strip().startswith("violation type:"))
    if entries != counts[-1]:
        raise ReportError(f"{p}: {entries} violation entries, but {route_log} ends at {counts[-1]}")
    return entries


_DERATE = re.compile(r"^set_timing_derate\s+(.*)$")


def read_derate_pct(sdc):
    """Smallest on-chip-variation margin of the SDC's derates, in % (early below 1, late above 1)."""
    text = _text(sdc)
    early, late = [], []
    for n, line in enumerate(text.splitlines(), 1):
        m = _DERATE.match(line.strip())
        if not m:
            continue
        where = f"{sdc}:{n}"
        words = m.group(1).split()
        flags = [w for w in words if w.startswith("-")]
        values = [w for w in words if not w.startswith("-")]
        kind = [f for f in flags if f in ("-early", "-late")]
        unknown = [f for f in flags if f not in ("-early", "-late", "-cell_delay", "-net_delay",
                                                   "-cell_check", "-rise", "-fall", "-data", "-clock")]
        if len(kind) != 1 or unknown or len(values) != 1:
            raise ReportError(f"{where}: can't read {line.strip()!r}")
        x = _number(values[0], where)
        (early if kind[0] == "-early" else late).append(x)
    if not early or not late:
        raise ReportError(f"{sdc}: no {'early' if not early else 'late'} derate")
    margins = [100.0 * (1.0 - x) for x in early] + [100.0 * (x - 1.0) for x in late]
    return min(margins)


_CLOCK = re.compile(r"^create_clock\s+(.*)$")


def read_periods(sdc):
    """{clock name: period in ns} of the SDC's create_clock lines (periods in ps)."""
    text = _text(sdc)
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        m = _CLOCK.match(line.strip())
        if not m:
            continue
        where = f"{sdc}:{n}"
        mn = re.search(r"-name\s+(\S+)", m.group(1))
        mp = re.search(r"-period\s+(\S+)", m.group(1))
        if not mn or not mp:
            raise ReportError(f"{where}: can't read {line.strip()!r}")
        period = _number(mp.group(1), where)
        if period <= 0:
            raise ReportError(f"{where}: period {period} is not positive")
        out[mn.group(1)] = period / PS_PER_NS
    if not out:
        raise ReportError(f"{sdc}: no create_clock")
    return out


def fastest_period_ns(sdc):
    """The shortest clock period of the SDC, ns."""
    return min(read_periods(sdc).values())


_AREA = re.compile(r"^Design area\s+(\S+)\s+um\^2\s+(\S+)%\s+utilization\.?$")


def read_design_area(log):
    """(area_um2, utilisation_pct) of the last 'Design area' line of the flow's final report log."""
    text = _text(log)
    found = None
    for n, line in enumerate(text.splitlines(), 1):
        m = _AREA.match(line.strip())
        if m:
            found = (_number(m.group(1), f"{log}:{n}"), _number(m.group(2), f"{log}:{n}"))
    if found is None:
        raise ReportError(f"{log}: no 'Design area' line")
    return found


def read_die_um(def_path):
    """(width_um, height_um) of the DEF's DIEAREA."""
    text = _text(def_path)
    mu = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    md = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not mu or not md:
        raise ReportError(f"{def_path}: no UNITS or DIEAREA line")
    u = float(mu.group(1))
    x0, y0, x1, y1 = (float(v) for v in md.groups())
    return (x1 - x0) / u, (y1 - y0) / u


_BBOX = re.compile(r"Die BBox:\s*\(\s*(-?[\d.]+)\s+(-?[\d.]+)\s*\)\s*\(\s*(-?[\d.]+)\s+(-?[\d.]+)\s*\)\s*um")


def read_die_bbox_um(log_path):
    """(width_um, height_um) of the die from the floorplan log's last "Die BBox: (x0 y0) (x1 y1) um"
    line; ReportError when there is none or the box is empty."""
    text = _text(log_path)
    found = _BBOX.findall(text)
    if not found:
        raise ReportError(f"{log_path}: no 'Die BBox: ( x0 y0 ) ( x1 y1 ) um' line")
    x0, y0, x1, y1 = (_number(v, log_path) for v in found[-1])
    w, h = x1 - x0, y1 - y0
    if not (w > 0 and h > 0):
        raise ReportError(f"{log_path}: an empty die box ({w} x {h} um)")
    return w, h

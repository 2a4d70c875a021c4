"""The wire-load report: how every margin of the specification moves when the wire loads grow.

Reads
  - the specification's limits and corners (signoff/unmurk.limits.toml) and the sign-off
    configuration (signoff/unmurk.toml: which benches have corners, and why the others do not);
  - the 1x figures: spec/values.csv of a `signoff run` (RUN_DIR, default build/signoff/unmurk)
    or of a `signoff sim` out folder;
  - the figures of each wire-load case: spec/values.csv of a `signoff sim --out FOLDER` run
    (columns row, where, value, unit, netlist; `where` is the corner and the --at settings,
    e.g. "ss cwire=3e-16").
Writes
  - the report in Markdown (docs/wire-loads.md is written by this script, through `make wires`;
    it is generated, not edited by hand): for each row of the benches that were rerun, its limit,
    its figure and signed margin (figure - limit for a min row, limit - figure for a max row, the
    smaller of the two for a row with both) at 1x and in each case at each corner, the rows whose
    margin moved most, the rows that fail; the commit and the runs' folders and dates.
  - with --at-args SCALE: the `--at` arguments that set every between-block wire parameter to
    SCALE times the floorplan sketch's estimate (WIRE_ESTIMATES), for the Makefile; with
    --benches-with-corners, the configuration's benches that are not marked no_corners.

A run folder, a row, a corner or a value that is missing or garbled fails (ReportError, exit 1):
no figure is left out in silence.  The one exception is a figure missing from a wire-load case
whose bench ran and did not finish (a case is a longer sweep whose failures are results): the
report is written with that row at that corner as a failure, "no figure", and the last error
line of the bench's own log in that case's folder; the script then exits 2.

  python3 scripts/wire_report.py --run-dir build/signoff/unmurk \
      --case "a: cwire doubled=build/wires/doubled" --case "b: floorplan=build/wires/floorplan" \
      --case "c: twice the floorplan=build/wires/floorplan2x" --out docs/wire-loads.md
"""
import argparse
import csv
import datetime as dt
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "unmurk.limits.toml"
CONFIG = ROOT / "signoff" / "unmurk.toml"

# The floorplan sketch's estimate of each between-block wire parameter, in farads (its table
# "Estimates per parameter": route length on each layer times that layer's capacitance per
# micron in the flow platform's setRC.tcl, M4 0.189434 and M5 0.171593 fF/um).
WIRE_ESTIMATES = {
    "cw_vcm_in": 0.66e-15,
    "cw_ctle_in": 1.14e-15,
    "cw_vbn": 4.49e-15,
    "cw_ctle_mid": 1.61e-15,
    "cw_ctle_out": 2.20e-15,
    "cw_ref": 0.85e-15,
    "cw_ck_slicer": 1.03e-15,
    "cw_ck_div": 0.19e-15,
    "cw_ck2": 1.05e-15,
    "cw_ck_word": 1.05e-15,
    "cw_slicer_q": 1.13e-15,
    "cw_dfe_fb": 0.76e-15,
}
TOP = 12            # rows listed under "moved most"


class ReportError(RuntimeError):
    """A run folder, row, corner or value that the report needs is missing or garbled."""


def at_args(scale):
    """`--at NAME=VALUE` for every wire parameter at scale x its estimate (one string)."""
    if not (math.isfinite(scale) and scale > 0):
        raise ReportError(f"scale {scale}: not a positive number")
    return " ".join(f"--at {n}={v * scale:.4g}" for n, v in WIRE_ESTIMATES.items())


def read_limits(path=LIMITS):
    """{row: dict(bench, name, min, max, stretch, corners)}; corners None = every corner."""
    d = tomllib.loads(Path(path).read_text())
    corners = [c["name"] for c in d.get("corner", [])]
    rows = {}
    for s in d.get("spec", []):
        bench, _, name = s["figure"].partition(".")
        if not name:
            raise ReportError(f"row {s['name']}: figure {s['figure']!r} is no BENCH.NAME")
        rows[s["name"]] = dict(bench=bench, name=name, min=s.get("min"), max=s.get("max"),
                               stretch=bool(s.get("stretch")), unit=s.get("unit", ""),
                               corners=list(s.get("corners") or corners), about=s.get("about", ""))
    if not rows:
        raise ReportError(f"{path}: no [[spec]] rows")
    return rows, corners


def read_benches(path=CONFIG):
    """({bench with corners}, {bench without: its no_corners reason})."""
    d = tomllib.loads(Path(path).read_text())
    with_c, without = [], {}
    for b in d.get("bench", []):
        if b.get("no_corners"):
            without[b["name"]] = b["no_corners"]
        else:
            with_c.append(b["name"])
    return with_c, without


def parse_where(where):
    """'ss cw_a=1e-15 cw_b=2e-15' -> ('ss', {'cw_a': 1e-15, 'cw_b': 2e-15})."""
    tok = where.split()
    if not tok:
        raise ReportError("an empty `where`")
    settings = {}
    for t in tok[1:]:
        k, eq, v = t.partition("=")
        if not eq:
            raise ReportError(f"`where` {where!r}: {t!r} is no NAME=VALUE")
        try:
            settings[k] = float(v)
        except ValueError:
            raise ReportError(f"`where` {where!r}: {t!r} holds no number") from None
    return tok[0], settings


def read_values(folder):
    """A run folder's spec/values.csv: ({(row, corner): value}, settings, its date (UTC)).
    Every line must have the same --at settings; a value that is no finite number, or a row
    at a corner given twice, fails."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{folder}: no spec/values.csv (no finished signoff run or sim there)")
    out, settings = {}, None
    with path.open(newline="") as f:
        r = csv.DictReader(f)
        if not r.fieldnames or not {"row", "where", "value"} <= set(r.fieldnames):
            raise ReportError(f"{path}: not the columns row, where, value")
        for line in r:
            corner, st = parse_where(line["where"] or "")
            if settings is None:
                settings = st
            elif st != settings:
                raise ReportError(f"{path}: settings {st} beside {settings} in one run")
            try:
                v = float(line["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}: row {line['row']} at {corner}: value {line['value']!r} "
                                  "is no number") from None
            if not math.isfinite(v):
                raise ReportError(f"{path}: row {line['row']} at {corner}: value {v}")
            key = (line["row"], corner)
            if key in out:
                raise ReportError(f"{path}: row {key[0]} at {corner} twice")
            out[key] = v
    if not out:
        raise ReportError(f"{path}: no figures")
    date = dt.datetime.fromtimestamp(path.stat().st_mtime, dt.timezone.utc)
    return out, settings or {}, date


def margin(row, value):
    """Signed margin: value - min for a min row, max - value for a max row, the smaller of the
    two with both; None for a row without a limit."""
    m = []
    if row.get("min") is not None:
        m.append(value - row["min"])
    if row.get("max") is not None:
        m.append(row["max"] - value)
    return min(m) if m else None


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"min {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"max {row['max']:g}")
    return ", ".join(parts) if parts else "no limit"


def bench_error(folder, bench, corner):
    """The last line of the bench's log at the corner in a case's folder that names an error
    (spec/BENCH/CORNER*/command.log), or None when there is no log or no such line."""
    logs = sorted((Path(folder) / "spec" / bench).glob(f"{corner}*/command.log")) if folder else []
    for log in logs:
        hits = [ln.strip() for ln in log.read_text(errors="replace").splitlines()
                if any(w in ln for w in ("Error", "FAILED", "failed", "error:"))]
        if hits:
            return hits[-1][:300]
    return None


def bench_figure(folder, bench, corner, name):
    """The figure `name` as the bench printed it (a `name = value` line of its log at the corner
    in a case's folder), or None.  signoff leaves a row out of values.csv at every corner when
    one of its corners gave no value; the bench's own log still holds the others."""
    logs = sorted((Path(folder) / "spec" / bench).glob(f"{corner}*/command.log")) if folder else []
    for log in logs:
        lines = log.read_text(errors="replace").splitlines()
        if not any(ln.startswith("cost: bench ") for ln in lines) or bench_error(folder, bench, corner):
            continue                 # a bench that did not end, or ended on an error: no figure
        vals = [ln.split("=", 1)[1].strip() for ln in lines if ln.startswith(f"{name} = ")]
        if len(vals) == 1:
            try:
                v = float(vals[0])
            except ValueError:
                raise ReportError(f"{log}: {name} = {vals[0]!r} is no number") from None
            if math.isfinite(v):
                return v
            raise ReportError(f"{log}: {name} = {v}")
        if len(vals) > 1:
            raise ReportError(f"{log}: {name} printed {len(vals)} times")
    return None


def table(rows, base, cases, benches, corners, folders=None):
    """The report's lines: one a (row, corner) with a limit or a figure, over the rows of
    `benches` at the corners of `corners` that each row holds.  base: {(row, corner): v};
    cases: [(label, {(row, corner): v})].  Every value must be in base; a value missing from a
    case is None there, with the bench's last error (bench_error in folders[k], the case's
    folder) or "the bench left no figure" in the line's `missing` {case index: reason}."""
    out = []
    for name, row in rows.items():
        if row["bench"] not in benches:
            continue
        for c in row["corners"]:
            if c not in corners:
                continue
            key = (name, c)
            if key not in base:
                raise ReportError(f"row {name} at {c}: no figure in the run '1x'")
            vals, missing, from_log = [base[key]], {}, set()
            for k, (label, figs) in enumerate(cases, start=1):
                folder = (folders or {}).get(k)
                if key in figs:
                    vals.append(figs[key])
                    continue
                v = bench_figure(folder, row["bench"], c, row["name"])
                vals.append(v)
                if v is not None:
                    from_log.add(k)
                else:
                    missing[k] = bench_error(folder, row["bench"], c) or "the bench left no figure"
            out.append(dict(row=name, corner=c, limit=limit_text(row), stretch=row["stretch"],
                            unit=row["unit"], values=vals, missing=missing, from_log=from_log,
                            margins=[None if v is None else margin(row, v) for v in vals]))
    if not out:
        raise ReportError(f"no row of the benches {', '.join(benches)} at {', '.join(corners)}")
    return out


def moves(lines):
    """(line, case index, move, relative move) for every case of every line with a limit,
    the largest relative move (either way) first: move = margin in the case - margin at 1x,
    relative to |margin at 1x| (infinite for a move from a margin of zero).  Ties keep the
    rows' order."""
    out = []
    for ln in lines:
        m0 = ln["margins"][0]
        if m0 is None:
            continue
        ref = abs(m0)
        for k in range(1, len(ln["values"])):
            if ln["margins"][k] is None:
                continue
            d = ln["margins"][k] - m0
            if d == 0:
                rel = 0.0
            elif ref == 0:
                rel = math.copysign(math.inf, d)
            else:
                rel = d / ref
            out.append((ln, k, d, rel))
    return sorted(out, key=lambda m: -abs(m[3]))


def failing(lines):
    """(line, case index) where a row with a limit and not a stretch row has a negative margin
    (case 0 = 1x), or where a case has no figure for a row (any row: its bench did not finish)."""
    return [(ln, k) for ln in lines
            for k, m in enumerate(ln["margins"])
            if k in ln.get("missing", {}) or (not ln["stretch"] and m is not None and m < 0)]


def fmt(x):
    return "-" if x is None else f"{x:.4g}"


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise ReportError(f"git rev-parse HEAD: {e}") from None


def run_commit(folder):
    """The commit of the git checkout that holds a run folder (the tree the run was made on), or
    None when the folder is in none."""
    try:
        r = subprocess.run(["git", "-C", str(folder), "rev-parse", "HEAD"], capture_output=True, text=True)
    except OSError:
        return None
    return r.stdout.strip() if r.returncode == 0 and r.stdout.strip() else None


def run_text(folder):
    """A run folder as the report names it: its path inside the git checkout that holds it, and
    that checkout's commit (no path of the machine it ran on); a folder in no checkout by its last
    two names, its commit not recorded."""
    folder = Path(folder).resolve()
    c = run_commit(folder)
    if c:
        r = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"], capture_output=True,
                           text=True)
        top = Path(r.stdout.strip()) if r.returncode == 0 and r.stdout.strip() else None
        rel = folder.relative_to(top) if top and folder.is_relative_to(top) else Path(folder.name)
        return f"{rel} of a checkout of commit {c}"
    return f".../{Path(*folder.parts[-2:])} (not in a git checkout: its commit is not recorded)"


def report(run_dir, cases, benches=None, corners=None, limits=LIMITS, config=CONFIG):
    """The report's Markdown text.  cases: [(label, folder)]."""
    rows, all_corners = read_limits(limits)
    with_c, without = read_benches(config)
    benches = list(benches or with_c)
    for b in benches:
        if b not in with_c:
            raise ReportError(f"bench {b}: not a bench with corners in {config}")
    corners = list(corners or all_corners)
    base, base_st, base_date = read_values(run_dir)
    runs = []
    for label, folder in cases:
        figs, st, date = read_values(folder)
        runs.append((label, folder, figs, st, date))
    lines = table(rows, base, [(r[0], r[2]) for r in runs], benches, corners,
                  folders={k: r[1] for k, r in enumerate(runs, start=1)})
    labels = ["1x"] + [r[0] for r in runs]
    L = ["# Wire loads: how every margin moves", "",
         "Generated by scripts/wire_report.py (`make wires`); not edited by hand.", "",
         f"- commit {commit()} (git rev-parse HEAD when the report was written, "
         f"{dt.datetime.now(dt.timezone.utc):%Y-%m-%d %H:%M} UTC)",
         f"- 1x: {run_text(run_dir)} (spec/values.csv of {base_date:%Y-%m-%d %H:%M} UTC"
         + (f", settings {settings_text(base_st)}" if base_st else "") + ")"]
    for label, folder, _, st, date in runs:
        L.append(f"- {label}: {run_text(folder)} (spec/values.csv of {date:%Y-%m-%d %H:%M} UTC, settings "
                 f"{settings_text(st) or 'none'})")
    L += ["", f"Benches rerun: {', '.join(benches)}; corners {', '.join(corners)}.", ""]
    if without:
        L.append("Not rerun (no wire load bears on them: their decks hold no cwire):")
        L += [f"- {b}: {why}" for b, why in without.items()]
        L.append("")
    skipped = [b for b in with_c if b not in benches]
    if skipped:
        L += [f"Benches with corners left out of this report: {', '.join(skipped)}.", ""]
    L += ["Margin: figure - limit for a min row, limit - figure for a max row (the smaller with "
          "both); negative fails. Stretch rows gate nothing. A figure marked (log) is the bench's own "
          "printed figure at that corner: signoff leaves a row out of a run's values.csv at every "
          "corner when one of its corners gave no value.", "",
          "| row | limit | corner | " + " | ".join(f"{x} figure | {x} margin" for x in labels) + " |",
          "|---|---|---|" + "---|---|" * len(labels)]
    for ln in lines:
        cells = " | ".join("no figure | -" if k in ln["missing"] else
                           f"{fmt(v)}{' (log)' if k in ln['from_log'] else ''} | {fmt(m)}"
                           for k, (v, m) in enumerate(zip(ln["values"], ln["margins"])))
        tag = " (stretch)" if ln["stretch"] else ""
        unit = f" {ln['unit']}" if ln["unit"] and ln["limit"] != "no limit" else ""
        L.append(f"| {ln['row']}{tag} | {ln['limit']}{unit} | {ln['corner']} | {cells} |")
    L += ["", f"## The margins that moved most (rows with a limit; the largest move relative to the 1x margin first, at most {TOP})", "",
          "| row | corner | case | margin at 1x | margin | move | move / margin at 1x |",
          "|---|---|---|---|---|---|---|"]
    for ln, k, d, rel in [m for m in moves(lines) if m[2] != 0][:TOP]:
        L.append(f"| {ln['row']} | {ln['corner']} | {labels[k]} | {fmt(ln['margins'][0])} | "
                 f"{fmt(ln['margins'][k])} | {d:+.4g} | {rel:+.3g} |")
    fails = failing(lines)
    L += ["", "## Rows that fail", ""]
    if fails:
        L += [f"- {ln['row']} at {ln['corner']}, {labels[k]}: no figure ({ln['missing'][k]})"
              if k in ln["missing"] else
              f"- {ln['row']} at {ln['corner']}, {labels[k]}: {fmt(ln['values'][k])} {ln['unit']} "
              f"({ln['limit']}), margin {fmt(ln['margins'][k])}" for ln, k in fails]
    else:
        L.append("None: every row with a limit holds in every case.")
    return "\n".join(L) + "\n", any(ln["missing"] for ln in lines)


def settings_text(st):
    return " ".join(f"{k}={v:g}" for k, v in sorted(st.items()))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run-dir", default="build/signoff/unmurk", help="the 1x run folder")
    ap.add_argument("--case", action="append", default=[], metavar="LABEL=FOLDER")
    ap.add_argument("--benches", help="comma-separated (default: every bench with corners)")
    ap.add_argument("--corners", help="comma-separated (default: the limits file's)")
    ap.add_argument("--out", help="the report's file (default: stdout)")
    ap.add_argument("--at-args", type=float, metavar="SCALE",
                    help="print the --at arguments for SCALE x the floorplan's estimates, and stop")
    ap.add_argument("--benches-with-corners", action="store_true",
                    help="print the configuration's benches that have corners, and stop")
    a = ap.parse_args(argv)
    try:
        if a.at_args is not None:
            print(at_args(a.at_args))
            return 0
        if a.benches_with_corners:
            with_c, _ = read_benches()
            if not with_c:
                raise ReportError(f"{CONFIG}: no bench with corners")
            print(" ".join(with_c))
            return 0
        cases = []
        for c in a.case:
            label, eq, folder = c.rpartition("=")
            if not eq or not label or not folder:
                raise ReportError(f"--case {c!r}: not LABEL=FOLDER")
            cases.append((label, folder))
        if not cases:
            raise ReportError("no --case")
        text, incomplete = report(a.run_dir, cases, a.benches.split(",") if a.benches else None,
                                  a.corners.split(",") if a.corners else None)
    except (ReportError, OSError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"wire_report: {e}", file=sys.stderr)
        return 1
    if a.out:
        Path(a.out).write_text(text)
        print(f"wire_report: {a.out}")
    else:
        sys.stdout.write(text)
    if incomplete:
        print("wire_report: a case has rows with no figure (their benches did not finish): written "
              "as failures", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

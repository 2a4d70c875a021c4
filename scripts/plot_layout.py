#!/usr/bin/env python3
"""Draw the routed logic: plots/logic_layout.png.

Reads one run folder of the bench `flow` (benches/flow.py; default the folder that
`make flow` writes, build/signoff/unmurk.sim.flow/spec/flow/tt): the
flow's final GDS (6_final.gds) drawn by KLayout (cell outlines and metals M1 to M7), the
die from the final DEF's DIEAREA, and the design area and utilisation from the flow's
final report log (6_report.log).  The caption names the run.  The plot measures nothing
of its own.

Run: `python3 scripts/plot_layout.py [FOLDER] [--run NAME] [--out plots/logic_layout.png]`.
Exits non-zero when a file is missing or can't be read.
"""
import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from unmurk import flowreport as fr  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from flow import PLATFORM, DESIGN, VARIANT  # noqa: E402


# Layers drawn (asap7 GDS numbers), bottom to top: the cells' outlines, then the routing
# metals, each hatched so that the ones beneath show.
LAYERS = (
    ("235/0", "#9a9a9a", 1),   # cell boundaries
    ("19/0", "#2c7bb6", 5),    # M1
    ("20/0", "#1a9641", 9),    # M2
    ("30/0", "#d7191c", 13),   # M3
    ("40/0", "#fdae61", 9),    # M4
    ("50/0", "#7b3294", 5),    # M5
    ("60/0", "#008080", 13),   # M6
    ("70/0", "#000000", 1),    # M7
)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?",
                    default=str(ROOT / "build" / "signoff" / "unmurk.sim.flow" / "spec" / "flow" / "tt"))
    ap.add_argument("--run", default="by hand", help="name of the run, for the caption")
    ap.add_argument("--out", default=str(ROOT / "plots" / "logic_layout.png"))
    ap.add_argument("--variant", default=VARIANT, help="the flow's FLOW_VARIANT folder")
    a = ap.parse_args()
    work = Path(a.folder)
    results = work / "results" / PLATFORM / DESIGN / a.variant
    logs = work / "logs" / PLATFORM / DESIGN / a.variant
    gds = results / "6_final.gds"
    try:
        w, h = fr.read_die_um(results / "6_final.def")
        area, util = fr.read_design_area(logs / "6_report.log")
    except fr.ReportError as e:
        print(f"plot_layout: FAILED: {e}", file=sys.stderr)
        return 1
    if not gds.is_file():
        print(f"plot_layout: FAILED: {gds} is missing", file=sys.stderr)
        return 1

    import klayout.lay as lay
    from unmurk import plotinfo
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    view.set_config("background-color", "#ffffff")
    for spec, colour, dither in LAYERS:
        lp = lay.LayerPropertiesNode()
        lp.source = spec
        lp.fill_color = lp.frame_color = int(colour[1:], 16)
        lp.dither_pattern = dither
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    view.zoom_fit()
    with tempfile.TemporaryDirectory() as tmp:
        raw = Path(tmp) / "layout.png"
        view.save_image(str(raw), 900, 900)

        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        img = plt.imread(str(raw))
    fig, ax = plt.subplots(figsize=(6.0, 6.6), dpi=100)
    ax.imshow(img)
    ax.set_axis_off()
    from matplotlib.patches import Patch
    names = ("cells", "M1", "M2", "M3", "M4", "M5", "M6", "M7")
    ax.legend(handles=[Patch(color=c, label=n) for n, (_, c, _) in zip(names, LAYERS)],
              loc="upper center", bbox_to_anchor=(0.5, 0.0), ncol=8, fontsize=8, frameon=False,
              handlelength=1.0, columnspacing=0.8)
    ax.set_title("unmurk_ctrl routed, stock OpenROAD flow on asap7", fontsize=11)
    fig.text(0.5, 0.015,
             f"die {w:.1f} x {h:.1f} um, cells {area:.0f} um$^2$, utilisation {util:.0f} %\n"
             + plotinfo.caption([work], run=a.run, how="the bench flow, 6_final.gds", width=95), ha="center", fontsize=8)
    fig.subplots_adjust(left=0.02, right=0.98, top=0.93, bottom=0.13)
    # A palette of 32 colours keeps the committed PNG small (the routed metals are dense).
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    Image.open(buf).convert("RGB").quantize(colors=32).save(a.out, optimize=True)
    print(f"plot_layout: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

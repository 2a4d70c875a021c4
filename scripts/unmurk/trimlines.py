"""The strongarm's offset-trim lines, as the benches drive them.

The strongarm holds no trim decoder: the logic decodes each slicer's six-bit
sign-and-magnitude trim code (rtl/trim_lines.sv) into the cell's 10 trim lines,
and each line is a logic output.  This module gives the benches the same levels
for a code and the one driver that every bench puts behind a line.

The lines, in the cell's port order (LINES):
  tn0b tp0b                    bit 0: the 1-fin capacitor on di_n (tn0b) or di_p
                               (tp0b), on while its line is low
  tnK tpK, K = 1..4            bit K set toward side n (tnK = 1) or side p
                               (tpK = 1); unset: both 0; into the cell's local
                               drivers of the bit's capacitors (the complements
                               are made there)
A code >= 0 (sign bit t5 = 0) sets its bits toward side n (the trip point moves
up), a code < 0 toward side p; -0 is +0.  The truth table is rtl/trim_lines.sv's;
tests/test_trimlines.py runs that module in Icarus over every code and compares.

The driver (R_LINE): a logic output is a standard cell's; the benches drive each
line from the rail of its level through R_LINE = 2 kohm, about the output
resistance of an ASAP7 BUFx2 (BUFx2_ASAP7_75t_R, its 6-fin rvt output stage) at
its weaker side and slowest corner: pull-up 1.34 / 2.09 / 0.96 kohm and pull-down
0.97 / 1.38 / 0.75 kohm at tt / ss / ff (an .op of the two output devices 10 mV
from their rail, by hand).  Every bench that drives the lines takes R_LINE from
here.
"""

LINES = ("tn0b", "tp0b", "tn1", "tp1", "tn2", "tp2", "tn3", "tp3", "tn4", "tp4")
R_LINE = 2000.0        # ohm: each line's driver (above)


class TrimError(ValueError):
    """A trim code outside -31..+31."""


def levels(code):
    """The 10 line levels (0 or 1, LINES's order) for a signed trim code -31..+31."""
    code = int(code)
    if not -31 <= code <= 31:
        raise TrimError(f"trim code {code} outside -31..+31")
    m = abs(code)
    n_side = code > 0
    p_side = code < 0
    bit = [(m >> k) & 1 for k in range(5)]
    out = [1 - (bit[0] & n_side), 1 - (bit[0] & p_side)]
    for k in range(1, 5):
        out += [bit[k] & n_side, bit[k] & p_side]
    return out


def nets(prefix):
    """The 10 line nets of one instance: PREFIX + line name, in port order, one string."""
    return " ".join(f"{prefix}{n}" for n in LINES)


def tie_lines(prefix, code, hi="vdd", lo="0"):
    """Element lines that drive an instance's lines (nets(prefix)) at a static code: each
    line through R_LINE from the rail of its level (hi or lo)."""
    out = []
    for n, lvl in zip(LINES, levels(code)):
        out.append(f"Rtl_{prefix}{n} {prefix}{n} {hi if lvl else lo} {R_LINE:g}")
    return out


def source_lines(prefix, code, vdd):
    """Element lines that drive an instance's lines from a source each (named
    Vtl_PREFIXLINE, at node PREFIXLINE_s), through R_LINE: for a bench that changes the
    code in its run (alter), as the logic's output does."""
    out = []
    for n, lvl in zip(LINES, levels(code)):
        out += [f"Vtl_{prefix}{n} {prefix}{n}_s 0 dc {vdd if lvl else 0}",
                f"Rtl_{prefix}{n} {prefix}{n}_s {prefix}{n} {R_LINE:g}"]
    return out


def alter_lines(prefix, old, new, vdd):
    """ngspice `alter` commands that move source_lines(prefix, old, ...) to code new."""
    return [f"alter vtl_{prefix}{n} dc = {vdd if b else 0.0}"
            for n, a, b in zip(LINES, levels(old), levels(new)) if a != b]

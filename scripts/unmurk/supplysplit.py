"""The slice's supply split by block, for the lane bench's energy by block.

rx_slice (circuits/rx_slice.sp) has one vdd pin, which every block instance of it
shares.  To give the energy per bit of each kind of block, the lane bench includes a
copy of the subcircuit in which each instance's vdd pin is its group's own net,
vdd_<group>, and each group's net is joined to vdd by a 0 V source, Vsup_<group>:
an ammeter, which sets no node's voltage and adds no element to any signal path.
The copy is written into the run's folder; circuits/rx_slice.sp is not changed.

Groups (GROUPS, by the instance's cell): the front end (rx_term, bias_gen, cal_sw
and the two-stage ctle, which share the bias line), the three thr_dacs, the
clocking (the five clk_buf and clk_div), the four slicers (strongarm) and the
four deserialisers.  An instance of a cell that no group holds, an instance
without exactly one vdd pin, another element on vdd, a group without an instance,
or a subcircuit that is not there raises SplitError: no block's current is left out of the split.

In ngspice a source inside instance Xrx is v.xrx.vsup_<group>; its current, as
ngspice writes it, flows from vdd through the source into the group's net, so it
is positive while the group draws current (the opposite sign of the bench's
Vvdd, which supplies).  energy_by_group gives each group's energy per bit from
those currents.

The bench's reference current (its source and the 1 Mohm beside it, from vdd into the
slice's iref pin) has an ammeter of its own, Vsup_iref, between the two and the pin
(reference_lines): the supply's
energy is then the five groups', the reference's and nothing else, and energy_split
raises SplitError when the supply's energy and the sum of the parts it metered differ
by more than a part in a thousand (a current that no ammeter holds).
"""
from . import energy as energylib

GROUPS = {
    "front_end": ("rx_term", "bias_gen", "cal_sw", "ctle"),
    "thr_dac": ("thr_dac",),
    "clocking": ("clk_buf", "clk_div"),
    "slicers": ("strongarm",),
    "deser": ("deser_1to4", "deser_1to4d"),
}
SUBCKT = "rx_slice"


class SplitError(ValueError):
    """The subcircuit cannot be split as GROUPS asks."""


def _group_of(cell):
    for g, cells in GROUPS.items():
        if cell.lower() in cells:
            return g
    return None


def _logical_lines(lines):
    """[(first index, last index, joined text)] of the netlist lines, '+' lines joined."""
    out = []
    for i, ln in enumerate(lines):
        if ln.startswith("+") and out:
            a, _, t = out[-1]
            out[-1] = (a, i, t + " " + ln[1:].strip())
        else:
            out.append((i, i, ln))
    return out


def split(text, subckt=SUBCKT):
    """(the netlist text with subcircuit `subckt` split, [group names in GROUPS order]).

    Each X instance of the subcircuit has its one `vdd` node renamed vdd_<group>, and
    after the subcircuit's header `Vsup_<group> vdd vdd_<group> 0` is added for each
    group.  Raises SplitError (see the module notes)."""
    lines = text.split("\n")
    logical = _logical_lines(lines)
    start = end = None
    for k, (a, b, t) in enumerate(logical):
        w = t.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == subckt and start is None:
            start = k
            if "vdd" not in [x.lower() for x in w[2:]]:
                raise SplitError(f"{subckt} has no vdd pin")
        elif start is not None and w and w[0].lower() == ".ends":
            end = k
            break
        elif start is not None and w and w[0].lower() == ".subckt":
            raise SplitError(f"{subckt} has no .ends before the next .subckt")
    if start is None or end is None:
        raise SplitError(f"no subcircuit {subckt} (with its .ends) in the netlist")
    new = {}
    used = {g: 0 for g in GROUPS}
    for a, b, t in logical[start + 1:end]:
        w = t.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0][:1].lower() != "x":
            if any(x.lower() == "vdd" for x in w[1:]):
                raise SplitError(f"{w[0]}: an element on the shared vdd, in no group of the supply split")
            continue
        idx = [i for i in range(1, len(w)) if "=" not in w[i]]      # the nodes, then the cell
        cell = w[idx[-1]]
        g = _group_of(cell)
        if g is None:
            raise SplitError(f"{w[0]}: cell {cell} is in no group of the supply split")
        pins = [i for i in idx[:-1] if w[i].lower() == "vdd"]
        if len(pins) != 1:
            raise SplitError(f"{w[0]}: {len(pins)} vdd pins, one expected")
        w[pins[0]] = f"vdd_{g}"
        new[a] = (b, " ".join(w))
        used[g] += 1
    empty = [g for g, n in used.items() if n == 0]
    if empty:
        raise SplitError(f"no instance of group(s) {', '.join(empty)} in {subckt}")
    header_end = logical[start][1]
    out = []
    i = 0
    while i < len(lines):
        if i in new:
            b, t = new[i]
            out.append(t)
            i = b + 1
            continue
        out.append(lines[i])
        if i == header_end:
            out.append("* the supply split by block (scripts/unmurk/supplysplit.py): 0 V ammeters")
            out += [f"Vsup_{g} vdd vdd_{g} 0" for g in GROUPS]
        i += 1
    return "\n".join(out), list(GROUPS)


def current_vectors(instance="xrx"):
    """{group: the ngspice vector name of its ammeter's current} for instance `instance`."""
    return {g: f"i(v.{instance}.vsup_{g})" for g in GROUPS}


def energy_by_group(t, currents, vdd, t_start, t_stop, bits):
    """{group: pJ per bit} from {group: ammeter current on t} (ngspice's sign: positive while
    the group draws), over [t_start, t_stop] and `bits` bits; a group missing from currents
    raises SplitError."""
    missing = [g for g in GROUPS if g not in currents]
    if missing:
        raise SplitError(f"no current for group(s) {', '.join(missing)}")
    return {g: energylib.energy_pj_per_bit(t, [-currents[g]], [vdd], t_start, t_stop, bits)
            for g in GROUPS}



REFERENCE = "iref"
REFERENCE_AMMETER = "Vsup_iref"


def reference_lines(iref_a, supply="vdd", node="iref", r_parallel="1meg"):
    """The bench's reference current from `supply` into `node` (a source of iref_a amperes and
    r_parallel beside it, the chip's bias's output resistance), through its own 0 V ammeter
    between the two and `node`.  The source and the resistor stay on `supply` itself: a supply
    node that only voltage sources touch has no diagonal element in the matrix, and a .nodeset
    on it stops a KLU run ('out of memory')."""
    if not float(iref_a) > 0:
        raise SplitError(f"the reference current must be positive (got {iref_a})")
    net = f"{node}_src"
    return [f"Iref {supply} {net} {iref_a}",
            f"Riref {supply} {net} {r_parallel}",
            f"{REFERENCE_AMMETER} {net} {node} 0"]


def reference_vector():
    """The ngspice vector name of the reference's ammeter's current (a top-level source)."""
    return f"i({REFERENCE_AMMETER.lower()})"


def energy_split(t, currents, ref_current, vdd, t_start, t_stop, bits, e_supply, rel_tol=1e-3):
    """({group: pJ per bit, and REFERENCE: the reference's}, the unmetered rest in pJ per bit).

    currents: as energy_by_group; ref_current: the reference's ammeter's current (ngspice's
    sign); e_supply: the supply's own energy per bit (its source's current).  The rest,
    e_supply less the metered parts, beyond rel_tol of e_supply raises SplitError."""
    if ref_current is None:
        raise SplitError("no current for the reference's ammeter")
    by = energy_by_group(t, currents, vdd, t_start, t_stop, bits)
    by[REFERENCE] = energylib.energy_pj_per_bit(t, [-ref_current], [vdd], t_start, t_stop, bits)
    rest = float(e_supply) - sum(by.values())
    if not abs(rest) <= rel_tol * abs(float(e_supply)):
        raise SplitError(f"the supply's energy {e_supply:.6f} pJ/bit and its metered parts' "
                         f"{sum(by.values()):.6f} pJ/bit differ by {rest:.6f} pJ/bit")
    return by, rest

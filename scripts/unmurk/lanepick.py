"""The lane bench's choices, made at the corner from this corner's own runs.

- pick_codes: the CTLE boost and peak-width codes, from an ac sweep of the CTLE
  over all its codes and the channel's S21 (the rule is in pick_from_gains);
- clock_source, start_envelope: the bench clocks (smooth sources), and the
  envelope that starts one from 0 V at t = 0 (a quiet start);
- clock_path_delay: the delay from a bench clock source to a slicer's clock
  pin through clk_buf, by a short transient at the corner;
- clock_delay_for: the bench interpolator's ck_i phase that puts the slicers'
  clock edge on the cursor of the combined pulse response.
"""

CAPTURE_AFTER_RISE_S = 0.0      # the word is read at each ck_word rising edge, the centre of its
                                # stable window (deser_1to4 changes it on the falling edge)

from pathlib import Path

import numpy as np

from . import ngspice
from . import trimlines
from .ctle import IREF_A  # noqa: F401  (the bench reference current, one value for every bench)

T_CK = 160e-12
EDGE_0_100 = 25e-12


CLOCK_K = 2.3276     # steepness of the bench clocks' edges: 15.0 ps from 20 % to 80 % at 6.25 GHz


def start_envelope(start_s):
    """A B-source expression of time: exactly 0 at t = 0, exactly 1 from start_s on.

    The quintic smoothstep s(u) = u^3 (10 - 15 u + 6 u^2) of u = u2(time / start_s),
    ngspice's clamp of its argument to [0, 1]: s rises from 0 to 1 with its first two
    derivatives 0 at both ends, so a clock multiplied by it starts from 0 V and joins its
    steady waveform with no step in it or its slope, and sets no breakpoint.  It is a
    polynomial of a bounded argument: no exp(), nothing to overflow at any time (ngspice
    clamps exp() in a B source at exp(227.96)).
    """
    if not start_s > 0:
        raise ValueError(f"the envelope's rise must take a positive time, not {start_s!r}")
    u = f"u2(time/{start_s:.7e})"
    return f"({u}*{u}*{u}*(10-15*{u}+6*{u}*{u}))"


def clock_source(name, delay, vdd, start_s=None):
    """A bench clock: 6.25 GHz, rail to rail, 15 ps 20-80 % edges, through 50 ohm.

    v = vdd/2 (1 + tanh(k sin(2 pi f (t - t_mid))) / tanh(k)), k = CLOCK_K: its
    rising edges cross vdd/2 at t_mid + n T, with t_mid = delay + 12.5 ps (where
    a trapezoid of 25 ps linear edges started at `delay` crosses it), and it
    is 20 % to 80 % in 15.0 ps.  The shape is smooth, so it sets no breakpoint
    in the transient: a PULSE source's four corners a period made ngspice
    restart its step at every edge of every clock (the lane's time steps were
    then mostly under 1 ps).  Returns the source line (node NAME_s) and the
    50 ohm to node NAME.

    start_s: a quiet start.  The waveform is multiplied by start_envelope(start_s),
    so that the clock is exactly 0 V at t = 0 (the transient's operating point
    sees it low, whatever its phase) and is the waveform above, to the last bit,
    from start_s on; in between it swings from 0 V to a growing top.  None (the
    default): the waveform alone, as every bench but the lane takes it.
    """
    t_mid = (delay % T_CK) + EDGE_0_100 / 2
    env = "" if start_s is None else start_envelope(start_s) + "*"
    return (f"B{name} {name}_s 0 V={env}{vdd}/2*(1+tanh({CLOCK_K}*sin(2*pi*{1 / T_CK:.7e}*(time-{t_mid:.7e})))"
            f"/tanh({CLOCK_K}))\n"
            f"R{name} {name}_s {name} 50")


OP_DONE = "UNMURK_OP_DONE"
ITER_MARK = "UNMURK_DC_ITER"

# The slice's bistables, each given a defined state in the DC run only (dc_run_deck's ties):
# the DC run sees every clock at 0 V and the divider's reset asserted, and its solution is
# the .nodeset from which the transient's Newton starts; a latch that the solver leaves at
# its balance point (a StrongARM's set-reset latch at 0.38 V on both sides) is a metastable
# start.  A tie of TIE_OHMS from one node of each latch to a rail picks its state.
#
# How the list was found: by reading each cell's netlist (circuits/strongarm.sp,
# deser_1to4d.sp, deser_1to4.sp, clk_div.sp) for every pair of gates that feed each other.
#  - strongarm: the set-reset latch, two NOR gates lat_n / lat_p (devices Nna*, Nnb*); its
#    inputs s_set, s_rst are both low while ck is low (the isolation inverters of o_n, o_p,
#    which the reset devices hold high), so it holds, and nothing else decides its state.
#    The cross-coupled pair o_n / o_p is held high by the reset devices: not a storage node
#    at DC.  Only lat_n / lat_p are named here, never a trim port (the trim is combinational).
#  - deser_1to4d, deser_1to4: every flip-flop is a transmission-gate master-slave pair of
#    latches, X_m -> X_mb -> X_mk -> (gate t2) -> X_m (master) and X_s -> output -> X_sk ->
#    (gate t4) -> X_s (slave), the output being the flip-flop's net (a, b, c, bd, cd, p0..p3,
#    q0..q3).  Both latches of every flip-flop are listed, whichever one the DC run's clock
#    levels leave transparent (a falling-edge flip-flop holds in its master with its clock
#    low, a rising-edge one in its slave).  deser_1to4d: fa (rising), fb, fc, fp0..fp3,
#    fw0..fw3 (falling); deser_1to4 adds fd, fe (rising).  q0..q3 are ports: their slave
#    latches are checked on fwK_s, fwK_sk.
#  - clk_div: f2, f4, the same master-slave pairs with a NAND (master) and a NOR (slave) on
#    the reset; the reset asserted in the DC run already sets them (q = 0), and their ties
#    pull to the level it sets.
# The rails are chosen so that every tie agrees with what the DC run's levels make of the
# other ties, and no tie pulls against a latch that holds the other state: every master node
# low; the slave node of a falling-edge flip-flop (transparent at DC, behind its master's
# inverter) high, so its output is low, which is what a transparent rising-edge master
# takes from the flip-flop before it (fd from fb, fe from fc); the slave node of a
# rising-edge flip-flop (holding at DC) low, its output high (with that tie high, the DC
# run at tt, ss and ff still left each of them low, 0.057 to 0.088 V against the tie: a 100
# kohm tie biases a latch, it does not overpower one); each slicer's lat_n high (q_p low,
# the level deser's fa takes through its transparent master); clk_div's nodes high, as its
# reset sets them.  A tie that agrees with its node's driver carries only leakage, and the DC
# solution is then one of the untied circuit's own.
TIE_OHMS = 100e3


def _flop(name, out, master_rail="vss", slave_rail="vdd", out_is_port=False):
    """The two latches of a master-slave flip-flop `name` (nodes NAME_m, _mb, _mk and NAME_s,
    _sk and its output `out`): (latch name, tied node, rail, nodes checked)."""
    slave = (f"{name}_s", f"{name}_sk") + (() if out_is_port else (out,))
    return ((f"{name} master", f"{name}_m", master_rail, (f"{name}_m", f"{name}_mb", f"{name}_mk")),
            (f"{name} slave", f"{name}_s", slave_rail, slave))


_DESER_D = (_flop("fa", "a", slave_rail="vss") + _flop("fb", "b") + _flop("fc", "c")
            + sum((_flop(f"fp{k}", f"p{k}") for k in range(4)), ())
            + sum((_flop(f"fw{k}", f"q{k}", out_is_port=True) for k in range(4)), ()))
# Each cell's latches: (latch, tied node, rail of the cell, nodes checked at mid-rail).
CELL_LATCHES = {
    "strongarm": (("set-reset latch", "lat_n", "vdd", ("lat_n", "lat_p")),),
    "deser_1to4d": _DESER_D,
    "deser_1to4": _DESER_D + _flop("fd", "bd", slave_rail="vss") + _flop("fe", "cd", slave_rail="vss"),
    "clk_div": _flop("f2", "q2", "vdd", "vdd") + _flop("f4", "q4", "vdd", "vdd"),
}
# The slice's instances of those cells (circuits/rx_slice.sp), under the lane deck's xrx:
# the four slicers, the data and the error deserialisers, the divider.  check_latch_list checks
# that each is an instance of its cell and that no other instance of these cells is left out.
SLICE_BISTABLES = (("xsde", "strongarm"), ("xsdo", "strongarm"), ("xsea", "strongarm"), ("xseb", "strongarm"),
                   ("xdse", "deser_1to4d"), ("xdso", "deser_1to4d"),
                   ("xdsa", "deser_1to4"), ("xdsb", "deser_1to4"), ("xdiv", "clk_div"))
# The mid-rail check of the DC solution: a latch node between these fractions of the supply
# fails the bench.
MID_RAIL = (0.2, 0.8)


def slice_latches(top="xrx", rails=None, left_out=()):
    """The slice's latches addressed from the deck: a list of dicts with the latch's name, its
    cell, the tied node (e.g. xrx.xsde.lat_n), the deck's rail net, and the nodes checked.
    left_out: cells whose instances are not the transistor cell (a bring-up's stand-ins)."""
    rails = rails or {"vdd": "vdd", "vss": "0"}
    out = []
    for inst, cell in SLICE_BISTABLES:
        if cell in left_out:
            continue
        for latch, tie, rail, nodes in CELL_LATCHES[cell]:
            out.append(dict(latch=f"{top}.{inst} {latch}", cell=cell, tie=f"{top}.{inst}.{tie}",
                            rail=rails[rail], nodes=tuple(f"{top}.{inst}.{n}" for n in nodes)))
    return out


def _logical_lines(text):
    """The netlist's lines with '+' continuations joined and comments left out."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return out


def _netlist_lines(deck, seen=None):
    """The deck's netlist lines (before its .control block) with every .include expanded."""
    seen = set() if seen is None else seen
    out = []
    for s in _logical_lines(deck):
        low = s.lower()
        if low.startswith(".control"):
            break
        if low.startswith(".include") or low.startswith(".inc "):
            path = Path(s.split(None, 1)[1].strip().strip('"\''))
            if path in seen:
                continue
            seen.add(path)
            try:
                text = path.read_text()
            except OSError:
                raise ngspice.SpiceError(f"the deck's include {path} cannot be read") from None
            out += _netlist_lines(text, seen)
            continue
        out.append(s)
    return out


_TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "e": 4, "g": 4,
              "n": 4, "m": 4, "q": 3, "j": 3, "t": 4, "s": 4, "w": 2}


def _terminals(line):
    """(element name, its nodes, the subcircuit of an X line or None), lower case."""
    words = line.lower().split()
    kind = words[0][0]
    if kind == "x":
        plain = []
        for w in words[1:]:
            if w == "params:" or "=" in w:
                break
            plain.append(w)
        return words[0], plain[:-1], (plain[-1] if plain else None)
    return words[0], words[1:1 + _TERMINALS.get(kind, 0)], None


def netlist_tree(deck):
    """The deck's subcircuits {name: (ports, {instance: subckt}, internal nodes)} and its top
    level under the key None, from its lines and includes."""
    subs, cur = {}, None
    top = ((), {}, set())
    subs[None] = top
    for s in _netlist_lines(deck):
        low = s.lower()
        words = low.split()
        if words[0] == ".subckt":
            ports = tuple(w for w in words[2:] if "=" not in w and w != "params:")
            cur = (ports, {}, set())
            subs[words[1]] = cur
            continue
        if words[0] == ".ends":
            cur = None
            continue
        if low.startswith("."):
            continue
        ports, insts, nodes = cur if cur is not None else top
        name, terms, sub = _terminals(s)
        if sub is not None:
            insts[name] = sub
        nodes.update(t for t in terms if t not in ports)
    return subs


def resolve_node(tree, path):
    """The cell that holds the hierarchical node `path` (e.g. xrx.xsde.lat_n), and the cell of
    each instance on the way; raises SpiceError naming what is missing: an instance that is
    not in the deck, or a node that is not an internal node of its cell (a port has the
    parent's name, not this one)."""
    parts = path.lower().split(".")
    level, cells = None, []
    for inst in parts[:-1]:
        sub = tree[level][1].get(inst)
        if sub is None or sub not in tree:
            where = "the deck's top level" if level is None else f"subcircuit {level}"
            raise ngspice.SpiceError(f"latch node {path}: no instance {inst} in {where}")
        cells.append(sub)
        level = sub
    if parts[-1] not in tree[level][2]:
        raise ngspice.SpiceError(f"latch node {path}: no internal node {parts[-1]} in subcircuit {level}")
    return cells


def check_latch_list(deck, latches, bistable_cells=None):
    """Every tied and checked node of `latches` (slice_latches) is an internal node of the
    deck, in an instance of the cell that the list names; with bistable_cells, also every
    instance of one of those cells under the listed instances' parent is in the list.
    Raises SpiceError naming the first node or instance that is not."""
    tree = netlist_tree(deck)
    listed = set()
    for lt in latches:
        for node in (lt["tie"],) + tuple(lt["nodes"]):
            cells = resolve_node(tree, node)
            want = lt.get("cell")
            if want and cells[-1] != want:
                raise ngspice.SpiceError(f"latch node {node}: its instance is a {cells[-1]}, not a {want}")
            listed.add(node.lower().rsplit(".", 1)[0])
    if bistable_cells:
        parents = {p.rsplit(".", 1)[0] for p in listed}
        for parent in parents:
            cell = tree[None][1].get(parent) if "." not in parent else None
            if cell is None:
                continue
            for inst, sub in tree[cell][1].items():
                if sub in bistable_cells and f"{parent}.{inst}" not in listed:
                    raise ngspice.SpiceError(f"{parent}.{inst} is a {sub}, whose latches are not in the list")
    return True


def latch_state_failures(voltages, nodes, vdd, band=MID_RAIL):
    """The checked latch nodes of a DC solution that are not at a logic level: (node, volts)
    for each node within band (fractions of vdd, ends excluded) and (node, None) for each node
    that the solution does not hold.  voltages: {node: volts}, names in lower case."""
    lo, hi = band[0] * vdd, band[1] * vdd
    bad = []
    for n in nodes:
        v = voltages.get(n.lower())
        if v is None:
            bad.append((n, None))
        elif lo < v < hi:
            bad.append((n, v))
    return bad


def check_latch_states(voltages, nodes, vdd, band=MID_RAIL):
    """Raise SpiceError naming every latch node of the DC solution between band[0] and
    band[1] of the supply, with its voltage, or missing from it."""
    bad = latch_state_failures(voltages, nodes, vdd, band)
    if bad:
        said = ", ".join(f"{n} at {v:.4f} V" if v is not None else f"{n} not in the solution" for n, v in bad)
        raise ngspice.SpiceError(f"the DC run leaves latch nodes between {band[0] * 100:.0f} % and "
                                 f"{band[1] * 100:.0f} % of the {vdd} V supply: {said}")


def dc_run_deck(deck, leave_out, dump, klu=False, ties=(), method=None):
    """The DC run of a transient deck: the same netlist, less the elements named in
    leave_out (and their '+' continuation lines), with its .control block replaced by
    one operating point whose every node voltage is written to the file `dump`
    (`print all`), and its Newton iterations echoed after ITER_MARK.  klu=False takes the
    `klu` word out of the deck's .option lines (the default solver); every other option
    stays.  Elements that carry no DC current (a transmitter behind coupling capacitors,
    and the channel it drives) can be left out so that the run's convergence does not
    depend on them.  ties: (node, rail) pairs, a TIE_OHMS resistor from each node to its
    rail, in this DC run only (the defined latch states; the transient deck has none); each
    node must be an internal node of the deck (check_latch_list).  method: None (ngspice's
    own order of homotopies) or the (plain Newton, gmin stepping, source stepping) flags of
    one try (dc_solve, DC_METHODS), given by ngspice's `optran` command, whose step of 0
    also leaves out its transient operating point (not a DC solution)."""
    drop = {n.lower() for n in leave_out}
    found, out, in_control, dropping = set(), [], False, False
    for line in deck.splitlines():
        low = line.strip().lower()
        if in_control:
            in_control = not low.startswith(".endc")
            continue
        if low.startswith(".control"):
            in_control = True
            continue
        if low == ".end":
            continue
        if low.startswith("+"):
            if not dropping:
                out.append(line)
            continue
        first = low.split()[0] if low else ""
        dropping = first in drop
        if dropping:
            found.add(first)
            continue
        if first.startswith(".option") and not klu and "klu" in low.split():
            words = [w for w in line.split() if w.lower() != "klu"]
            if len(words) == 1:
                continue
            line = " ".join(words)
        out.append(line)
    if found != drop:
        raise ngspice.SpiceError(f"the DC run: no element {sorted(drop - found)} in the deck")
    tie_lines = []
    if ties:
        tree = netlist_tree(deck)
        tie_lines.append(f"* the latches' ties, in the DC run only ({TIE_OHMS:g} ohm each; scripts/unmurk/lanepick.py)")
        for k, (node, rail) in enumerate(ties):
            resolve_node(tree, node)
            tie_lines.append(f"Rlatch_tie{k} {node} {rail} {TIE_OHMS:g}")
    how = [] if method is None else [f"optran {method[0]} {method[1]} {method[2]} 0 1n 0"]
    return "\n".join(out + tie_lines
                     + [".control", *how, "op", "set numdgt=12", f"print all > {dump}",
                        f"echo {ITER_MARK}", "rusage totiter", f"echo {OP_DONE}", ".endc", ".end"]) + "\n"


# The DC run's methods, tried in this order until one converges (dc_solve): each is a run of
# its own with ngspice's other ways to an operating point switched off (optran's flags: plain
# Newton, gmin stepping, source stepping; its transient operating point deselected), so that
# the one that converged is known.  ngspice's iteration limits (itl1, itl2: 100 iterations a
# Newton solve) are counts; no try has a limit in seconds.
DC_METHODS = (
    ("plain Newton", (1, 0, 0)),
    ("gmin stepping", (0, 1, 0)),
    ("source stepping", (0, 0, 1)),
)


def op_voltages(text):
    """{node: volts} of a `print all` dump (the nodes that parse_op_nodes keeps), lower case."""
    from .ctle import parse_op_nodes
    import re
    return {k.lower(): float(v) for k, v in re.findall(r"v\(([^)]+)\)=(\S+)", parse_op_nodes(text))}


def dc_solve(deck, folder, leave_out, name="dc_run", klu=False, ties=(), methods=DC_METHODS, say=None):
    """The deck's DC run (dc_run_deck) by each of `methods` in turn until one converges, each
    try a run of its own in `folder` (NAME_try1, ...), each logged by `say` (a function of one
    line; none by default).  Returns a dict: nodeset (the .nodeset line), voltages ({node:
    volts}), method (1-based index into methods), method_name, iterations (ngspice's total
    Newton iterations of the try that converged), tries [(method name, 'converged' or why
    it failed, iterations or None)].  Raises SpiceError when every method fails."""
    from .ctle import parse_op_nodes
    folder = Path(folder)
    tries = []
    for k, (mname, flags) in enumerate(methods, start=1):
        run_name = f"{name}_try{k}"
        dump = folder / f"{run_name}_nodes.txt"
        if dump.exists():
            dump.unlink()
        try:
            log = ngspice.run(dc_run_deck(deck, leave_out, dump.name, klu=klu, ties=ties, method=flags), folder,
                              name=run_name, done_marker=OP_DONE)
            if "transient op started" in log.lower():
                raise ngspice.SpiceError(f"{run_name}: ngspice took a transient operating point")
            if not dump.exists():
                raise ngspice.SpiceError(f"{run_name}: the operating point's node voltages were not written")
        except ngspice.SpiceError as e:
            try:
                failed_iters = _iterations((folder / f"{run_name}.log").read_text())
            except OSError:
                failed_iters = None
            tries.append((mname, f"failed: {e}", failed_iters))
            if say:
                say(f"the DC run by {mname} did not converge ({e}); the next method")
            continue
        iters = _iterations(log)
        tries.append((mname, "converged", iters))
        if say:
            say(f"the DC run converged by {mname}")
        text = dump.read_text()
        return dict(nodeset=parse_op_nodes(text), voltages=op_voltages(text), method=k, method_name=mname,
                    iterations=iters, tries=tries)
    raise ngspice.SpiceError(f"{name}: the DC run converged by none of {', '.join(m for m, _ in methods)}")


def _iterations(log):
    """ngspice's `rusage totiter` line after ITER_MARK: its total iterations, or None."""
    import re
    tail = log.split(ITER_MARK, 1)[-1]
    m = re.search(r"Total iterations\s*=\s*(\d+)", tail)
    return int(m.group(1)) if m else None


def dc_nodeset(deck, folder, leave_out, name="dc_run", klu=False, ties=(), methods=DC_METHODS, say=None):
    """The `.nodeset` line of every node of the deck's DC run (dc_solve), from its own
    ngspice runs in `folder`, named `name`."""
    return dc_solve(deck, folder, leave_out, name=name, klu=klu, ties=ties, methods=methods, say=say)["nodeset"]


def with_nodeset(deck, nodeset):
    """The deck with the `.nodeset` line put just before its .control block."""
    if not nodeset.startswith(".nodeset "):
        raise ValueError("not a .nodeset line")
    lines = deck.splitlines()
    k = next((i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".control")), None)
    if k is None:
        raise ValueError("the deck has no .control block")
    return "\n".join(lines[:k] + [nodeset] + lines[k:]) + "\n"


def clock_path_delay(folder, cells_text):
    """Delay from a bench clock source's mid-edge to the slicer's clock pin.

    A 6.25 GHz source (15 ps 20-80 % edges, 50 ohm) drives one clk_buf loaded
    as in the slice: one strongarm clock pin and one deser_1to4 clock pin.
    Returns the mean delay of the rising edges after the first two periods.
    """
    vdd = ngspice.corner_value("vdd")
    td = 100e-12
    n_per = 6
    deck = "\n".join([
        f"* clock path delay, corner {ngspice.corner_name()} (deck written by scripts/unmurk/lanepick.py)",
        ngspice.header_text(),
        cells_text,
        "Vvdd vdd 0 {vdd}",
        clock_source("ck_in", td, vdd),
        "Xbuf ck_in ck vdd 0 clk_buf",
        "Vmid mid 0 {vdd/2}",
        "Vlo lo 0 0",
        f"Xsa mid mid mid mid ck qp qn {trimlines.nets('t_')} di_n di_p vdd 0 strongarm",
        *trimlines.tie_lines("t_", 0),
        "Xds qp ck lo lo lo q0 q1 q2 q3 vdd 0 deser_1to4",
        ".control",
        f"tran 0.2p {(td + n_per * T_CK) * 1e12:.1f}p 0 0.5p",
        *[f"meas tran dly{k} trig v(ck_in_s) val={vdd / 2} rise={k + 1} targ v(ck) val={vdd / 2} rise={k + 1}"
          for k in range(2, n_per - 1)],
        "echo UNMURK_CLK_DONE",
        ".endc",
        ".end",
    ]) + "\n"
    log = ngspice.run(deck, folder, name="clock_path", done_marker="UNMURK_CLK_DONE")
    m = ngspice.measures(log, [f"dly{k}" for k in range(2, n_per - 1)])
    d = np.array(list(m.values()))
    if np.any(d <= 0) or np.any(d > T_CK):
        raise ngspice.SpiceError(f"clock path delays out of range: {d}")
    return float(d.mean())


def clock_delay_for(cursor_s, clk_path_s, t_tx0):
    """The ck_i source delay that puts the buffered clock edge on the cursor.

    cursor_s: time from a bit's launch at the transmitter to the peak of its
    pulse at the CTLE output.  The source's mid-edge is 12.5 ps after its
    PULSE delay.
    """
    return (t_tx0 + cursor_s - clk_path_s - EDGE_0_100 / 2) % T_CK


UI = 80e-12
DF = 50e6            # frequency grid of the combined response (1/DF = 20 ns of pulse)
FMAX = 100e9
DT = 1e-12
CTLE_F_STOP = 40e9   # the CTLE's widest codes still rise at 10 GHz: sweep it to 40 GHz


def ctle_on_grid(f, fc, hc, f_top):
    """The CTLE's complex gain, swept on a log grid fc, put on the uniform grid f.

    Magnitude in dB and unwrapped phase are interpolated linearly in f; below
    the sweep's first point the gain is that point's (real at DC); above its
    last point, f_top, the gain falls off by a raised cosine over the last 20 %
    of the sweep, so that the FFT sees no step.  The channel's S21, which
    multiplies it, is below -60 dB there (f_top = 40 GHz) on the 16 dB channel.
    """
    mag = np.interp(f, fc, 20 * np.log10(np.abs(hc)))
    ph = np.interp(f, fc, np.unwrap(np.angle(hc)))
    ph = ph - ph[0] + (0.0 if hc[0].real >= 0 else np.pi)
    w = np.ones_like(f)
    f0 = 0.8 * f_top
    band = (f > f0) & (f <= f_top)
    w[band] = 0.5 * (1 + np.cos(np.pi * (f[band] - f0) / (f_top - f0)))
    w[f > f_top] = 0.0
    h = 10 ** (mag / 20) * np.exp(1j * ph) * w
    h[0] = h[0].real
    return h


def pulse_eye(t, p):
    """Peak-distortion eye of a pulse response p(t) (uniform t): the best phase.

    For each phase tc within half a UI of the pulse's peak, the opening is
    p(tc) - sum over k != 0 of |p(tc + k UI)|; returns (opening, tc) at the best
    phase.  Unit: the pulse's own (volts for a 1 V bit).
    """
    dt = t[1] - t[0]
    ipk = int(np.argmax(p))
    n_ui = int(round(UI / dt))
    best = (-np.inf, None)
    for i in range(ipk - n_ui // 2, ipk + n_ui // 2 + 1):
        idx = i + n_ui * np.arange(-(i // n_ui), (len(p) - 1 - i) // n_ui + 1)
        main = p[i]
        isi = np.sum(np.abs(p[idx])) - abs(main)
        if main - isi > best[0]:
            best = (main - isi, t[i])
    return best


def combined_pulses(folder, cells_text, codes):
    """For each (boost, pw) code: the pulse at the CTLE output for one 1 V bit.

    The channel's S21 (ngspice ac of channel_16db between 50 ohm ports, on a
    uniform grid) times the CTLE's gain from its pads (ngspice ac of the CTLE
    as the lane loads it, at this corner), times the spectrum of one 80 ps
    bit with 25 ps linear edges launched at t = 0 from a 50 ohm source.
    """
    from . import channel, ctle
    f, s21 = channel.sweep("channel_16db", fmax=FMAX, df=DF, folder=folder)
    _, results = ctle.sweep(codes, folder, cells=cells_text, f_stop=CTLE_F_STOP)
    x = channel.pulse_spectrum(f, amp=1.0, bit=UI, t_start=0.0)
    out = {}
    for code in codes:
        r = results[tuple(code)]
        hc = ctle_on_grid(f, r["f"], r["h"], r["f"][-1])
        t, p = channel.fft_pulse(f, s21 / 2 * hc, x, DT)
        out[tuple(code)] = (t, p)
    return out


def pick_codes(folder, cells_text):
    """The rule: the (boost, peak-width) code whose combined pulse has the
    largest peak-distortion eye; among equal ones (within 0.1 mV for a 1 V
    bit) the lower boost, then the lower peak width."""
    codes = [(b, pw) for b in range(16) for pw in range(8)]
    pulses = combined_pulses(folder, cells_text, codes)
    scored = []
    for code in codes:
        t, p = pulses[code]
        opening, tc = pulse_eye(t, p)
        scored.append((opening, code, tc))
    top = max(s[0] for s in scored)
    chosen = min((s for s in scored if s[0] >= top - 1e-4), key=lambda s: s[1])
    opening, (b, pw), tc = chosen
    return dict(boost=b, pw=pw, cursor_s=tc, opening_v=opening, table=scored)


def pulse_for_codes(folder, cells_text, b, pw):
    """The cursor time and opening of the combined pulse for fixed codes."""
    t, p = combined_pulses(folder, cells_text, [(b, pw)])[(b, pw)]
    opening, tc = pulse_eye(t, p)
    return dict(boost=b, pw=pw, cursor_s=tc, opening_v=opening, table=None)

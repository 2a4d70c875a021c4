"""The programs a bench needs, checked before its work starts.

A bench calls need(bench, tools) first thing in main(): when a program is not on PATH
the bench ends at once with one line on stderr that names it, e.g.

    lane: needs ngspice, not found on PATH (the transistor runs)

and exit status 2, instead of a traceback from deep inside its first run (the lane's
only after its model's Verilator build).  Each entry of `tools` is a program's name, or
names separated by "|" where any one will do (a C++ compiler: "c++|g++|clang++").  The
reason printed for each program is in WHAT.

BENCH_TOOLS holds each bench's list, the same as its own call (tests/test_tools.py reads each
bench's source and compares).  Run as a script, `python3 scripts/unmurk/tools.py BENCH...`
checks those benches' programs and exits 2 naming a missing one: the Makefile runs it before
`signoff sim`, which empties the bench's last run folder before the bench itself starts.
"""
import shutil
import sys

# What each program is for, printed beside a missing one.
WHAT = {
    "ngspice": "the transistor runs",
    "openvaf": "the step schedule's Verilog-A device",
    "verilator": "the logic and the model",
    "make": "Verilator's builds and the flow",
    "c++": "Verilator's builds",
    "g++": "Verilator's builds",
    "clang++": "Verilator's builds",
    "iverilog": "the reset test",
    "vvp": "the reset test",
    "yosys": "the flow's synthesis",
    "openroad": "the flow",
}


# The programs of each bench, as its need() call names them (the flow bench checks its own:
# make, yosys, openroad).
CXX = "c++|g++|clang++"
BENCH_TOOLS = {
    "lane": ["ngspice", "openvaf", "verilator", "make", CXX],
    "model": ["ngspice", "openvaf", "verilator", "make", CXX],
    "model_dfe": ["ngspice", "openvaf", "verilator", "make", CXX],
    "mismatch": ["ngspice", "openvaf", "verilator", "make", CXX],
    "budget": ["ngspice"],
    "ctle_ac": ["ngspice"],
    "channel": ["ngspice"],
    "deser": ["ngspice"],
    "threshold": ["ngspice", "openvaf"],
    "logic": ["verilator", "make", CXX],
    "flow": ["make", "yosys", "openroad"],
}


class ToolsError(ValueError):
    pass


def missing(tools):
    """The entries of `tools` of which no program is on PATH, in their order.  An empty or
    garbled entry (a blank name, or an alternative of none) raises ToolsError."""
    if isinstance(tools, str):
        raise ToolsError(f"tools must be a list of names, not the string {tools!r}")
    out = []
    for entry in tools:
        names = [n.strip() for n in str(entry).split("|")]
        if not names or any(not n or any(c.isspace() for c in n) for n in names):
            raise ToolsError(f"garbled tool entry {entry!r}")
        if not any(shutil.which(n) for n in names):
            out.append(entry)
    return out


def need(bench, tools):
    """End the bench (exit 2, one line on stderr) when an entry of `tools` is missing."""
    lost = missing(tools)
    if lost:
        parts = []
        for entry in lost:
            first = entry.split("|")[0]
            what = WHAT.get(first)
            name = " or ".join(entry.split("|"))
            parts.append(f"{name}" + (f" ({what})" if what else ""))
        print(f"{bench}: needs {', '.join(parts)}, not found on PATH", file=sys.stderr, flush=True)
        sys.exit(2)


def main(argv=None):
    """Check the programs of each bench named in argv; exit 2 on an unknown bench or a missing
    program (one line on stderr), 0 when every one is on PATH."""
    benches = list(sys.argv[1:] if argv is None else argv)
    if not benches:
        print("tools: name one or more benches: " + ", ".join(BENCH_TOOLS), file=sys.stderr)
        return 2
    for b in benches:
        if b not in BENCH_TOOLS:
            print(f"tools: no bench {b!r} (the benches: {', '.join(BENCH_TOOLS)})", file=sys.stderr)
            return 2
        need(b, BENCH_TOOLS[b])
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The programs a bench needs, checked before its work starts.

A bench calls need(bench, tools) first thing in main(): when a program is not on PATH
the bench ends at once with one line on stderr that names it, e.g.

    lane: needs ngspice, not found on PATH (the transistor runs)

and exit status 2, instead of a traceback from deep inside its first run (the lane's
only after its model's Verilator build).  Each entry of `tools` is a program's name, or
names separated by "|" where any one will do (a C++ compiler: "c++|g++|clang++").  The
reason printed for each program is in WHAT.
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

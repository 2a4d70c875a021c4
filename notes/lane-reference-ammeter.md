# The lane's reference current behind its own ammeter: a supply node without a diagonal

## What was seen
The lane bench's energy by block gave the bench's reference current (20 uA and its 1 Mohm
branch from vdd into the slice's iref pin) as a residual: the supply's energy less the five
blocks' ammeters. To meter it, the first change put a 0 V source between vdd and the
reference's two elements (`Vsup_iref vdd vdd_iref 0`, Iref and Riref from vdd_iref). The lane
at tt (`signoff sim signoff/unmurk.toml lane --corner tt` on 36fc217) stopped at the
transient's start after its block runs and training (311.8 CPU s): ngspice printed "The needed
element doesn't exist in the matrix, but KLU mode cannot create a new element. Please specify an
existing element for .nodeset", then "doAnalyses: out of memory", and wrote no data.

## Cause
With the supply split every block of rx_slice sits on its own vdd_<group> net behind an
ammeter, so the reference's 1 Mohm was the only conductance left on the top-level node vdd.
Moved behind its ammeter, vdd touched voltage sources alone (Vvdd and the six ammeters), which
put no element on its diagonal; the transient's .nodeset (from the DC run, every node, vdd
among them) needs that element, and KLU, which the lane uses, cannot add one. A three-line
deck shows it: the same topology with `.nodeset v(vdd)=0.7` and `.options klu` fails the same
way; a .nodeset on the new node alone, or the old topology, runs.

## Fix
The ammeter stands between the reference's elements and the pin (scripts/unmurk/supplysplit.py,
reference_lines): `Iref vdd iref_src`, `Riref vdd iref_src 1meg`, `Vsup_iref iref_src iref 0`.
The same current flows through it (Kirchhoff at iref_src), and vdd keeps Riref's diagonal. The
bench bounds what no ammeter holds (energy_split: the supply's energy less every ammeter's,
beyond a part in a thousand of it, fails the bench) and prints it (energy_unmetered_pj_bit).
tests/test_supplysplit.py runs the split and the reference in ngspice with KLU and a .nodeset on
vdd; with the first topology that test fails.

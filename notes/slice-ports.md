# The slice's ports: past 100, its supply was not its supply

**What was seen.** With the strongarm's trim decoder moved into the logic, a first cell took
14 trim lines a slicer (bits 0 to 2 on the logic's lines, bits 3 and 4 on local drivers), and
rx_slice 107 ports. The lane's DC run then converged by none of its methods at tt (plain
Newton, gmin stepping, source stepping; with ties of 1 kohm to 1 Mohm, other gmin, pivot and
tolerance settings, without the ties, without the supply split; a pseudo-transient gave no
sane solution either), and the solutions that some tries reported as converged held every
block's supply net (vdd_front_end and the others behind the supply split's 0 V ammeters) at
0.19 to 0.52 V with vdd at 0.70 V.

**Cause.** ngspice's expanded netlist (`listing e`) showed the ammeters as
`v.xrx.vsup_front_end {vdd} xrx.vdd_front_end 0`: the slice's port `vdd`, its 106th, was not
mapped to the net given on the instance line but read as a reference to the parameter `vdd`
that the corner header defines (`.param vdd=...`). A test deck of one subcircuit with N
ports, the last two `vdd vss`, and a `.param vdd` beside it (by hand): the supply reaches the
subcircuit for N up to 100 and not from 101 on (the internal node then reads 0 V); without the
`.param vdd` 107 ports are read right. So every block in the slice ran from a node fed only
through whatever else touched it (the trim lines' 2 kohm drivers), and no DC method could
find the slice's operating point, which does not exist for that netlist.

**Fix.** The cell takes 10 lines a slicer (bits 1 to 4 keep the decoder's two sized inverters
a side, driven by the logic's select; bit 0 on the logic's lines), and rx_slice has 91 ports.
A subcircuit of this project keeps to 100 ports or fewer, its supplies among them (tests:
test_deser_cells counts the slice's ports against the limit).

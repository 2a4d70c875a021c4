# The CTLE's ac and noise runs: an operating point from zero volts at every code

**What was seen.** In the model's block runs at tt (benches/model.py by hand, this
tree before the fix) the CTLE's ac run at all 128 codes to 40 GHz took 429.5 CPU s and
its noise run at the same codes 379.6 CPU s, more than half of the block runs'
1600 CPU s; the ctle_ac and budget benches sweep the same deck.

**Cause.** Not the frequency points: with KLU, 8 codes took 10.5 CPU s at 40 points a
decade and 10.1 CPU s at 2 (by hand at tt).  Each code's ac or noise analysis starts
its operating point again from zero volts; the deck has `.option noopiter` because the
first plain Newton step from zero meets a singular matrix (the trim lines and
integrating nodes of the four slicers that load the CTLE, and an off device of the
peak-width array), so every code paid for ngspice's gmin stepping over some 700 devices:
about 1.0 of the 1.3 CPU s a code (16 codes with only the operating point: 17.8 CPU s,
with the ac runs 22.6 CPU s, one code 2.9 CPU s; by hand at tt, KLU).

**Fix.** scripts/unmurk/ctle.py runs the deck's operating point once on its own
(`print all` of every node voltage), and the sweep then starts each code's operating
point from those voltages by `.nodeset`, with plain Newton first: 16 codes to 40 GHz
in 6.9 CPU s with the first run included, against 22.6 CPU s, the gains equal within
1.2e-8 at codes 0..7 and 1.1e-6 at 8..15; the noise run of 8 codes 4.3 CPU s against
17.5 CPU s, the densities equal within 1e-8 (by hand at tt).  A deck with nodesets runs
on ngspice's default solver: under KLU the `.nodeset` stopped with 'out of memory'.
Decks without nodesets (the DC transfer) run under KLU, which halved the ac cost with
the same gains (8 codes: 21.2 against 10.5 CPU s, within 1e-8) and cut the DC transfer
from 28.3 to 7.5 CPU s; ngspice's .noise does not run under KLU.

In the block runs at tt (benches/model_params.py by hand, after the fix): ctle_ac
67.6 CPU s (was 429.5), ctle_noise 40.3 (379.6), ctle_dc 7.5 (28.3).

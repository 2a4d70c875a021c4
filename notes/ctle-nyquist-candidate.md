# A CTLE peaked at Nyquist: the candidate, not landed

**What it is.** A redesign of ctle_stage (and bias_gen's diode) that peaks the narrow-peak codes
near 6.25 GHz with a designed roll-off above, on about a third of the current: 26.4 fJ a bit
with its reference at tt (ctle_ac), where the front end of circuits/ as it stands takes 88.1
fJ a bit in the lane at tt (CI 9714711: termination, bias, calibration switch and CTLE). It keeps the
specification's topology ("The equaliser"), the ports and the code mapping. Its netlist, its
benches' changes and its design notes (the design, six failed attempts, the figures) are on the
branch `ctle-nyquist` of this repository; its two netlists are copied below so that the design
stands even where that branch is not at hand. circuits/ is unchanged: the CTLE signed off is
the earlier one.

**Why it is not landed.** On it the lane is error-free in 274 bits at tt, ss and ff, and the
CTLE's own rows, the threshold and the mismatch benches meet theirs, but at ff the model's eye
is 22.57 % from the transistors' (eye 0.631 UI; the specification's model_agreement is at most
20 %; 8.73 % at tt, 6.40 % at ss; `signoff sim signoff/unmurk.toml lane -j 3` on the branch at
8652925, after the fix of the network's start below, the same figures as before it, digit for
digit). Over the compared bits the transistors' CTLE output is 1.17
(tt) and 1.20 (ff) times the model's: the model's large-signal part (model/ctle_model.sv, its
two-stage circuit model less its small-signal twin) runs on a stage network with CC alone
between pair B and the output and plain switched capacitors, while this CTLE couples pair B
through RCC in series with CC and puts a series resistor before each boost capacitor; fitted to
it, that network errs by 2 to 4 dB, so the compression it subtracts on the 16 dB channel's long
runs is not this CTLE's. To land it: that network in the model and in
scripts/unmurk/modelparams.py's fit, then the lane and the model bench at every corner, then
make wires and the datasheet on it.

**Figures** (ctle_ac, schematic, four slicers in both states and three thr_dacs on the output,
1x wire loads; `signoff sim signoff/unmurk.toml ctle_ac` by hand on the branch's circuit):

| figure | tt | ss | ff |
|---|---|---|---|
| boost highest, 15/7 (dB); at the floorplan sketch's wires | 14.60; 13.05 | 13.37; 11.61 | 15.13; 13.79 |
| boost lowest, 0/0 (dB) | -4.07 | -4.12 | -4.00 |
| peak-width shift at boost 8 (dB) | 3.68 | 3.49 | 3.48 |
| narrow-peak codes' peaks (GHz) | 5.86..7.34 | 5.70..7.08 | 5.79..7.36 |
| gain(6.25 GHz) - gain(20 GHz), worst code (dB) | 3.76 | 4.12 | 3.65 |
| peak-width move of gain(6.25 GHz), largest (dB) | 3.64 | 3.28 | 3.68 |
| output noise power above 12.5 GHz at 15/0 (%) | 43.2 | 43.8 | 43.4 |
| DC gain (dB) | -6.16 | -6.22 | -6.32 |
| CTLE and reference (fJ a bit) | 26.36 | 24.65 | 28.34 |
| tails' / pairs' Vds - Vdsat, smallest (V) | 0.139 / 0.152 | 0.102 / 0.125 | 0.178 / 0.162 |

The lane on it at tt (the same before and after the fix below): 0 errors, eye 0.713 UI, 50.4 fJ a bit for
the slice (front end 26.9, deserialisers 9.2, clocking 6.8, slicers 5.7, thr_dacs 0.6, reference
1.1). The threshold bench (range 118.6 / 119.0 / 120.1 mV, step 1.91 / 1.93 / 2.39 mV) and the
mismatch bench (trimmed offsets at most 2.75 / 2.75 / 3.25 mV) at tt / ss / ff after it.

**Two failures on the way, with their fixes (both on the branch).** (1) The model's block runs
at ff missed the trims' interpolation at code 27 by 0.560 mV (0.5 allowed): the new CTLE's
output common mode at ff (0.588 V) bends the trim curve's top; knots 28 and 29 added. (2) The
slicers' network that stands for this CTLE's output (scripts/unmurk/ctleout.py) returns its
shunt capacitors to the bench source; the banks start from `uic` with an `.ic` that left the
sources' nodes out, so those capacitors started charged to the node voltage and the inputs
stepped at the first time point: the threshold bench's first decisions were biased by more
than 0.9 mV (inverted test pairs at 52 of 120 slicers). dc_nodes now gives the sources' nodes.

**The candidate's stage** (the branch's circuits/ctle_stage.sp, whose header gives the reason
for each size; the wire loads of its local nets left out here):

```
.subckt ctle_stage in_p in_n out_p out_n b0 b1 b2 b3 pw0 pw1 pw2 vbn vdd vss
+ dvt_a_p=0 dvt_a_n=0 dvt_b_p=0 dvt_b_n=0
* pair A: loads give the output; degeneration RSA || boost array; tails from vbn
RLA_p vdd out_n {3.75k*rscale}
RLA_n vdd out_p {3.75k*rscale}
NA_p out_n in_p sa_p vss nmos_lvt l=20n nfin=48 delvtrand={dvt_a_p}
NA_n out_p in_n sa_n vss nmos_lvt l=20n nfin=48 delvtrand={dvt_a_n}
NTA_p sa_p vbn vss vss nmos_lvt l=20n nfin=18
NTA_n sa_n vbn vss vss nmos_lvt l=20n nfin=18
RSA sa_p sa_n {9.5k*rscale}
* the output's designed load: MOS capacitors (gate on the output, source, drain, bulk on vss)
NCL_p vss out_p vss vss nmos_slvt l=20n nfin=24
NCL_n vss out_n vss vss nmos_slvt l=20n nfin=24
* pair B: own loads; degeneration RSB || triode array NPW0..2 (peak width); its drains
* loaded by MOS capacitors NCB and coupled to pair A's outputs through RCC + CC
RLB_p vdd ob_n {2.85k*rscale}
RLB_n vdd ob_p {2.85k*rscale}
NB_p ob_n in_p sb_p vss nmos_lvt l=20n nfin=54 delvtrand={dvt_b_p}
NB_n ob_p in_n sb_n vss nmos_lvt l=20n nfin=54 delvtrand={dvt_b_n}
NTB_p sb_p vbn vss vss nmos_lvt l=20n nfin=28
NTB_n sb_n vbn vss vss nmos_lvt l=20n nfin=28
RSB sb_p sb_n {100k*rscale}
NPW0 sb_p pw0 sb_n vss nmos_slvt l=20n nfin=10
NPW1 sb_p pw1 sb_n vss nmos_slvt l=20n nfin=20
NPW2 sb_p pw2 sb_n vss nmos_slvt l=20n nfin=40
NCB_p vss ob_p vss vss nmos_slvt l=20n nfin=320
NCB_n vss ob_n vss vss nmos_slvt l=20n nfin=320
RCC_p ob_p cc_p {16k*rscale}
CC_p cc_p out_p {9f*cscale}
RCC_n ob_n cc_n {16k*rscale}
CC_n cc_n out_n {9f*cscale}
* boost array: per bit k and side, switch - series resistor - MOS capacitor to vdd, in
* binary ratio; RK gives each array node a DC path while its switch is off
NSa0_p sa_p b0 ra0_p vss nmos_slvt l=20n nfin=4
RSWa0_p ra0_p ca0_p {8k*rscale}
NCa0_p vdd ca0_p vdd vdd pmos_slvt l=20n nfin=33
RKa0_p sa_p ca0_p {400k*rscale}
NSa0_n sa_n b0 ra0_n vss nmos_slvt l=20n nfin=4
RSWa0_n ra0_n ca0_n {8k*rscale}
NCa0_n vdd ca0_n vdd vdd pmos_slvt l=20n nfin=33
RKa0_n sa_n ca0_n {400k*rscale}
NSa1_p sa_p b1 ra1_p vss nmos_slvt l=20n nfin=8
RSWa1_p ra1_p ca1_p {4k*rscale}
NCa1_p vdd ca1_p vdd vdd pmos_slvt l=20n nfin=66
RKa1_p sa_p ca1_p {400k*rscale}
NSa1_n sa_n b1 ra1_n vss nmos_slvt l=20n nfin=8
RSWa1_n ra1_n ca1_n {4k*rscale}
NCa1_n vdd ca1_n vdd vdd pmos_slvt l=20n nfin=66
RKa1_n sa_n ca1_n {400k*rscale}
NSa2_p sa_p b2 ra2_p vss nmos_slvt l=20n nfin=16
RSWa2_p ra2_p ca2_p {2k*rscale}
NCa2_p vdd ca2_p vdd vdd pmos_slvt l=20n nfin=132
RKa2_p sa_p ca2_p {400k*rscale}
NSa2_n sa_n b2 ra2_n vss nmos_slvt l=20n nfin=16
RSWa2_n ra2_n ca2_n {2k*rscale}
NCa2_n vdd ca2_n vdd vdd pmos_slvt l=20n nfin=132
RKa2_n sa_n ca2_n {400k*rscale}
NSa3_p sa_p b3 ra3_p vss nmos_slvt l=20n nfin=32
RSWa3_p ra3_p ca3_p {1k*rscale}
NCa3_p vdd ca3_p vdd vdd pmos_slvt l=20n nfin=264
RKa3_p sa_p ca3_p {400k*rscale}
NSa3_n sa_n b3 ra3_n vss nmos_slvt l=20n nfin=32
RSWa3_n ra3_n ca3_n {1k*rscale}
NCa3_n vdd ca3_n vdd vdd pmos_slvt l=20n nfin=264
RKa3_n sa_n ca3_n {400k*rscale}
.ends ctle_stage
```

**The candidate's bias** (the branch's circuits/bias_gen.sp):

```
.subckt bias_gen iref vbn vdd vss
Nref iref iref vss vss nmos_lvt l=20n nfin=8
Rflt iref vbn {20k*rscale}
Cflt vbn vss {1p*cscale}
.ends bias_gen
```

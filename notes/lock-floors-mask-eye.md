# The lock floors against the specification's mask and the eye

**What was seen.** The floors that the logic declares lock on (LOCK_CFG, the
interfaces document, "When the logic declares lock") did not mean the
specification's +-25 mV, 0.35 UI mask:

- V: the floor and the adaptation's start (MASK_CFG V) were 11 threshold
  codes, 20.2 to 20.6 mV at tt / ss / ff on the threshold bench (1.84 to 1.87
  mV a code): a monitor's mask 18 to 19 % lower than the specification's.
- H: the floor of 12 phase codes (a centred mask of 0.375 UI) was read as if
  the monitor's mask were the eye. The monitor's centred mask H = min(pL, pR)
  - 2 is counted with noise at V; at the same code it reads 0.14 to 0.20 UI
  narrower than the noise-free sweep's eye at +-25 mV. With the start at 11
  codes, the floor refused eyes of 0.39 to 0.54 UI from about 25.6 dB at tt
  and 24 dB at ss.

**Cause.** The V floor was capped by the adaptation's start of 11 codes, and
the start had been set before the threshold bench measured the code's
size at each corner. The H floor took the mask's own width for the eye's, and
the two are not the same measurement: the monitor counts violations with the
CTLE's and the slicers' noise on, so its sides close before the noise-free
eye's do, and more so as the eye closes (a smaller eye, the same noise) and
at ss.

**Fix** (rtl/regs.sv, reset values only; LOCK_CFG and MASK_CFG keep their
fields):

1. V: MaskVReset and VminReset 11 -> 14 codes. The threshold bench now prints
   the mask that n codes draw, min(trip(+n), -trip(-n)), and the fewest codes
   for 25 mV (mask_codes_25mv; benches/threshold.py mask_codes, with its
   tests): 14 at tt, ss and ff, 25.896 / 25.773 / 26.215 mV
   (`signoff sim signoff/unmurk.toml threshold --corner C --out
   build/runs/thr_C`, commit c47bc6d, schematic). The floor equals the start,
   so any halving of V is refused.
2. H: HminReset 12 -> 1 phase code, from the measured relation (below).
3. The threshold DAC's settling run (scripts/unmurk/thrsettle.py) steps
   0 -> +14 -> -14, the new start, with segments of 110 and 120 ns (they were
   100 and 110 ns for the +-11 steps). THR_CFG's 128 cycles stay: 163.8 ns
   are 1.67 times the slower step's 98.2 ns at ss (1.76 times 93.1 ns at 11).

**The relation, and the choice.** `make lock-sweep` (scripts/lock_sweep.py;
its generated result, "The lock floors' sweep: the monitor's mask against
the eye", names the commit and the command): the model
around the real logic, V starting at 14, on the 16, 20, 24, 28 dB bench
channels and variants of 18, 22, 23, 25, 26, 27 dB (the 16 dB trace
lengthened, fitted into build/), at tt and ss, training seeds 1 to 5, with
LOCK_CFG's floors written to 0 right after reset so that every adapted mask
goes on to the lock check; each channel's noise-free sweep of every code for
the eye at +-25 mV.

- The eye at +-25 mV less the monitor's mask 2H/64, over the runs at V 14: 0.11
  to 0.21 UI at tt, 0.12 to 0.30 UI at ss; it grows with the loss. The same
  eye reads H over up to 5 codes from seed to seed (ss, 26 dB: 0.3906 UI, H 3
  to 7).
- No run failed the lock check (0 errors in 262,144 bits in all 100, and 0 in
  the 100,336 mission bits after it), down to the V-halved runs at 28 dB at
  ss whose eye at +-25 mV is 0 UI at every code: the V floor refuses those.
- Criterion: no eye of 0.35 UI or more at +-25 mV refused; none that fails
  the lock check accepted. The lowest H of an eye of at least 0.35 UI in the
  runs is 3; an eye of 0.35 UI at the relation's widest offset (0.297 UI)
  reads H 1. The floor is 1: it refuses only a mask of no width. Ten runs
  lock with an eye below 0.35 UI and no error (28 dB at tt, 0.327 UI; 27 dB at
  ss, 0.288 UI); a floor that refused them (7 or 4) would also refuse the
  0.39 UI eye of 26 dB at ss, so they are left to the lock check.

**Also changed with it.** The model takes one further channel record (chN
after ch16's in the parameter file, slot 3, `+channel=N`; the block runs
never write it, so the sign-off rows' files are as before), and its word
latency comes from the channel trained (the largest cursor over that
channel's codes; it was the largest over every record): 6 words at 16 dB, 7
to 9 from 18 to 28 dB in the sweep.

**The model bench on the new floors** (`signoff sim signoff/unmurk.toml model
--corner C --out build/runs/model_C`, commits c83402f (tt, ss) and 75e5516 (ff),
which differ in docs only; one core each; model,
parameters from each corner's block runs):

| corner | adapt 8 / 12 / 16 dB (UI) | codes 8 / 12 / 16 dB | H 8 / 12 / 16 dB | V | latency (words) | THR_CFG margin |
|---|---|---|---|---|---|---|
| tt | 0.0103 / 0.0039 / 0 | (7, 1) / (12, 0) / (15, 0) | 28 / 22 / 24 | 14 | 5 / 5 / 6 | 2.227 |
| ss | 0.0007 / 0.0204 / 0 | (7, 1) / (10, 0) / (15, 0) | 28 / 25 / 24 | 14 | 5 / 5 / 6 | 1.669 |
| ff | 0.0053 / 0.0027 / 0 | (12, 1) / (14, 0) / (15, 0) | 24 / 22 / 25 | 14 | 5 / 5 / 6 | 3.095 |

Every row met (at most 0.05 UI), status 4 and 0 PRBS errors on all nine.
The logic bench (`signoff sim signoff/unmurk.toml logic --out
build/runs/logic`, commit eeeb420): 11 cases, 0 failures; its trainings lock
at V 14, H 26 / 23 / 17 on the synthetic sets' 8 / 12 / 16 dB; the no-eye H
case now writes a host's H floor of 12 to LOCK_CFG (the reset floor of 1
takes its 20 dB eye, H 4), the no-eye V case ends at V 3.

The rows over training seeds 1 to 5 at tt, ss and ff ("The adaptation rows over the training noise seed",
`make seed-spread`'s script on commit 75e5516): every gap at most 0.0230 UI
(ff, 12 dB, seeds 2 and 4), spreads 0 to 0.0203 UI a row; seed 1's gaps are
the model bench's above.

The lane in transistors at tt (`signoff sim signoff/unmurk.toml lane --corner
tt --out build/runs/lane_tt`, commit 75e5516, schematic): the logic trained on
the model adapted (15, 0), V 14, H 24; in the transient 0 bit errors in 274
bits, eye width 0.8406 UI (the model 0.8729 UI, 3.83 % apart), 0.1114 pJ/bit:
every row met. The same at ss and ff (`--corner ss` / `ff`, `--out
build/runs/lane_ss` / `lane_ff`, commit 14677bc, which differs from 75e5516
in docs, notes and a comment of model/model_params.sv): (15, 0), V 14, H 24 / 25; 0 bit errors in 274 bits; eye 0.8402
/ 0.8335 UI (model 0.8735 / 0.8365, 3.96 / 0.35 % apart); 0.0992 / 0.1248
pJ/bit; every row met.

**Not run here:** channels between whole dB (the eye crosses 0.35 UI between 26 and 27 dB
at ss and 27 and 28 dB at tt; the floor's margin is taken from the relation's
widest offset instead).

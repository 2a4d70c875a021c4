# A lock that means the link works: the lock floor and the loss of lock

**What was seen.** Through the model with the block runs' parameters and the
real logic, on channels far past the specification's 16 dB (held-out channels
that the project does not carry; those runs are not repeated here), the logic
still ended in status 4 (locked) from about 29.6 dB at tt and 28 dB at ss,
where no code opens the specification's +-25 mV eye-width mask. It got there by
halving the mask's height to V = 5 (about 9 mV; every other locked run ends at
V = 11) or by narrowing it to H = 1, and it locked on that. At ss near 28.6 dB
it stayed locked while PRBS_ERR counted 4 errors in 100,336 mission bits
(4.0e-5). The first flagged failure came near 32 dB. A host reads status 4 as
a working link.

The same on the synthetic sets of the logic bench (`params_logic_long`, the
synthetic set with channels of 20, 24 and 28 dB in the records ch8, ch12,
ch16; `python3 scripts/unmurk/caseparams.py tests/cases`), the logic before
this change (rtl/ and benches/tb_logic.sv of commit eea7943, built by hand
with the bench's own Verilator command, case `train`, seed 1, 1,048,576
mission bits):

| channel | adapted code | V, H | logic before: status | PRBS_ERR in mission | logic after: status |
|---|---|---|---|---|---|
| 20 dB | (10, 0) | 11, 9 | 4, locked | 0 | 12, no eye at the floor (H 9 < 12) |
| 24 dB | (12, 0) | 5, 6 (V halved once) | 4, locked | 0 | 12 (V 5 < 11) |
| 28 dB | (11, 1) | 2, 8 (V halved twice, not converged) | 11, lock time-out | - | 12 (V 2 < 11) |

(These runs, like the cascaded channels at tt below, had no PRBS7 error;
the errors of the symptom came at 28.6 dB at ss.)

**Cause.** The sequencer entered Mission, status 4, on the PRBS7 checker's
lock alone: 8 good words in a row, 128 bits. Nothing compared the mask that
the adaptation ended on with anything. adapt_search halves V when no code
opens UI/8 at it (meant for a mask too tall in millivolts at one corner), and
drives H = min(pL, pR) - 2, which can be anything down to 0; both are right
for a search and say nothing about whether the link works. In Mission the
PRBS7 errors were counted in PRBS_ERR and never acted on; the checker's own
unlock needs 4 wrong words in a row, which random errors at 4e-5 never make
(a word is wrong with probability 6.4e-4, four in a row 1.7e-13).

**Fix** (rtl/sequencer.sv, rtl/regs.sv, rtl/prbs7_check.sv, rtl/unmurk_ctrl.sv;
the interfaces document, section "The logic: unmurk_ctrl", "When the logic
declares lock", holds the full reasons):

1. The floor. LOCK_CFG (0x4C) [5:0] V floor [11], [13:8] H floor [12]. In
   Lock and in Mission, a driven mask (adapted or forced) below either ends
   the sequence with status 12, STATUS[14]. 11 threshold codes are 20.4 /
   20.2 / 20.6 mV at tt / ss / ff (116.65 / 115.81 / 118.08 mV over 63 codes,
   the threshold bench), 81 to 82 % of the specification's 25 mV and the
   largest floor that MASK_CFG's start of 11 can meet; the first halving (5
   codes, 9.3 mV) is refused. 12 phase codes (1.25 ps each) make the centred
   mask 24 codes wide, 30 ps, 0.375 UI, at or above the specification's 0.35
   UI. The compare is registered from the mask's next value, so that it is of
   the same cycle's mask.
2. The lock check. Once the checker locks in state 3, 2^LOCK_CFG[20:16] core
   cycles (reset 14: 16,384 cycles, 262,144 bits, 21.0 us) in which no PRBS7
   bit error may be counted; an error (or a loss of the checker's lock) ends
   the sequence with status 13, STATUS[15]. The check's length uses the
   time-out's down-counter, reloaded when the checker locks. A lane at 4e-5
   passes it with probability exp(-10.45) = 2.9e-5; a lane at 1e-12 fails it
   with probability 2.6e-7.
3. The loss of lock. In Mission the same down-counter times windows of
   2^LOSS_CFG[12:8] core cycles (reset 16: 1,048,576 bits, 83.9 us), and an
   8-bit saturating count takes the bit errors of the window from the
   checker's popcount register (prbs7_check's err_bits_o, the register that
   PRBS_ERR already adds from). More than LOSS_CFG[7:0] (reset 15) end the
   sequence with status 14, STATUS[15]: a rate above 1.5e-5 over a window.
   At 4e-5 a window holds 42 errors on average (16 or more with probability
   1 - 2e-6); at 1e-6, 1.05 (16 or more with probability 4e-14); the 8
   single-bit flips of the bench's errors case stay within it.
4. lock_o (and STATUS[8]) is now the declared lock, state 4, a register of
   its own loaded from the next state, so it falls with every failure;
   STATUS[16] shows the checker's own lock.

Cost: 1,087 -> 1,129 flip-flops and 6,340 -> 6,794 cells after the generic
synthesis (`make synth`; the old tree's figures from the same script on
commit eea7943's rtl/), the longest generic path 37 -> 40 gates (tmo_q through
the next state into its own load). Training: TRAIN_CYCLES counts to the
check's end, 16,384 cycles (262,144 bits, 21.0 us) more than before on every
lane.

**What was measured** (this tree, by hand):

- Logic bench, `python3 benches/logic.py` and `signoff sim
  signoff/unmurk.toml logic --out DIR`: 11 cases, 0 failures,
  trim_fail_flagged 1 (154 to 177 CPU s, against 101.5 before: four more
  cases, and every training 16,384 cycles longer). The seven cases of before pass with their
  checks unchanged (the training cases gain one, STATUS[16:14] = 100) except
  where the map changed: the forced case's forced
  V of 9 is below the floor, so it now ends in status 12 (checked), and its
  unknown addresses moved from 0x4C and 0x50 (now LOCK_CFG, LOSS_CFG) to 0x54
  and 0x58. Training cases lock as before at the same codes and masks (8 dB
  (4, 0) H 27, 12 dB (7, 1) H 24, 16 dB (8, 0) H 19, all V 11), each
  16,384 cycles later. New cases: no_eye_h (20 dB, H 9: status 12),
  no_eye_v (24 dB, V 5: status 12), lock_check_errors (a flip at the
  transmitter during the check: status 13 at the first flip, PRBS_ERR 1),
  errors_drop_lock (a flip every 1024 bits after lock: status 14 at flip 16,
  PRBS_ERR 16, the checker itself still locked, lock_o 0).
- Model bench at tt, `signoff sim signoff/unmurk.toml model --corner tt --out
  DIR` (465 CPU s; on this logic before lock_o and done_o became
  registers of their own, the same values each cycle): adapt_8db / 12db / 16db 0.0126 / 0.0310 /
  0.0200 UI (the README's CI figures, the same), status 4 on all three at V
  11, H 27 / 22 / 24, 16 dB code (14, 0), PRBS errors 0 in 100,336 mission
  bits each; train_bits 2,092,368 / 1,928,432 / 1,741,824, each 262,144 more
  than the check-less logic (16 dB: 1,479,680 before, the README's 1.48 M);
  margin_1e12 0.7818 UI, 290.88 mV.
- Long channels on the block runs' own parameters at tt (the model bench's
  model_params.txt above), made by cascading its channel records: ch16's taps
  convolved with ch8's, ch12's or its own and divided by ch16's DC gain, the
  bulk delays added, written into the ch16 record; their loss at 6.25 GHz by
  `caseparams.loss_db_at` on the taps is 23.6 / 27.5 / 31.4 dB (the same
  measure gives 7.8 / 11.8 / 15.7 dB for the three records themselves).
  `rnm.train(exe, params, 16, folder, seed=1)` with the model built on the
  logic before (rtl/ of eea7943, rnm.build's Verilator command by hand) and
  after (`rnm.build`), 100,000 mission bits; the eye at +-25 mV of the
  adapted code from `rnm.sweep` and `training.sweep_widths` (noise off):

  | channel | adapted code | V, H | eye at +-25 mV | logic before | logic after |
  |---|---|---|---|---|---|
  | 23.6 dB | (15, 0) | 11, 15 | 0.6009 UI (the sweep's best) | 4, PRBS_ERR 0 | 4, PRBS_ERR 0, 262,144 training bits more |
  | 27.5 dB | (15, 0) | 11, 8 | 0.3398 UI (the sweep's best) | 4, PRBS_ERR 0 | 12 (H 8 < 12) |
  | 31.4 dB | (1, 7) | 5, 0 | - | 11, lock time-out | 12 (V 5 < 11) |

  At 27.5 dB the best eye is below the specification's 0.35 UI, and the old
  logic declared lock on it. The H floor is conservative against these
  noise-free eyes: the adapted eyes at +-25 mV exceed the mission mask's
  width 2H x UI/64 by 0.09 to 0.18 UI (8 / 12 / 16 dB at tt: 0.9445 / 0.8720 /
  0.8539 UI against H 27 / 22 / 24; 23.6 and 27.5 dB above), because the
  monitor counts with noise and 5 mV lower; so at H 11, refused, the eye may
  be up to about 0.5 UI. The H at which these eyes meet 0.35 UI is about 8.
  A floor lower than 12 is a write of LOCK_CFG; the reset value keeps the
  direct reading (the mask itself at least 0.35 UI wide).
- Reset bench (`make reset`): 0 unknown outputs of 103.
- Lint and synthesis: `make lint` clean, `make synth` no latch.
- The flow, `taskset -c 5,6,7 signoff sim signoff/unmurk.toml flow --out DIR`
  (3 threads, a machine at a load average of 13 to 14 on 8 cores): every row
  met; setup slack 57.2 / 146.8 ps at slow / fast, hold 47.1 / 16.9 ps (the
  README's CI run: 63.1 / 148.9, 46.2 / 17.7), 0 violations after detailed
  routing (1,432 in its first pass), 5 % derate, 0.64 ns; the worst setup
  path at slow is rst_ni into deser_1to2's hold_q (the word clock's side),
  not in the logic changed here. 3,219 CPU s and 1,418 s of wall time (route 2,695
  CPU s), against the README's 1,969 CPU s on an idler machine: not a paired
  run, so the machine's load and the larger logic are not told apart.

Not measured here: the model at ss and ff on the changed logic, and the
held-out channels that showed the symptom (the cascaded channels above stand
in for them at tt only).

The reset floors of this note (V 11, H 12) were set again from the threshold
bench's code size and the monitor's measured relation to the eye: V 14, H 1
(notes: the lock floors against the specification's mask and the eye).

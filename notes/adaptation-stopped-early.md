# The adaptation that stopped early

**What was seen.** The first adaptation search was the reference thesis's
neighbour search with a shrinking mask (Eye opening monitor for optimized
self-adaptation of low-power equalizers in multi-gigabit serial links,
section 5.2): start at boost 8, peak width 4 with a mask half-width of
32 phase codes, shrink the mask until the violation count falls to 20 or
below, step to the neighbour with the fewest violations, widen the mask by 2
once the count reaches zero, and end at the second zero.  On the model with
parameters from the tt block runs (a run by hand, noise on, seed 1) it locked
on every channel, but:

| channel | adapted (eye at +-25 mV) | sweep's best | gap |
|---|---|---|---|
| 8 dB | (8, 1) 0.808 UI | (6, 0) 0.937 UI | 0.129 UI |
| 12 dB | (8, 0) 0.894 UI | (10, 0) 0.896 UI | 0.003 UI |
| 16 dB | (8, 1) 0.700 UI | (12, 0) 0.863 UI | 0.163 UI |

against the specification's 0.05 UI.

**Cause.** Two things.  A mask that a code passes with no violation ends the
search, however much wider the best code's eye is: about 20 phase codes
(0.63 UI of mask) passed at (8, 1) on 8 dB and ended it.  And the mask is
centred on the data clock, which sits on each code's cursor, not at the
middle of its eye: scored by twice its narrower side, the ranking follows
where the cursor falls (on tt at 8 dB the cursor moves about 0.2 UI within
its eye between boost 2 and 3), which is 0.13 to 0.15 UI off at 8 dB at every
mask height from 10 to 45 mV in the noise-free sweep, while the sum of the
two sides' openings picks within 0.02 UI of the best on every channel.

**Fix.** adapt_search now scores each code by the passing phases on each side
of the data clock apart (the early side from err_a of the first window and
err_b of the second, the late side from the other two), each found by
bisection, and scans all 128 codes with a bound that drops a code as soon as
its best possible score can't beat the best found; V is halved when no code
opens by UI/8.  On the same parameters, seeds 1 to 3, the gaps were 0 to
0.012 UI (tt) and at most 0.025 UI on the synthetic sets and five variants of
the tt set, at 0.3 to 0.9 M bits of training (26 to 69 us of link time)
against 50 k before.  The bench `model` measures it again at every corner.

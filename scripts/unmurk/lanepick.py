"""The lane bench's choices, made at the corner from this corner's own runs.

- pick_codes: the CTLE boost and peak-width codes, from an ac sweep of the CTLE
  over all its codes and the channel's S21 (the rule is in pick_from_gains);
- clock_path_delay: the delay from a bench clock source to a slicer's clock
  pin through clk_buf, by a short transient at the corner;
- clock_delay_for: the bench interpolator's ck_i phase that puts the slicers'
  clock edge on the cursor of the combined pulse response.
"""

IREF_A = 20e-6                  # the reference current that the bench feeds to iref
CAPTURE_AFTER_RISE_S = 320e-12  # the word is read this long after each ck_word rising edge

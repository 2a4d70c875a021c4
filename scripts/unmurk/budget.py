"""The link budget: loss, boost and swing at the data slicers, closed in numbers.

Inputs are figures that the budget bench measures at the corner (benches/budget.py):
the channel's differential S21 at DC and at 6.25 GHz, the CTLE's gain at DC and at
6.25 GHz for the codes that the lane's rule picks, the peak-distortion opening of
the combined pulse (channel and CTLE) for those codes, and the slicer's
sensitivity.  The transmitter's swing, the mask and the residual offset are the
specification's figures.

The equations, every voltage differential:

    boost           = G_ctle(6.25 GHz) - G_ctle(DC)                          [dB]
    loss left       = (L(6.25 GHz) - L(DC)) - boost                           [dB]
                      (the channel's slope that the CTLE leaves; < 0: over-equalised)
    Nyquist swing   = (4 / pi) x V_tx x 10^((G_ctle(6.25 GHz) - L(6.25 GHz)) / 20)   [mVppd]
                      (the fundamental of a 1010 pattern, all that the channel leaves of it)
    eye half-height = V_tx x opening                                          [mV]
    needs           = mask + residual offset + sensitivity                    [mV]
    swing margin    = eye half-height - needs                                 [mV]

V_tx is the transmitter's swing into matched 50 ohm loads, in mVppd: 800 mVppd
into 50 ohm per side is +-0.8 V of open-circuit differential voltage, and the
combined pulse is the response to a 1 V open-circuit bit (S21 / 2 on 50 ohm), so
the worst-case half-height of the eye, V_oc x (p0 - sum |pk|), is numerically
V_tx[mVppd] x opening[V/V].  The eye is linear: the CTLE's compression at large
swings is not in it (the lane bench measures the eye in transistors).
"""
import math

TX_SWING_MVPPD = 800.0   # the specification's bench transmitter, into 50 ohm per side
MASK_MV = 25.0           # the specification's eye mask, +-25 mV differential
OFFSET_MV = 12.0         # the specification's limit on the slicer's residual offset after trim


class BudgetError(ValueError):
    """An input of the budget is missing or outside what the equations take."""


def _finite(name, x):
    if x is None or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise BudgetError(f"{name}: not a finite number ({x!r})")
    return float(x)


def close(loss_nyq_db, loss_dc_db, ctle_dc_db, ctle_nyq_db, opening, sensitivity_mv,
          tx_mvppd=TX_SWING_MVPPD, mask_mv=MASK_MV, offset_mv=OFFSET_MV):
    """Every term of the budget as a dict of figures (units in the names)."""
    loss_nyq_db = _finite("loss_nyq_db", loss_nyq_db)
    loss_dc_db = _finite("loss_dc_db", loss_dc_db)
    ctle_dc_db = _finite("ctle_dc_db", ctle_dc_db)
    ctle_nyq_db = _finite("ctle_nyq_db", ctle_nyq_db)
    opening = _finite("opening", opening)
    sensitivity_mv = _finite("sensitivity_mv", sensitivity_mv)
    if loss_nyq_db < 0 or loss_dc_db < 0:
        raise BudgetError("a channel loss below 0 dB: the channel is passive (sign swapped?)")
    if sensitivity_mv <= 0:
        raise BudgetError("the slicer's sensitivity must be a positive input level")
    boost = ctle_nyq_db - ctle_dc_db
    half = tx_mvppd * opening
    needs = mask_mv + offset_mv + sensitivity_mv
    return {
        "tx_swing_mvppd": tx_mvppd,
        "channel_loss_db": loss_nyq_db,
        "channel_dc_loss_db": loss_dc_db,
        "ctle_dc_db": ctle_dc_db,
        "ctle_nyq_db": ctle_nyq_db,
        "ctle_boost_db": boost,
        "loss_left_db": (loss_nyq_db - loss_dc_db) - boost,
        "nyquist_swing_mvppd": 4 / math.pi * tx_mvppd * 10 ** ((ctle_nyq_db - loss_nyq_db) / 20),
        "eye_half_height_mv": half,
        "mask_mv": mask_mv,
        "offset_mv": offset_mv,
        "sensitivity_mv": sensitivity_mv,
        "needs_mv": needs,
        "swing_margin_mv": half - needs,
    }

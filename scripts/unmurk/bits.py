"""Bit streams of the Unmurk lane: the PRBS7 pattern, captured words, bit comparison.

Conventions (the lane bench keeps them):

- Bits are numpy uint8 arrays of 0 and 1, index 0 earliest in time.
- PRBS7 is x^7 + x^6 + 1 in the Fibonacci form: with the 7-bit state
  b[6..0], each step computes new = b[6] XOR b[5], shifts the state left by one
  (b[6] drops out) and puts `new` in b[0]; the bit sent is `new`.  The state
  starts at `seed` (0x7f, all ones), so the stream obeys
  s[n] = s[n-7] XOR s[n-6] with s[-7..-1] = 1 and begins 0000001000001100....
- Latency L: received bit j is sent bit j - L.  A positive L means the
  received stream lags the sent one (pipeline and channel delay, or bits the
  capture recorded before the first sent bit arrived); a negative L means the
  capture began after the first sent bit.
- Captured words: d0 is the earliest bit of each word in time, d7 the latest
  (the deserialiser's convention in "Unmurk: interfaces between the blocks",
  section "Deserialised word").
"""
from typing import NamedTuple

import numpy as np

PRBS7_PERIOD = 127


class AlignError(ValueError):
    """The received bits do not match the sent ones at any single latency."""


class PolarityError(AlignError):
    """The received bits match the sent ones inverted: the lane's polarity is flipped."""


def _as_bits(x, name):
    a = np.asarray(x)
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array of bits, got shape {a.shape}")
    if a.size == 0:
        raise ValueError(f"{name}: empty")
    if a.dtype.kind == "f" and not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains NaN or inf")
    if not np.all((a == 0) | (a == 1)):
        bad = a[(a != 0) & (a != 1)][:5]
        raise ValueError(f"{name}: bits must be 0 or 1, found {bad.tolist()}")
    return a.astype(np.uint8)


def prbs7(n, seed=0x7F):
    """The first `n` bits of PRBS7 (x^7 + x^6 + 1) as a uint8 array.

    Fibonacci form: state b[6..0] starts at `seed` (bit i of seed is b[i]);
    each bit is new = b[6] XOR b[5], which is also shifted into b[0].  With the
    default all-ones seed the stream starts 0000001000001100001010001111; it
    has period 127 and 64 ones per period.
    """
    n = int(n)
    if n < 0:
        raise ValueError(f"prbs7: n must be >= 0, got {n}")
    seed = int(seed)
    if not 0 < seed < 128:
        raise ValueError(f"prbs7: seed must be a non-zero 7-bit state (1..127), got {seed}")
    out = np.empty(n, dtype=np.uint8)
    state = seed
    for i in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        out[i] = new
    return out


def words_to_bits(words):
    """The serial bit stream of captured 8-bit words, d0 of the first word first.

    `words` is either a 2-D array of shape (n, 8) of 0/1 whose columns are
    d0..d7, or a 1-D array of integers 0..255 in which bit i (value 2**i) is
    d_i, so d0 is the least significant bit.  Returns a uint8 array of 8*n bits:
    w0.d0, w0.d1, ..., w0.d7, w1.d0, ...
    """
    a = np.asarray(words)
    if a.size == 0:
        raise ValueError("words_to_bits: no words")
    if a.dtype.kind == "f" and not np.all(np.isfinite(a)):
        raise ValueError("words_to_bits: contains NaN or inf")
    if a.ndim == 2:
        if a.shape[1] != 8:
            raise ValueError(f"words_to_bits: a 2-D input needs 8 columns d0..d7, got {a.shape}")
        return _as_bits(a.reshape(-1), "words_to_bits")
    if a.ndim == 1:
        if a.dtype.kind == "f" and not np.all(a == np.round(a)):
            raise ValueError("words_to_bits: word values must be integers")
        w = a.astype(np.int64)
        if np.any((w < 0) | (w > 255)):
            raise ValueError("words_to_bits: word values must be 0..255")
        return ((w[:, None] >> np.arange(8)[None, :]) & 1).astype(np.uint8).reshape(-1)
    raise ValueError(f"words_to_bits: expected 1-D ints or an (n, 8) array, got shape {a.shape}")


class Match(NamedTuple):
    latency: int      # received bit j is sent bit j - latency
    errors: int       # mismatches over the compared bits at that latency
    compared: int     # received bits compared (every one from `settle` on)
    second: int       # errors at the best latency that predicts different bits (-1: none)


def _scan(sent, rx, settle, lats):
    """Errors at each latency in `lats` over received bits settle.. ."""
    n = rx.size - settle
    # For latency L the predicted bits are sent[settle - L : settle - L + n].
    starts = settle - lats
    win = np.lib.stride_tricks.sliding_window_view(sent, n)     # (len(sent)-n+1, n)
    pred = win[starts]
    err = np.count_nonzero(pred != rx[settle:][None, :], axis=1)
    return err, pred


def _best(sent, rx, settle, lats, max_error_fraction):
    err, pred = _scan(sent, rx, settle, lats)
    n = rx.size - settle
    # The fewest errors; among ties the latency nearest zero.
    i = int(np.lexsort((np.abs(lats), err))[0])
    # Latencies that predict exactly the same bits (a periodic sent stream) are
    # indistinguishable and give the same count: they are not rivals.
    same = np.all(pred == pred[i][None, :], axis=1)
    rivals = err[~same]
    second = int(rivals.min()) if rivals.size else -1
    e = int(err[i])
    ok = e <= max_error_fraction * n and (second < 0 or second >= 2 * e + max(3, n // 8))
    return Match(int(lats[i]), e, n, second), ok


def align(sent, received, settle=0, min_latency=None, max_latency=None,
          max_error_fraction=0.2):
    """The latency at which `received` matches `sent`, as a Match.

    Every received bit from index `settle` on is compared with sent bit
    j - latency, for every latency L in [min_latency, max_latency]; by default
    that is every L for which all those bits have a sent counterpart, i.e.
    len(received) - len(sent) <= L <= settle.  The best latency must
    (a) have at most max_error_fraction of the compared bits wrong and
    (b) be unique: every latency that predicts different bits must have at
    least 2 * best + max(3, compared // 8) errors.  Latencies that predict the
    same bits (a periodic sent stream repeated: PRBS7 repeats every 127 bits)
    are equivalent; the one nearest zero is returned.

    Raises AlignError when fewer than 14 bits (2 x 7, the PRBS7 state length)
    are compared, when the received bits are constant, when no latency meets
    (a) and (b), and PolarityError (a subclass) when the inverted received bits
    would meet them: an inverted lane is never re-aligned.
    """
    sent = _as_bits(sent, "sent")
    rx = _as_bits(received, "received")
    settle = int(settle)
    if settle < 0:
        raise ValueError(f"align: settle must be >= 0, got {settle}")
    n = rx.size - settle
    if n < 14:
        raise AlignError(f"align: only {max(n, 0)} received bits after settle={settle}; "
                         "at least 14 (2 x 7) are needed for a unique PRBS7 match")
    if n > sent.size:
        raise AlignError(f"align: {n} received bits to compare but only {sent.size} sent")
    lo_all = rx.size - sent.size
    hi_all = settle
    lo = lo_all if min_latency is None else max(int(min_latency), lo_all)
    hi = hi_all if max_latency is None else min(int(max_latency), hi_all)
    if lo > hi:
        raise AlignError(f"align: no latency in [{min_latency}, {max_latency}] leaves every "
                         f"received bit from {settle} on with a sent counterpart "
                         f"(possible: {lo_all}..{hi_all})")
    tail = rx[settle:]
    if np.all(tail == tail[0]):
        raise AlignError(f"align: the {n} received bits after settle are all {int(tail[0])} "
                         "(a stuck lane)")
    lats = np.arange(lo, hi + 1)
    m, ok = _best(sent, rx, settle, lats, max_error_fraction)
    if ok:
        return m
    mi, oki = _best(sent, 1 - rx, settle, lats, max_error_fraction)
    if oki:
        raise PolarityError(f"align: the received bits match the sent ones INVERTED at latency "
                            f"{mi.latency} ({mi.errors} of {mi.compared} differ after inversion): "
                            "the lane's polarity is flipped")
    raise AlignError(f"align: no unique latency in {lo}..{hi}: best {m.latency} with "
                     f"{m.errors} of {m.compared} bits wrong, next distinct latency "
                     f"{m.second} wrong (needs <= {max_error_fraction:.0%} wrong and the next "
                     f">= 2 x best + {max(3, m.compared // 8)})")


def latency_max(flight_s, pipeline_bits, ui=80e-12):
    """The largest latency, in bits, that a lane's alignment looks for.

    flight_s: the channel's delay measured in the run (the onset of its impulse
    response); pipeline_bits: the bits that the CTLE, the deserialiser's pipeline
    and the capture add, with margin.  The result is
    ceil(flight_s / ui) + pipeline_bits: a longer board lengthens the window and the
    run with it.  A flight that is not a finite number >= 0, or a pipeline that is
    not a whole number >= 0, raises ValueError.
    """
    f = float(flight_s)
    if not np.isfinite(f) or f < 0:
        raise ValueError(f"latency_max: the flight must be a finite delay >= 0 s, got {flight_s}")
    if int(pipeline_bits) != pipeline_bits or pipeline_bits < 0:
        raise ValueError(f"latency_max: the pipeline must be a whole number of bits >= 0, got {pipeline_bits}")
    if not ui > 0:
        raise ValueError(f"latency_max: ui must be > 0, got {ui}")
    # a flight of a whole number of UI (to 1e-9 UI) takes that many bits, not one more
    return int(np.ceil(f / ui - 1e-9)) + int(pipeline_bits)


def compare(sent, received, settle, min_latency=None, max_latency=None,
            max_error_fraction=0.2):
    """(errors, compared, latency) over every received bit from index `settle` on.

    Aligns with `align` (same arguments and errors) and counts the received
    bits j >= settle that differ from sent bit j - latency.  Raises AlignError
    (PolarityError for an inverted lane) when the alignment fails.
    """
    m = align(sent, received, settle, min_latency, max_latency, max_error_fraction)
    return m.errors, m.compared, m.latency


def sample_logic(t, v, times, vdd, low=0.3, high=0.7):
    """CMOS logic levels of a waveform at the given sampling times, as uint8 bits.

    `v` is linearly interpolated at `times`; a sample below low*vdd is 0,
    above high*vdd is 1.  A sample between the two (a bit still switching or
    a marginal level), a time outside the waveform, or a garbled input raises
    ValueError naming the first such sample.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError(f"sample_logic: t and v must be 1-D of the same length >= 2 "
                         f"(got {t.shape}, {v.shape})")
    if times.size == 0:
        raise ValueError("sample_logic: no sampling times")
    for name, a in (("t", t), ("v", v), ("times", times)):
        if not np.all(np.isfinite(a)):
            raise ValueError(f"sample_logic: {name} contains NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("sample_logic: t is not strictly increasing")
    if not vdd > 0:
        raise ValueError(f"sample_logic: vdd must be > 0, got {vdd}")
    out = (times < t[0]) | (times > t[-1])
    if np.any(out):
        k = int(np.argmax(out))
        raise ValueError(f"sample_logic: sampling time {times[k]:.4e} s (sample {k}) is outside "
                         f"the waveform [{t[0]:.4e}, {t[-1]:.4e}] s")
    s = np.interp(times, t, v)
    mid = (s >= low * vdd) & (s <= high * vdd)
    if np.any(mid):
        k = int(np.argmax(mid))
        raise ValueError(f"sample_logic: sample {k} at {times[k]:.4e} s is {s[k]:.3f} V, between "
                         f"{low:.0%} and {high:.0%} of vdd={vdd} V: not a valid logic level")
    return (s > high * vdd).astype(np.uint8)


def mask_violations(d_words, e_words):
    """Mask violations of one error slicer over captured words: (count, decisions).

    `d_words` is an (n, 8) array of 0/1, columns d0..d7 of each captured word;
    `e_words` an (n, 4) array of 0/1, columns e0..e3 of the same words, where
    e_k is the error slicer's decision of the even bit d_{2k} ("Unmurk:
    interfaces between the blocks", section "Deserialised word").  A violation
    is an error decision that differs from the data decision of the same bit,
    as the logic's eom_count counts it; the odd bits d1, d3, d5, d7 are not
    seen by the error slicers and take no part.  Returns the number of
    violations and the number of decisions compared (4 a word).
    """
    d = np.asarray(d_words)
    e = np.asarray(e_words)
    if d.ndim != 2 or d.shape[1] != 8:
        raise ValueError(f"mask_violations: d_words must be (n, 8), got {d.shape}")
    if e.ndim != 2 or e.shape[1] != 4:
        raise ValueError(f"mask_violations: e_words must be (n, 4), got {e.shape}")
    if d.shape[0] != e.shape[0] or d.shape[0] == 0:
        raise ValueError(f"mask_violations: need the same number (>= 1) of data and error words, "
                         f"got {d.shape[0]} and {e.shape[0]}")
    db = _as_bits(d.reshape(-1), "mask_violations").reshape(d.shape)
    eb = _as_bits(e.reshape(-1), "mask_violations").reshape(e.shape)
    return int(np.sum(eb != db[:, 0::2])), int(eb.size)


def pwl_nrz(bits, t0, amp, name, ui=80e-12, edge=25e-12):
    """An ngspice PWL source line of an NRZ stream: +-amp/2, a linear edge of `edge`
    (0 to 100 %; 25 ps is 15 ps from 20 % to 80 %) at the start of each bit whose level
    changes, bit k starting at t0 + k ui; 0 V before t0."""
    pts = [(0.0, 0.0)]
    level = 0.0
    for k, bit in enumerate(bits):
        target = amp / 2 if bit else -amp / 2
        tk = t0 + k * ui
        if target != level:
            pts.append((tk, level))
            pts.append((tk + edge, target))
            level = target
    pts.append((t0 + len(bits) * ui + ui, level))
    body = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in pts)
    return f"{name} PWL({body})"


import numpy as np

from switching import crossings


def rising_edges(t, v, threshold):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    threshold = np.asarray(threshold, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or threshold.shape not in ((), t.shape):
        raise ValueError("time, waveform and threshold records do not match")
    return crossings(t, v - threshold, 0.0, 1)


def settle_errors(t, vdiff, opens, period, codes, static_levels, closes=None):
    """Largest error of each code against its static level, in LSB, from mid-sample (half a period
    after its opening edge) until closes, by default a period after the opening."""
    t = np.asarray(t, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    opens = np.asarray(opens, dtype=float)
    closes = opens + period if closes is None else np.asarray(closes, dtype=float)
    codes = np.asarray(codes)
    levels = np.asarray(static_levels, dtype=float)
    if t.ndim != 1 or t.shape != vdiff.shape or t.size < 2:
        raise ValueError("time and output records must be flat and of the same length")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not increasing")
    if not (np.all(np.isfinite(vdiff)) and np.all(np.isfinite(levels)) and np.all(np.isfinite(opens))):
        raise ValueError("record, openings or static levels hold non-finite values")
    if opens.shape != codes.shape or opens.ndim != 1:
        raise ValueError(f"{opens.size} openings for {codes.size} codes")
    if closes.shape != opens.shape:
        raise ValueError(f"{closes.size} window ends for {opens.size} openings")
    if not np.all(np.isfinite(closes)):
        raise ValueError("window ends hold non-finite values")
    if not period > 0:
        raise ValueError(f"bad period {period}")
    if levels.ndim != 1 or levels.size < 2:
        raise ValueError("need at least two static levels")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= levels.size):
        raise ValueError(f"codes must be integers from 0 to {levels.size - 1}")

    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if not lsb > 0:
        raise ValueError(f"static levels do not rise from the first code to the last (LSB {lsb:.6g} V)")

    # mid-sample to the window's end, 33 points and every simulator point
    steps = 32
    errors = np.empty(opens.size)
    for k, (opening, last, code) in enumerate(zip(opens, closes, codes.astype(int))):
        first = opening + period / 2
        if not last > first:
            raise ValueError(f"window of code index {k} ends at {last:.6g} s, before its mid-sample at {first:.6g} s")
        if first < t[0] or last > t[-1]:
            raise ValueError(
                f"window of code index {k} ({first:.6g} s to {last:.6g} s) "
                f"is not covered by the record ({t[0]:.6g} s to {t[-1]:.6g} s)")
        grid = np.linspace(first, last, steps + 1)
        inside = t[(t > first) & (t < last)]
        times = np.concatenate((grid, inside))
        errors[k] = np.max(np.abs(np.interp(times, t, vdiff) - levels[code])) / lsb
    return errors

import numpy as np


def _first_crossing(t, v, level, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v) - level
    if values[0] == 0:
        return start
    sign = np.sign(values[0])
    index = np.flatnonzero(np.sign(values[1:]) != sign)
    if not index.size:
        return None
    i = index[0]
    fraction = values[i] / (values[i] - values[i + 1])
    return times[i] + fraction * (times[i + 1] - times[i])


def _check(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and waveform records must be flat and of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds non-finite values")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not increasing")
    if not stop > start:
        raise ValueError(f"empty span {start:.6g} s to {stop:.6g} s")
    if start < t[0] or stop > t[-1]:
        raise ValueError(
            f"span {start:.6g} s to {stop:.6g} s is not covered by the record "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    return t, v


def time_constant(t, v, t_from, t_to):
    t, v = _check(t, v, t_from, t_to)
    initial, final = np.interp([t_from, t_to], t, v)
    if initial == final:
        raise ValueError(f"no transition between {t_from:.6g} s and {t_to:.6g} s")

    swing = final - initial
    t10 = _first_crossing(t, v, initial + 0.1 * swing, t_from, t_to)
    t90 = _first_crossing(t, v, initial + 0.9 * swing, t_from, t_to)
    if t10 is None or t90 is None or t90 <= t10:
        raise ValueError(f"no clean 10 to 90 percent transition between {t_from:.6g} s and {t_to:.6g} s")
    return (t90 - t10) / np.log(9.0)


def glitch_impulse(t, v, v_start, v_end, tau, window_start, window_end):
    t, v = _check(t, v, window_start, window_end)
    if not tau > 0:
        raise ValueError(f"bad time constant {tau}")
    if v_start == v_end:
        raise ValueError("step has no height, v_start equals v_end")

    middle = 0.5 * (v_start + v_end)
    t50 = _first_crossing(t, v, middle, window_start, window_end)
    if t50 is None:
        raise ValueError(
            f"output never crosses its 50 percent level ({middle:.6g} V) "
            f"between {window_start:.6g} s and {window_end:.6g} s")
    t0 = t50 - tau * np.log(2.0)

    # add a fine uniform grid and the reference's corner, because the simulator
    # points are sparse where the output is quiet
    inside = t[(t > window_start) & (t < window_end)]
    extra = [t0] if window_start < t0 < window_end else []
    times = np.unique(np.concatenate((np.linspace(window_start, window_end, 4001), inside, extra)))
    elapsed = np.clip(times - t0, 0.0, None)
    reference = v_start + (v_end - v_start) * -np.expm1(-elapsed / tau)
    difference = np.interp(times, t, v) - reference
    return abs(np.trapezoid(difference, times))

import numpy as np

from switching import WEIGHTS, cell_states, pair_crossings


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


def reference_step(times, v_start, v_end, tau, start):
    elapsed = np.clip(np.asarray(times, dtype=float) - start, 0.0, None)
    return v_start + (v_end - v_start) * -np.expm1(-elapsed / tau)


def net_area(t, v, v_start, v_end, tau, start, window_start, window_end):
    """Signed area of the output less a single-pole step of time constant tau from v_start to v_end
    that starts at start, over the window."""
    t, v = _check(t, v, window_start, window_end)
    if not tau > 0:
        raise ValueError(f"bad time constant {tau}")
    if v_start == v_end:
        raise ValueError("step has no height, v_start equals v_end")

    # add a fine uniform grid and the reference's corner, because the simulator
    # points are sparse where the output is quiet
    inside = t[(t > window_start) & (t < window_end)]
    extra = [start] if window_start < start < window_end else []
    times = np.unique(np.concatenate((np.linspace(window_start, window_end, 4001), inside, extra)))
    difference = np.interp(times, t, v) - reference_step(times, v_start, v_end, tau, start)
    return float(np.trapezoid(difference, times))


def glitch_impulse(t, v, v_start, v_end, tau, start, window_start, window_end):
    return abs(net_area(t, v, v_start, v_end, tau, start, window_start, window_end))


def equivalent_start(t, v, v_start, v_end, tau, window_start, window_end):
    """Start of the single-pole step of time constant tau that has the output's own area over the
    window, so that the step of one cell reads no impulse against it."""
    def area(start):
        return net_area(t, v, v_start, v_end, tau, start, window_start, window_end)

    # the area grows with a later start for a rising step and falls for a falling one
    early, late = window_start, window_end
    low, high = area(early), area(late)
    if not (low < 0 < high or high < 0 < low):
        raise ValueError(
            f"no single-pole step of {tau:.4g} s that starts between {window_start:.6g} s and "
            f"{window_end:.6g} s has the output's area, so the step does not fit its window")
    for _ in range(80):
        middle = 0.5 * (early + late)
        if (area(middle) > 0) == (low > 0):
            early = middle
        else:
            late = middle
    start = 0.5 * (early + late)

    # v_end is read at the window's end, which must then be three time constants or more later
    if start > window_end - 3 * tau:
        raise ValueError(
            f"the equivalent step starts at {start:.6g} s, too late to settle by the window's end "
            f"at {window_end:.6g} s")
    return start


def switching_cells(code_from, code_to):
    """(cell, direction) of the cells (1 to 10) that change from one code to the next, +1 turning on."""
    old, new = cell_states(code_from), cell_states(code_to)
    cells = [(cell, 1 if after else -1) for cell, (before, after) in enumerate(zip(old, new), 1) if before != after]
    if not cells:
        raise ValueError(f"no cell switches from code {code_from} to code {code_to}")
    return cells


def switching_instant(t, gates, cells, start, stop):
    """Unit-weighted mean of the switch-pair crossings of the cells, each of which must cross exactly
    once between start and stop in its own direction. gates maps a cell to its (SW, SWB) records."""
    times, weights = [], []
    for cell, direction in cells:
        sw, swb = gates[cell]
        events = [(time, sense) for time, sense in pair_crossings(t, sw, swb) if start < time < stop]
        turning, other = ("on", "off") if direction > 0 else ("off", "on")
        if len(events) != 1:
            raise ValueError(
                f"the switch pair of cell {cell} crosses {len(events)} times between {start:.6g} s "
                f"and {stop:.6g} s, expected once turning {turning}")
        if events[0][1] != direction:
            raise ValueError(
                f"cell {cell} turns {other} between {start:.6g} s and {stop:.6g} s, expected it to turn {turning}")
        times.append(events[0][0])
        weights.append(WEIGHTS[cell - 1])
    return float(np.average(times, weights=weights))

import numpy as np

# cell weights in units, cells 1 to 7 (T1..T7), then 8, 9, 10 (B2, B1, B0)
WEIGHTS = (8, 8, 8, 8, 8, 8, 8, 4, 2, 1)


def cell_states(code):
    """Cells on for an offset-binary code, in the pseudo-thermometer map."""
    code = int(code)
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} is outside 0 to 63")
    d5, d4, d3 = (code >> 5) & 1, (code >> 4) & 1, (code >> 3) & 1
    th1, th2, th3 = d5 | d4, d5, d5 & d4
    return (th3, th2, th1, d3, th3, th2, th1, (code >> 2) & 1, (code >> 1) & 1, code & 1)


def check_record(t, *waves):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time record must be flat and hold at least two points")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not increasing")
    arrays = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape:
            raise ValueError("waveform and time records differ in length")
        if not np.all(np.isfinite(wave)):
            raise ValueError("waveform holds non-finite values")
        arrays.append(wave)
    return t, arrays


def crossings(t, v, level, direction):
    """Times at which v crosses level, rising for direction +1 and falling for -1."""
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, not {direction}")
    t, (v,) = check_record(t, v)
    above = direction * (v - level)
    index = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    fraction = -above[index] / (above[index + 1] - above[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def pair_crossings(t, sw, swb):
    """Switch-pair crossings: (time, +1) where SW passes above SWB (cell turning on), (time, -1)
    where it passes below (turning off), in time order."""
    t, (sw, swb) = check_record(t, sw, swb)
    on = crossings(t, sw - swb, 0.0, 1)
    off = crossings(t, sw - swb, 0.0, -1)
    events = [(float(x), 1) for x in on] + [(float(x), -1) for x in off]
    return sorted(events)


def preceding(edges, time, limit, what):
    earlier = edges[(edges <= time) & (edges > time - limit)]
    if not earlier.size:
        raise ValueError(f"{what} at {time:.6g} s has no clock edge within {limit:.6g} s before it")
    return float(earlier[-1])


def switch_delays(t, clock, threshold, sw, swb, period):
    """(direction, delay) of every switch-pair crossing, the delay counted from the last rising
    edge of the cell's own latch clock."""
    edges = crossings(t, clock, threshold, 1)
    return [(direction, time - preceding(edges, time, period / 2, "a switch-pair crossing"))
            for time, direction in pair_crossings(t, sw, swb)]


def switching_steps(codes, cell):
    """(step, direction) of every change of the cell, where step k goes from codes[k] to codes[k + 1]."""
    states = [cell_states(code)[cell] for code in codes]
    return [(k, 1 if new else -1) for k, (old, new) in enumerate(zip(states, states[1:])) if new != old]


def group_skew(on_times, on_weights, off_times, off_weights):
    """Unit-weighted mean switching time of the cells turning on less that of those turning off."""
    if not len(on_times) or not len(off_times):
        raise ValueError("a group is empty")
    on = np.average(np.asarray(on_times, dtype=float), weights=np.asarray(on_weights, dtype=float))
    off = np.average(np.asarray(off_times, dtype=float), weights=np.asarray(off_weights, dtype=float))
    return float(on - off)


def code_list(text):
    values = [int(item) for item in text.split(",")]
    if len(values) < 2 or any(not 0 <= value <= 63 for value in values):
        raise ValueError(f"'{text}' is not a list of at least two codes from 0 to 63")
    return values

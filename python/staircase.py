from collections import namedtuple

import numpy as np

from postcommon import single_plot, transient
from rawfile import vector
from settling import rising_edges
from switching import cell_states, pair_crossings, switching_steps

GATES = [f"gate{k}" for k in range(1, 21)]
CODES = 64

Capture = namedtuple("Capture", "edges rising latency delays")
Staircase = namedtuple("Staircase", "levels values gates motion reads periods capture")


def check_rails(gates, vddd, codes, where):
    """Every switch gate within 10 percent of a rail and every cell as the decoder map has it.
    gates holds the 20 gates in rows with one column for each of codes; where(column) names the
    column in a message."""
    gates = np.atleast_2d(np.asarray(gates, dtype=float))
    vddd = np.broadcast_to(np.asarray(vddd, dtype=float), gates[0].shape)
    for row, name in enumerate(GATES):
        middle = (gates[row] >= 0.1 * vddd) & (gates[row] <= 0.9 * vddd)
        if np.any(middle):
            column = int(np.flatnonzero(middle)[0])
            raise ValueError(
                f"{name} is at {gates[row][column]:.4g} V {where(column)}, "
                f"not within 10 percent of a rail (VDDD {vddd[column]:.4g} V)")
    for column, code in enumerate(codes):
        for cell, state in enumerate(cell_states(code)):
            sw, swb = gates[2 * cell][column], gates[2 * cell + 1][column]
            if (sw > vddd[column] / 2) == (swb > vddd[column] / 2):
                raise ValueError(
                    f"cell {cell + 1} has SW and SWB on the same rail {where(column)} "
                    f"(SW {sw:.4g} V, SWB {swb:.4g} V), so its latches are undecided")
            if (sw > swb) != bool(state):
                raise ValueError(
                    f"cell {cell + 1} is {'on' if sw > swb else 'off'} {where(column)} "
                    f"(SW {sw:.4g} V, SWB {swb:.4g} V), the decoder map has it {'on' if state else 'off'}")


def capture_edges(t, clock, vddd, gates, codes, launches, period):
    """The rising edge of CK at the cells that captures each code. Code codes[i] is launched at
    launches[i] and codes[0] is also applied before it. The edge of a code that switches a cell is
    the last CK edge before that cell's switch-pair crossing, the latency from launch to that edge
    is taken over every such code, and codes that switch nothing take the edge at the same latency."""
    t = np.asarray(t, dtype=float)
    vddd = np.asarray(vddd, dtype=float)
    codes = [int(code) for code in codes]
    launches = np.asarray(launches, dtype=float)
    if len(gates) != len(GATES):
        raise ValueError(f"{len(gates)} switch gates, expected {len(GATES)}")
    if launches.ndim != 1 or launches.size != len(codes) or launches.size < 2:
        raise ValueError(f"{launches.size} launch times for {len(codes)} codes")
    if np.any(np.diff(launches) <= 0):
        raise ValueError("launch times are not increasing")
    if not period > 0:
        raise ValueError(f"bad clock period {period}")
    if launches[0] < t[0]:
        raise ValueError(f"the record starts at {t[0]:.6g} s, after the first launch at {launches[0]:.6g} s")

    # the operating point must already hold the first code, because a latch left undecided there
    # resolves at the first CK edge and kicks the bias by far more than the levels can tolerate
    start = [np.asarray(gate, dtype=float)[0] for gate in gates]
    check_rails(np.array(start)[:, None], vddd[:1], codes[:1], lambda column: "at the start of the record")

    rising = rising_edges(t, clock, vddd / 2)
    if not rising.size:
        raise ValueError("CK at the cells never rises through half of VDDD")

    # switch-pair crossings against the codes, cell by cell
    crossed = {}
    for cell in range(10):
        events = pair_crossings(t, gates[2 * cell], gates[2 * cell + 1])
        steps = switching_steps(codes, cell)
        found = [direction for _, direction in events]
        wanted = [direction for _, direction in steps]
        if found != wanted:
            raise ValueError(
                f"cell {cell + 1} switches {len(found)} times, the codes ask for {len(wanted)}"
                + _first_difference(events, steps, launches))
        for (time, _), (step, _) in zip(events, steps):
            crossed.setdefault(step + 1, []).append(time)
    if not crossed:
        raise ValueError("the codes switch no cell, so the latency can't be measured")

    # latency from the codes that switch a cell
    captured = {}
    delays = []
    for index, times in sorted(crossed.items()):
        edges = []
        for time in times:
            before = rising[(rising <= time) & (rising > time - period)]
            if not before.size:
                raise ValueError(
                    f"no rising edge of CK at the cells within {period:.4g} s before the switch-pair "
                    f"crossing at {time:.6g} s of code index {index}")
            edges.append(float(before[-1]))
        if max(edges) - min(edges) > period / 2:
            raise ValueError(
                f"the cells switched by code index {index} cross after CK edges from {min(edges):.6g} s "
                f"to {max(edges):.6g} s, not one edge")
        captured[index] = edges[0]
        delays += [time - edge for time, edge in zip(times, edges)]
    indices = sorted(captured)
    latencies = np.array([captured[index] - launches[index] for index in indices])
    latency = float(np.median(latencies))
    if not latency > 0:
        raise ValueError(f"the latency from launch to capture is {latency:.4g} s, not positive")
    off = int(np.argmax(np.abs(latencies - latency)))
    if abs(latencies[off] - latency) > period / 4:
        index = indices[off]
        raise ValueError(
            f"code index {index} is captured {latencies[off]:.4g} s after its launch, against "
            f"{latency:.4g} s for the others, so a CK edge is missing or extra")

    # every code, at that latency
    edges = np.empty(len(codes))
    for index, launch in enumerate(launches):
        expected = launch + latency
        near = rising[np.abs(rising - expected) <= period / 4]
        if not near.size:
            if expected + period / 4 > t[-1]:
                raise ValueError(
                    f"the record ends at {t[-1]:.6g} s, so it does not cover the capture of "
                    f"code index {index} near {expected:.6g} s")
            raise ValueError(
                f"no rising edge of CK at the cells within {period / 4:.4g} s of {expected:.6g} s, "
                f"where code index {index} (launched at {launch:.6g} s) is captured")
        if near.size > 1:
            raise ValueError(
                f"CK at the cells rises {near.size} times within {period / 4:.4g} s of {expected:.6g} s, "
                f"where code index {index} is captured")
        edges[index] = near[0]
    return Capture(edges, rising, latency, np.array(delays))


def next_edges(capture, period):
    """The CK rising edge after each capture edge, where a code's window closes."""
    following = np.searchsorted(capture.rising, capture.edges, side="right")
    if following[-1] >= capture.rising.size:
        raise ValueError(
            f"no rising edge of CK at the cells after {capture.edges[-1]:.6g} s, "
            f"which captures code index {capture.edges.size - 1}")
    closes = capture.rising[following]
    gaps = (closes - capture.edges) / period
    odd = int(np.argmax(np.abs(gaps - 1)))
    if abs(gaps[odd] - 1) > 0.25:
        raise ValueError(
            f"CK rises {gaps[odd]:.3g} periods after the edge that captures code index {odd}, not about one")
    return closes


def _first_difference(events, steps, launches):
    for (time, found), (step, wanted) in zip(events, steps):
        if found != wanted:
            return (f"; its crossing at {time:.6g} s goes {'up' if found > 0 else 'down'} where "
                    f"code index {step + 1}, launched at {launches[step + 1]:.6g} s, asks for "
                    f"{'up' if wanted > 0 else 'down'}")
    if len(events) > len(steps):
        return f"; the first extra crossing is at {events[len(steps)][0]:.6g} s"
    if len(steps) > len(events):
        step = steps[len(events)][0]
        return f"; code index {step + 1}, launched at {launches[step + 1]:.6g} s, switches it no more"
    return ""


def hold_periods(t, gates, launch, period):
    """Whole clock periods that each code of a staircase is held, from the crossings of the
    1-unit cell, which switches at every step of the staircase."""
    times = np.array([time for time, _ in pair_crossings(t, gates[18], gates[19]) if time > launch])
    if times.size < CODES - 1:
        raise ValueError(
            f"the 1-unit cell switches {times.size} times from the first launch to the end of the "
            f"record at {t[-1]:.6g} s, so the record does not cover the 64 codes (the staircase "
            f"asks for {CODES - 1})")
    if times.size > CODES - 1:
        raise ValueError(
            f"the 1-unit cell switches {times.size} times after the first launch, the 64-code "
            f"staircase asks for {CODES - 1}")
    spacing = np.diff(times) / period
    repeat = int(round(float(np.median(spacing))))
    odd = int(np.argmax(np.abs(spacing - repeat)))
    if repeat < 1 or abs(spacing[odd] - repeat) > 0.25:
        raise ValueError(
            f"the 1-unit cell switches {spacing[odd]:.3g} periods after its crossing at "
            f"{times[odd]:.6g} s, against {repeat} periods between the other codes")
    return repeat


def read_staircase(path, names, launch, period, strict=True, limit=0.02):
    """Levels of a clocked staircase: code k (0 to 63) is launched at launch + k * hold, with code 0
    also applied before it, and the hold, a whole number of periods, is measured. Each level, and
    each vector of names, is read an eighth of a period before the CK edge that captures the next
    code. The motion is the span of the output over the eighth of a period before that point, in
    LSB. With strict a motion above limit fails the read."""
    plot = single_plot(path)
    t, vdiff, clock, vddd, *gates = transient(plot, ["time", "vdiff", "ck", "vddd"] + GATES)
    extra = [np.real(vector(plot, name)) for name in names]
    try:
        repeat = hold_periods(t, gates, launch, period)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None

    # one launch a period, one more after the last code to mark the end of its hold
    indices = np.arange(CODES * repeat + 1)
    codes = np.minimum(indices // repeat, CODES - 1)
    launches = launch + period * indices
    if t[0] > launch or t[-1] < launches[-1]:
        raise ValueError(
            f"{path}: the record from {t[0]:.6g} s to {t[-1]:.6g} s does not cover the 64 codes "
            f"launched from {launch:.6g} s to {launches[-1]:.6g} s")
    try:
        capture = capture_edges(t, clock, vddd, gates, codes, launches, period)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None

    # read an eighth of a period before the edge that captures the next code, because the clock
    # tree kicks the output some 50 to 100 ps ahead of that edge
    reads = capture.edges[repeat * np.arange(1, CODES + 1)] - period / 8

    levels = np.interp(reads, t, vdiff)
    read_gates = [np.interp(reads, t, gate) for gate in gates]
    try:
        check_rails(read_gates, np.interp(reads, t, vddd), range(CODES),
                    lambda column: f"at code {column} (read at {reads[column]:.6g} s)")
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None

    step = abs(levels[-1] - levels[0]) / (CODES - 1)
    if step == 0:
        raise ValueError(f"{path}: the output does not move from code 0 to code 63")
    motion = np.empty(CODES)
    for code, end in enumerate(reads):
        begin = end - period / 8
        if begin < t[0]:
            raise ValueError(f"{path}: the read window of code {code} starts before the record")
        inside = t[(t > begin) & (t < end)]
        window = np.interp(np.concatenate((np.linspace(begin, end, 33), inside)), t, vdiff)
        motion[code] = (window.max() - window.min()) / step
    if strict and motion.max() > limit:
        code = int(np.argmax(motion))
        raise ValueError(
            f"{path}: code {code} still moves by {motion[code]:.3g} LSB over the eighth of a period "
            f"before it is read, more than {limit:g} LSB, so its level has not settled")

    values = {name: np.interp(reads, t, wave) for name, wave in zip(names, extra)}
    return Staircase(levels, values, np.array(read_gates), motion, reads, repeat, capture)

#!/usr/bin/env python3
import os

import numpy as np

from postcommon import Parser, finite, folder, positive, run, single_plot, transient
from rawfile import vector
from switching import code_list, crossings, pair_crossings, switching_steps

PINS = [f"t{k}" for k in range(1, 8)] + ["b2", "b1", "b0"]
CODE_PINS = ["d5", "d4", "d3", "d2", "d1", "d0"]
CELLS = range(1, 11)


def moves(t, v, vddd):
    """(start, middle, settled) of every full swing of a latch pin: start and settled at 10 and 90
    percent of VDDD, middle at 50 percent."""
    found = []
    for direction in (1, -1):
        low, high = (0.1, 0.9) if direction > 0 else (0.9, 0.1)
        for middle in crossings(t, v - 0.5 * vddd, 0.0, direction):
            starts = crossings(t, v - low * vddd, 0.0, direction)
            ends = crossings(t, v - high * vddd, 0.0, direction)
            before, after = starts[starts <= middle], ends[ends >= middle]
            if not before.size or not after.size:
                raise ValueError(f"a pin edge at {middle:.6g} s does not swing from rail to rail")
            found.append((float(before[-1]), float(middle), float(after[0])))
    return sorted(found)


def first_after(edges, time, limit, what):
    later = edges[(edges > time) & (edges <= time + limit)]
    if not later.size:
        raise ValueError(f"no {what} within {limit:.6g} s after {time:.6g} s")
    return float(later[0])


def closings(t, ck, ckb, vtn, vtp, rising, period):
    """(first, last) instant at which the master's clocked devices turn off for each CK rising
    edge: the nmos on CKB when CKB falls through the nmos threshold, the pmos on CK when CK rises
    through VDDD less the pmos threshold (vtp is that node)."""
    nmos = crossings(t, ckb - vtn, 0.0, -1)
    pmos = crossings(t, ck - vtp, 0.0, 1)
    found = []
    for edge in rising:
        near = [side[np.abs(side - edge) < period / 4] for side in (nmos, pmos)]
        if not all(side.size == 1 for side in near):
            raise ValueError(f"CK rising at {edge:.6g} s has no single nmos and pmos turn-off near it")
        found.append((min(near[0][0], near[1][0]), max(near[0][0], near[1][0])))
    return np.array(found)


def pin_capacitance(t, drive, pin, swing, period, launch):
    """Charge drawn through the 50 ohm source over each edge of the drive, over the swing, as
    the mean of the rising and falling edges."""
    current = (drive - pin) / 50.0
    charges = {1: [], -1: []}
    for direction in (1, -1):
        for edge in crossings(t, drive - 0.5 * swing, 0.0, direction):
            start, stop = edge - 0.05 * period, edge + 0.4 * period
            if start < t[0] or stop > t[-1]:
                continue
            inside = (t > start) & (t < stop)
            times = np.concatenate(([start], t[inside], [stop]))
            charges[direction].append(abs(np.trapezoid(np.interp(times, t, current), times)))
    if not charges[1] or not charges[-1]:
        raise ValueError(f"the pin has no complete rising and falling edge (launch {launch:.6g} s)")
    return (np.mean(charges[1]) + np.mean(charges[-1])) / (2 * swing)


def margins(path, launch, period, codes):
    plot = single_plot(path)
    names = ["time", "clk", "vddd", "vtn", "vtp"] + CODE_PINS
    names += [f"xdut.{pin}" for pin in PINS]
    names += [f"xdut.ck{k}" for k in CELLS] + [f"xdut.ckb{k}" for k in CELLS]
    names += [f"xdut.sw{k}" for k in CELLS] + [f"xdut.swb{k}" for k in CELLS]
    t, clk, vddd, vtn, vtp, *waves = transient(plot, names)
    code_pins, waves = waves[:6], waves[6:]
    pins, waves = waves[:10], waves[10:]
    clocks, complements, waves = waves[:10], waves[10:20], waves[20:]
    switches, switches_b = waves[:10], waves[10:]
    level = 0.5 * vddd

    # the capture edge of code k is the CK rising edge that follows CLK falling in its period
    clk_rise = crossings(t, clk - level, 0.0, 1)
    clk_fall = crossings(t, clk - level, 0.0, -1)
    # codes up to the last one that moves a cell, since the record may end before the others are taken
    moved = [step + 1 for cell in range(10) for step, _ in switching_steps(codes, cell)]
    if not moved:
        raise ValueError(f"the codes {codes} switch no cell")
    count = 1 + max(moved)
    rises = [first_after(clk_rise, k * period - period / 4, period / 2, f"rising CLK edge of code {k}")
             for k in range(count)]
    falls = [first_after(clk_fall, rise, period, f"falling CLK edge of code {k}")
             for k, rise in enumerate(rises)]

    insertion, hold, setup, paths, switching = [], [], [], [], []
    for cell in range(10):
        # CK starts high from the operating point, so its k-th rising edge follows the k-th falling
        # edge of CLK, even where the insertion is longer than a period at 2 GS/s
        rising = crossings(t, clocks[cell] - level, 0.0, 1)
        if rising.size < count or rising[0] <= falls[0]:
            raise ValueError(f"{path}: CK at cell {cell + 1} rises {rising.size} times, first at "
                             f"{rising[0] if rising.size else float('nan'):.6g} s, for {count} codes")
        captures = rising[:count]
        delays = captures - np.array(falls)
        if np.ptp(delays) > period / 4:
            raise ValueError(f"{path}: the insertion at cell {cell + 1} moves from {delays.min():.6g} s "
                             f"to {delays.max():.6g} s over the run")
        insertion += list(captures - np.array(falls))
        close = closings(t, clocks[cell], complements[cell], vtn, vtp, captures, period)

        steps = switching_steps(codes, cell)
        name = PINS[cell].upper()
        found = moves(t, pins[cell], vddd)
        if len(found) != len(steps):
            raise ValueError(f"{path}: {name} moved {len(found)} times, the codes ask for {len(steps)}")
        for (step, _), (start, middle, settled) in zip(steps, found):
            code = step + 1
            launched = rises[code] - rises[0] + launch
            pin_edges = [c for wave in code_pins for direction in (1, -1)
                         for c in crossings(t, wave - level, 0.0, direction) if launched <= c < launched + period]
            if not pin_edges:
                raise ValueError(f"{path}: {name} moves at {middle:.6g} s with no D pin moving in the period before it")
            paths.append(middle - min(pin_edges))
            setup.append(close[code][0] - settled)
            hold.append(start - close[code - 1][1])

        # the cell must take each code at its own capture edge and at no other
        # crossings before the capture of code 1 are the start from the operating point
        if steps and steps[0][0] < 1:
            raise ValueError(f"the codes must start with two equal codes, cell {cell + 1} switches at step 0")
        events = pair_crossings(t, switches[cell], switches_b[cell])
        events = [(time, direction) for time, direction in events if time > captures[1]]
        if [direction for _, direction in events] != [direction for _, direction in steps]:
            raise ValueError(f"{path}: cell {cell + 1} switched {[d for _, d in events]}, "
                             f"the codes ask for {[d for _, d in steps]}")
        for (step, _), (time, _) in zip(steps, events):
            edge = captures[step + 1]
            if not edge < time < edge + period:
                raise ValueError(f"{path}: cell {cell + 1} switches at {time:.6g} s, not within a period "
                                 f"after its capture edge at {edge:.6g} s, so it took the code at another edge")
            switching.append(time - edge)
    if not paths:
        raise ValueError(f"{path}: no latch pin moved")
    return t, plot, np.array(insertion), np.array(hold), np.array(setup), np.array(paths), np.array(switching)


def main(argv):
    parser = Parser("hold and setup margins at the master latch pins at 1 and 2 GS/s, data paths, "
                    "clock insertion and pin capacitance")
    parser.add_argument("--fs", type=positive, default=1e9, help="sample rate (Hz)")
    parser.add_argument("--fs-2g", type=positive, default=2e9, help="sample rate of the second pair of runs (Hz)")
    parser.add_argument("--hold-launch", type=finite, required=True, help="launch after the rising edge, hold run (s)")
    parser.add_argument("--setup-launch", type=finite, required=True, help="launch after the rising edge, setup run (s)")
    parser.add_argument("--hold-launch-2g", type=finite, required=True, help="the same at the second rate (s)")
    parser.add_argument("--setup-launch-2g", type=finite, required=True, help="the same at the second rate (s)")
    parser.add_argument("--codes", type=code_list, required=True, help="the deck's codes, one a period")
    arguments = parser.parse_args(argv)
    directory = folder(arguments)
    period, period_2g = 1.0 / arguments.fs, 1.0 / arguments.fs_2g

    def measure(name, launch, rate_period):
        return margins(os.path.join(directory, name), launch, rate_period, arguments.codes)

    _, _, insertion, hold, _, paths, _ = measure("timing_hold.raw", arguments.hold_launch, period)
    t, plot, _, _, setup, _, late = measure("timing_setup.raw", arguments.setup_launch, period)
    _, _, _, hold_2g, _, _, _ = measure("timing_hold_2g.raw", arguments.hold_launch_2g, period_2g)
    _, _, _, _, setup_2g, _, late_2g = measure("timing_setup_2g.raw", arguments.setup_launch_2g, period_2g)

    # pin capacitance from the 1 GS/s setup run
    def wave(name):
        return np.real(vector(plot, name))

    vddd = float(np.median(wave("vddd")))
    d_pins = [pin_capacitance(t, wave(f"{pin}drive"), wave(pin), vddd, period, arguments.setup_launch)
              for pin in CODE_PINS]
    clk_pin = pin_capacitance(t, wave("clkdrive"), wave("clk"), vddd, period, 0.0)

    return [
        ("hold_margin_ps", float(hold.min()) * 1e12),
        ("setup_margin_ps", float(setup.min()) * 1e12),
        ("hold_margin_2g_ps", float(hold_2g.min()) * 1e12),
        ("setup_margin_2g_ps", float(setup_2g.min()) * 1e12),
        ("insertion_ps", float(insertion.max()) * 1e12),
        ("insertion_min_ps", float(insertion.min()) * 1e12),
        ("path_min_ps", float(paths.min()) * 1e12),
        ("path_max_ps", float(paths.max()) * 1e12),
        ("spread_ps", float(paths.max() - paths.min()) * 1e12),
        ("insertion_margin_ps", float(insertion.min() - paths.max()) * 1e12),
        ("setup_ck_to_switch_ps", float(late.max()) * 1e12),
        ("setup_ck_to_switch_2g_ps", float(late_2g.max()) * 1e12),
        ("d_pin_ff", float(max(d_pins)) * 1e15),
        ("clk_pin_ff", float(clk_pin) * 1e15),
    ]


if __name__ == "__main__":
    run(main)

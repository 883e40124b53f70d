#!/usr/bin/env python3
import os

import numpy as np

from postcommon import Parser, finite, folder, positive, run, single_plot, transient
from switching import code_list, crossings, switching_steps

PINS = [f"t{k}" for k in range(1, 8)] + ["b2", "b1", "b0"]
CODE_PINS = ["d5", "d4", "d3", "d2", "d1", "d0"]


def moves(t, v, vddd):
    """(start, middle, settled) of every full swing of a latch pin: start and settled at 10 and 90
    percent of VDDD, middle at 50 percent."""
    found = []
    for direction in (1, -1):
        low, high = (0.1, 0.9) if direction > 0 else (0.9, 0.1)
        for middle in crossings(t, v, 0.5 * vddd, direction):
            starts = crossings(t, v, low * vddd, direction)
            ends = crossings(t, v, high * vddd, direction)
            before, after = starts[starts <= middle], ends[ends >= middle]
            if not before.size or not after.size:
                raise ValueError(f"a pin edge at {middle:.6g} s does not swing from rail to rail")
            found.append((float(before[-1]), float(middle), float(after[0])))
    return sorted(found)


def first_after(edges, time, what):
    later = edges[edges > time]
    if not later.size:
        raise ValueError(f"no {what} after {time:.6g} s")
    return float(later[0])


def margins(path, launch, period, codes_launched):
    names = ["time", "clk", "vddd"] + CODE_PINS + [f"{pin}{side}" for pin in PINS for side in ("", "b")]
    names += [f"ck{k}" for k in range(1, 11)]
    t, clk, vddd, *waves = transient(single_plot(path), names)
    code_pins = waves[:6]
    pins = waves[6:26]
    clocks = waves[26:]
    level = vddd / 2

    clk_rise = crossings(t, clk, level, 1)
    if clk_rise.size < 3:
        raise ValueError(f"{path}: the clock pin rises {clk_rise.size} times")
    insertion = []
    hold, setup, paths = [], [], []
    for cell in range(10):
        close = crossings(t, clocks[cell], level, -1)
        opening = crossings(t, clocks[cell], level, 1)
        for edge in clk_rise[:-1]:
            insertion.append(first_after(close, edge, "latch closing") - edge)
        wanted = len(switching_steps(codes_launched, cell))
        for side in range(2):
            found = moves(t, pins[2 * cell + side], vddd)
            if len(found) != wanted:
                name = PINS[cell] + ("b" if side else "")
                raise ValueError(f"{path}: {name} moved {len(found)} times, the codes ask for {wanted}")
            for start, middle, settled in found:
                # the launch and clock edge of the code that made this move
                cycle = np.floor((start - launch) / period + 1e-9)
                launched = launch + cycle * period
                edge = clk_rise[np.argmin(np.abs(clk_rise - (launched - launch)))]
                if abs(edge - (launched - launch)) > period / 4:
                    raise ValueError(f"{path}: no rising edge of the clock pin near {launched - launch:.6g} s")
                pin_edges = [c for wave in code_pins for direction in (1, -1)
                             for c in crossings(t, wave, level, direction) if launched <= c < launched + period]
                if not pin_edges:
                    raise ValueError(f"{path}: latch pin moves at {middle:.6g} s with no code pin moving before it")
                paths.append(middle - min(pin_edges))
                hold.append(start - first_after(close, edge, "latch closing"))
                setup.append(first_after(opening, edge + period / 2, "latch opening") - settled)
    if not paths:
        raise ValueError(f"{path}: no latch pin moved")
    return np.array(insertion), np.array(hold), np.array(setup), np.array(paths)


def main(argv):
    parser = Parser("hold and setup margins at the latch pins, data paths and clock insertion")
    parser.add_argument("--fs", type=positive, default=1e9, help="sample rate (Hz)")
    parser.add_argument("--hold-launch", type=finite, required=True, help="launch after the rising edge, hold run (s)")
    parser.add_argument("--setup-launch", type=finite, required=True, help="launch after the rising edge, setup run (s)")
    parser.add_argument("--codes", type=code_list, required=True, help="the deck's codes, one a period")
    arguments = parser.parse_args(argv)
    directory = folder(arguments)
    period = 1.0 / arguments.fs

    insertion, hold, _, paths = margins(os.path.join(directory, "timing_hold.raw"), arguments.hold_launch, period,
                                     arguments.codes)
    _, _, setup, _ = margins(os.path.join(directory, "timing_setup.raw"), arguments.setup_launch, period,
                            arguments.codes)
    return [
        ("hold_margin_ps", float(hold.min()) * 1e12),
        ("setup_margin_ps", float(setup.min()) * 1e12),
        ("insertion_ps", float(insertion.max()) * 1e12),
        ("path_min_ps", float(paths.min()) * 1e12),
        ("path_max_ps", float(paths.max()) * 1e12),
        ("spread_ps", float(paths.max() - paths.min()) * 1e12),
    ]


if __name__ == "__main__":
    run(main)

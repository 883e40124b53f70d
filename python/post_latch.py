#!/usr/bin/env python3
import os

import numpy as np

from postcommon import Parser, folder, positive, run, single_plot, transient
from switching import WEIGHTS, code_list, crossings, group_skew, switch_delays, switching_steps


def high_phase(path, period):
    """CK's high time at every cell as a percentage of the period, each period after the first
    nanosecond; CK must swing to within 10 percent of both rails in every period."""
    names = ["time", "vddd"] + [f"ck{cell}" for cell in range(1, 11)]
    t, vddd, *clocks = transient(single_plot(path), names)
    start = 1e-9
    phases = []
    for cell, clock in enumerate(clocks, 1):
        rises = crossings(t, clock - vddd / 2, 0.0, 1)
        falls = crossings(t, clock - vddd / 2, 0.0, -1)
        rises = rises[rises > start]
        if rises.size < 3:
            raise ValueError(f"{path}: CK at cell {cell} rises {rises.size} times after {start:.3g} s")
        for rise, following in zip(rises, rises[1:]):
            fall = falls[(falls > rise) & (falls < following)]
            if fall.size != 1:
                raise ValueError(f"{path}: CK at cell {cell} falls {fall.size} times between {rise:.6g} s and {following:.6g} s")
            inside = (t >= rise) & (t <= following)
            low, high = clock[inside].min(), clock[inside].max()
            rail = vddd[inside].mean()
            if low > 0.1 * rail or high < 0.9 * rail:
                raise ValueError(f"{path}: CK at cell {cell} swings from {low:.4g} to {high:.4g} V between "
                                 f"{rise:.6g} s and {following:.6g} s, not rail to rail (VDDD {rail:.4g} V)")
            phases.append(100 * (fall[0] - rise) / period)
    return np.array(phases)


def main(argv):
    parser = Parser("latch clock to switch-pair crossing, per cell and direction")
    parser.add_argument("--fs", type=positive, default=1e9, help="sample rate (Hz)")
    parser.add_argument("--fs-2g", type=positive, default=2e9, help="clock rate of the high-phase run (Hz)")
    parser.add_argument("--codes", type=code_list, required=True, help="the deck's codes, one a period")
    arguments = parser.parse_args(argv)
    path = os.path.join(folder(arguments), "latch.raw")
    plot = single_plot(path)
    period = 1.0 / arguments.fs

    names = ["time", "vddd"]
    for cell in range(1, 11):
        names += [f"ck{cell}", f"sw{cell}", f"swb{cell}"]
    t, vddd, *waves = transient(plot, names)

    # the cells settle from the operating point at the first rising edge of CK, and the codes
    # start with two equal ones, so the record is read from the second edge on
    rises = crossings(t, waves[0] - vddd / 2, 0.0, 1)
    if rises.size < 2:
        raise ValueError(f"{path}: CK at cell 1 rises {rises.size} times")
    if arguments.codes[0] != arguments.codes[1]:
        raise ValueError("the codes must start with two equal codes")
    keep = t > rises[1] - period / 4
    t, vddd, waves = t[keep], vddd[keep], [wave[keep] for wave in waves]

    moves = []
    for cell in range(10):
        clock, sw, swb = waves[3 * cell:3 * cell + 3]
        events = switch_delays(t, clock, vddd / 2, sw, swb, period)
        steps = switching_steps(arguments.codes, cell)
        found = [direction for direction, _ in events]
        wanted = [direction for _, direction in steps]
        if found != wanted:
            raise ValueError(f"{path}: cell {cell + 1} switched {found}, the codes ask for {wanted}")
        moves.append({step: (direction, delay) for (step, direction), (_, delay) in zip(steps, events)})

    every = np.array([delay for cell in moves for _, delay in cell.values()])

    # skew between the cells that switch on the same edge
    steps = sorted({step for cell in moves for step in cell})
    skew = max(np.ptp([cell[step][1] for cell in moves if step in cell]) for step in steps)
    on_off = max(abs(np.mean([d for s, d in cell.values() if s > 0]) - np.mean([d for s, d in cell.values() if s < 0]))
                 for cell in moves)

    # midscale: T2 and T6 against T4, B2, B1 and B0, up and down
    skews = []
    for pair in ((31, 32), (32, 31)):
        steps = [k for k, step in enumerate(zip(arguments.codes, arguments.codes[1:])) if step == pair]
        if not steps:
            raise ValueError(f"the codes hold no step from {pair[0]} to {pair[1]}")
        for k in steps:
            group = {cell: moves[cell][k] for cell in range(10) if k in moves[cell]}
            on = [cell for cell, (direction, _) in group.items() if direction > 0]
            off = [cell for cell, (direction, _) in group.items() if direction < 0]
            skews.append(abs(group_skew([group[c][1] for c in on], [WEIGHTS[c] for c in on],
                                        [group[c][1] for c in off], [WEIGHTS[c] for c in off])))

    high = high_phase(os.path.join(folder(arguments), "latch_2g.raw"), 1.0 / arguments.fs_2g)

    return [
        ("ck_to_switch_ps", float(every.max()) * 1e12),
        ("ck_to_switch_min_ps", float(every.min()) * 1e12),
        ("cell_skew_ps", float(skew) * 1e12),
        ("delay_spread_ps", float(every.max() - every.min()) * 1e12),
        ("on_off_ps", float(on_off) * 1e12),
        ("group_skew_ps", float(max(skews)) * 1e12),
        ("ck_high_2g_pct", float(high[np.argmax(np.abs(high - 50))])),
        ("ck_high_2g_min_pct", float(high.min())),
        ("ck_high_2g_max_pct", float(high.max())),
    ]


if __name__ == "__main__":
    run(main)

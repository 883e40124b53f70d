#!/usr/bin/env python3
import os

import numpy as np

from glitch import equivalent_start, glitch_impulse, switching_cells, switching_instant, time_constant
from postcommon import Parser, finite, first_edge_after, folder, positive, run, single_plot, transient
from settling import rising_edges
from switching import code_list

GLITCH_CODES = (31, 32)


def window(edges, launch, period, what):
    opening = first_edge_after(edges, launch, period, f"the {what} launch")
    closing = first_edge_after(edges, opening, 1.5 * period, f"the {what} opening")
    if closing < opening + 0.5 * period:
        raise ValueError(
            f"latch clock opens again {closing - opening:.4g} s after the {what} opening, "
            f"expected about one period")
    return opening, closing


def main(argv):
    parser = Parser("glitch impulse of the 31-to-32 step against a reference anchored at the switching instant")
    parser.add_argument("--fs", type=positive, default=1e9, help="sample rate (Hz)")
    parser.add_argument("--step-launch", type=finite, required=True, help="launch of the 0-to-63 step (s)")
    parser.add_argument("--cell-launch", type=finite, required=True, help="launch of the one-cell step (s)")
    parser.add_argument("--cell-codes", type=code_list, required=True,
                        help="codes before and after the one-cell step, as 23,31")
    parser.add_argument("--glitch-launch", type=finite, required=True, help="launch of the 31-to-32 step (s)")
    arguments = parser.parse_args(argv)
    if len(arguments.cell_codes) != 2:
        raise ValueError(f"--cell-codes needs two codes, not {len(arguments.cell_codes)}")
    single = switching_cells(*arguments.cell_codes)
    if len(single) != 1:
        raise ValueError(
            f"the step {arguments.cell_codes[0]} to {arguments.cell_codes[1]} switches "
            f"{len(single)} cells, not one")
    group = switching_cells(*GLITCH_CODES)

    path = os.path.join(folder(arguments), "glitch.raw")
    cells = sorted({cell for cell, _ in single + group})
    names = [f"{side}{cell}" for cell in cells for side in ("sw", "swb")]
    t, vdiff, clock, vddd, *switches = transient(single_plot(path), ["time", "vdiff", "ck", "vddd", *names])
    gates = {cell: (switches[2 * k], switches[2 * k + 1]) for k, cell in enumerate(cells)}
    period = 1.0 / arguments.fs
    edges = rising_edges(t, clock, vddd / 2)

    step_open = first_edge_after(edges, arguments.step_launch, period, "the 0-to-63 launch")
    tau = time_constant(t, vdiff, step_open, step_open + period)

    # delay from a switch-pair crossing to the start of the equivalent single-pole step
    cell_open, cell_close = window(edges, arguments.cell_launch, period, "one-cell")
    v_start, v_end = np.interp([cell_open, cell_close], t, vdiff)
    crossing = switching_instant(t, gates, single, cell_open, cell_close)
    delay = equivalent_start(t, vdiff, v_start, v_end, tau, cell_open, cell_close) - crossing

    glitch_open, glitch_close = window(edges, arguments.glitch_launch, period, "31-to-32")
    v_start, v_end = np.interp([glitch_open, glitch_close], t, vdiff)
    anchor = switching_instant(t, gates, group, glitch_open, glitch_close) + delay
    impulse = glitch_impulse(t, vdiff, v_start, v_end, tau, anchor, glitch_open, glitch_close)

    return [
        ("impulse_pvs", impulse * 1e12),
        ("tau_ps", tau * 1e12),
        ("anchor_delay_ps", delay * 1e12),
    ]


if __name__ == "__main__":
    run(main)

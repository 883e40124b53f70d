#!/usr/bin/env python3
import os

import numpy as np

from glitch import glitch_impulse, time_constant
from postcommon import Parser, finite, first_edge_after, folder, positive, run, single_plot, transient
from settling import rising_edges


def main(argv):
    parser = Parser("glitch impulse of the 31-to-32 step and the output time constant")
    parser.add_argument("--fs", type=positive, default=1e9, help="sample rate (Hz)")
    parser.add_argument("--step-launch", type=finite, required=True, help="launch of the 0-to-63 step (s)")
    parser.add_argument("--glitch-launch", type=finite, required=True, help="launch of the 31-to-32 step (s)")
    arguments = parser.parse_args(argv)

    path = os.path.join(folder(arguments), "glitch.raw")
    t, vdiff, clock, vddd = transient(single_plot(path), ["time", "vdiff", "ck", "vddd"])
    period = 1.0 / arguments.fs
    edges = rising_edges(t, clock, vddd / 2)

    step_open = first_edge_after(edges, arguments.step_launch, period, "the 0-to-63 launch")
    tau = time_constant(t, vdiff, step_open, step_open + period)

    glitch_open = first_edge_after(edges, arguments.glitch_launch, period, "the 31-to-32 launch")
    next_open = first_edge_after(edges, glitch_open, 1.5 * period, "the 31-to-32 opening")
    if next_open < glitch_open + 0.5 * period:
        raise ValueError(
            f"{path}: latch clock opens again {next_open - glitch_open:.4g} s after "
            f"the 31-to-32 opening, expected about one period")
    v_start, v_end = np.interp([glitch_open, next_open], t, vdiff)
    impulse = glitch_impulse(t, vdiff, v_start, v_end, tau, glitch_open, next_open)

    return [
        ("impulse_pvs", impulse * 1e12),
        ("tau_ps", tau * 1e12),
    ]


if __name__ == "__main__":
    run(main)

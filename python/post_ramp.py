#!/usr/bin/env python3
import os

import numpy as np

from postcommon import (Parser, finite, first_edge_after, folder, positive, run,
                        single_plot, static_staircase, transient)
from settling import rising_edges, settle_errors

CODES = list(range(64)) + list(range(63, -1, -1))


def main(argv):
    parser = Parser("worst settling error of the up-down ramp against the static levels")
    parser.add_argument("--fs", type=positive, default=1e9, help="sample rate (Hz)")
    parser.add_argument("--launch0", type=finite, required=True, help="launch time of the first code (s)")
    parser.add_argument("--hold", type=positive, default=4e-9, help="hold of each code of the static staircase (s)")
    parser.add_argument("--launch", type=finite, default=150e-12, help="launch of code 0 of the staircase (s)")
    arguments = parser.parse_args(argv)
    directory = folder(arguments)

    (levels,) = static_staircase(os.path.join(directory, "ramp_static.raw"), ["vdiff"],
                                 arguments.hold, arguments.launch)
    path = os.path.join(directory, "ramp.raw")
    t, vdiff, clock, vddd = transient(single_plot(path), ["time", "vdiff", "ck", "vddd"])

    period = 1.0 / arguments.fs
    edges = rising_edges(t, clock, vddd / 2)
    opens = []
    for index in range(len(CODES)):
        launch = arguments.launch0 + index * period
        opens.append(first_edge_after(edges, launch, period, f"the launch of code index {index}"))

    errors = settle_errors(t, vdiff, np.array(opens), period, np.array(CODES), levels)
    index = int(np.argmax(errors))
    return [
        ("settle_error_lsb", float(errors[index])),
        ("settle_worst_code", CODES[index]),
        ("settle_worst_index", index),
    ]


if __name__ == "__main__":
    run(main)

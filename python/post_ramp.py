#!/usr/bin/env python3
import os

import numpy as np

from postcommon import Parser, finite, folder, positive, run, single_plot, transient
from settling import settle_errors
from staircase import GATES, capture_edges, next_edges, read_staircase

CODES = list(range(64)) + list(range(63, -1, -1))


def measure(directory, period, launch0, launch):
    """The ramp record, its capture edges, the static levels and each code's settling error."""
    static = read_staircase(os.path.join(directory, "ramp_static.raw"), [], launch, period)

    path = os.path.join(directory, "ramp.raw")
    t, vdiff, clock, vddd, *gates = transient(single_plot(path), ["time", "vdiff", "ck", "vddd"] + GATES)
    launches = launch0 + period * np.arange(len(CODES))
    try:
        capture = capture_edges(t, clock, vddd, gates, CODES, launches, period)
        closes = next_edges(capture, period)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None

    errors = settle_errors(t, vdiff, capture.edges, period, np.array(CODES), static.levels, closes)
    return t, vdiff, capture, static, errors


def main(argv):
    parser = Parser("worst settling error of the up-down ramp against the static levels")
    parser.add_argument("--fs", type=positive, default=1e9, help="sample rate (Hz)")
    parser.add_argument("--launch0", type=finite, required=True, help="launch time of the first code (s)")
    parser.add_argument("--launch", type=finite, default=150e-12, help="launch of code 0 of the staircase (s)")
    arguments = parser.parse_args(argv)
    _, _, capture, static, errors = measure(folder(arguments), 1.0 / arguments.fs, arguments.launch0,
                                            arguments.launch)
    index = int(np.argmax(errors))
    return [
        ("settle_error_lsb", float(errors[index])),
        ("settle_worst_code", CODES[index]),
        ("settle_worst_index", index),
        ("latency_ps", capture.latency * 1e12),
        ("static_latency_ps", static.capture.latency * 1e12),
        ("static_hold_periods", static.periods),
    ]


if __name__ == "__main__":
    run(main)

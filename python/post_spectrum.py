#!/usr/bin/env python3
import os

import numpy as np

from postcommon import Parser, count, folder, positive, run, single_plot, transient
from spectrum import resample, sfdr


def mean_over(t, values, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return np.trapezoid(np.interp(times, t, values), times) / (stop - start)


def main(argv):
    parser = Parser("SFDR and supply power of the coherent tone")
    parser.add_argument("--fs", type=positive, default=1e9, help="sample rate (Hz)")
    parser.add_argument("--bin", type=count, default=61, help="tone bin")
    parser.add_argument("--periods", type=count, default=128, help="measured sample periods")
    parser.add_argument("--skip", type=count, default=8, help="sample periods left to settle")
    parser.add_argument("--points", type=count, default=32, help="resampled points a period")
    arguments = parser.parse_args(argv)
    if arguments.periods < 4 or arguments.points < 2 or arguments.bin < 1:
        raise ValueError("need --periods of at least 4, --points of at least 2 and --bin of at least 1")

    path = os.path.join(folder(arguments), "spectrum.raw")
    t, vdiff, vdda, vddd = transient(single_plot(path), ["time", "vdiff", "power_vdda", "power_vddd"])

    period = 1.0 / arguments.fs
    start = arguments.skip * period
    stop = start + arguments.periods * period
    samples = resample(t, vdiff, start, period, arguments.periods, arguments.points)
    result = sfdr(samples, arguments.periods, arguments.bin)

    supplies = {}
    for name, power in (("VDDA", vdda), ("VDDD", vddd)):
        supplies[name] = mean_over(t, power, start, stop)
        if not supplies[name] > 0:
            raise ValueError(f"{path}: mean power of {name} is {supplies[name]:.6g} W, expected a positive figure")

    return [
        ("sfdr_db", result.sfdr_db),
        ("fundamental_v", result.fundamental),
        ("spur_bin", result.spur_bin),
        ("power_mw", (supplies["VDDA"] + supplies["VDDD"]) * 1e3),
        ("power_vdda_mw", supplies["VDDA"] * 1e3),
        ("power_vddd_mw", supplies["VDDD"] * 1e3),
    ]


if __name__ == "__main__":
    run(main)

#!/usr/bin/env python3
import os

from linearity import inl_dnl, worst
from postcommon import Parser, finite, folder, positive, run
from staircase import read_staircase

FULLSCALE = 2.0e-3


def main(argv):
    parser = Parser("INL, DNL and full-scale current of the 64-code static staircase")
    parser.add_argument("--fs", type=positive, default=1e9, help="clock rate (Hz)")
    parser.add_argument("--launch", type=finite, default=150e-12, help="launch time of code 0 (s)")
    arguments = parser.parse_args(argv)
    directory = folder(arguments)

    # motion at the end of a hold is a figure with its own row here, so that a circuit too broken to
    # settle still reports its full-scale current
    path = os.path.join(directory, "static.raw")
    staircase = read_staircase(path, ["iarray"], arguments.launch, 1 / arguments.fs, strict=False)
    vdiff, iarray = staircase.levels, staircase.values["iarray"]

    # start-up guard
    if not iarray[63] >= 0.9 * FULLSCALE:
        raise ValueError(
            f"{path}: the array carries {iarray[63] * 1e3:.4g} mA at code 63, under 90 percent "
            f"of {FULLSCALE * 1e3:.3g} mA, so the bias has not fully started")

    # sign check, since an inverted decoder passes INL and DNL
    if not vdiff[63] > vdiff[0]:
        raise ValueError(
            f"{path}: vdiff does not rise from code 0 ({vdiff[0]:.6g} V) "
            f"to code 63 ({vdiff[63]:.6g} V)")

    inl, dnl, lsb = inl_dnl(vdiff)
    inl_code, inl_value = worst(inl)
    dnl_code, dnl_value = worst(dnl)
    return [
        ("inl_max_lsb", abs(inl_value)),
        ("dnl_max_lsb", abs(dnl_value)),
        ("fullscale_ma", iarray[63] * 1e3),
        ("lsb_mv", lsb * 1e3),
        ("dnl_worst_code", dnl_code),
        ("inl_worst_code", inl_code),
        ("hold_motion_lsb", float(staircase.motion.max())),
        ("hold_periods", staircase.periods),
        ("latency_ps", staircase.capture.latency * 1e12),
        ("switch_delay_ps", float(staircase.capture.delays.max()) * 1e12),
    ]


if __name__ == "__main__":
    run(main)

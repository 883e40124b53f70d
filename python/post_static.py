#!/usr/bin/env python3
import os

import numpy as np

from linearity import inl_dnl, worst
from postcommon import Parser, finite, folder, positive, run, static_staircase
from switching import cell_states

GATES = [f"gate{k}" for k in range(1, 21)]


def main(argv):
    parser = Parser("INL, DNL and full-scale current of the 64-code static staircase")
    parser.add_argument("--hold", type=positive, default=4e-9, help="time each code is held (s)")
    parser.add_argument("--launch", type=finite, default=150e-12, help="launch time of code 0 (s)")
    arguments = parser.parse_args(argv)
    path = os.path.join(folder(arguments), "static.raw")
    names = ["vdiff", "iarray", "vddd"] + GATES
    # motion at the end of a hold is a figure with its own row here, so that a circuit too broken to
    # settle still reports its full-scale current
    vdiff, iarray, vddd, *gates, motion = static_staircase(path, names, arguments.hold, arguments.launch,
                                                           strict=False)

    # every switch gate must sit near a rail, because a latch left half-way
    # by the starting operating point would otherwise pass unseen
    for name, gate in zip(GATES, gates):
        middle = (gate >= 0.1 * vddd) & (gate <= 0.9 * vddd)
        if np.any(middle):
            code = int(np.flatnonzero(middle)[0])
            raise ValueError(
                f"{path}: {name} is at {gate[code]:.4g} V at code {code}, "
                f"not within 10 percent of a rail (VDDD {vddd[code]:.4g} V)")

    # the decoder map, since a wrong cell passes the rail check
    for code in range(64):
        for cell, state in enumerate(cell_states(code)):
            sw, swb = gates[2 * cell][code], gates[2 * cell + 1][code]
            if (sw > swb) != bool(state):
                raise ValueError(
                    f"{path}: cell {cell + 1} is {'off' if state else 'on'} at code {code} "
                    f"(SW {sw:.4g} V, SWB {swb:.4g} V), the decoder map has it {'on' if state else 'off'}")

    # a bias that did not start leaves a dead array, which a failed operating point can do
    if not iarray[63] > 0.2e-3:
        raise ValueError(
            f"{path}: the array carries {iarray[63] * 1e3:.4g} mA at code 63, "
            f"so the bias has not started")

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
        ("hold_motion_lsb", motion),
    ]


if __name__ == "__main__":
    run(main)

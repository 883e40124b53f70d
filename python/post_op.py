#!/usr/bin/env python3
from postcommon import Parser, folder, run


def main(argv):
    parser = Parser("the deck's operating point converged, with no fallback to a transient one")
    arguments = parser.parse_args(argv)

    # folder() fails on a missing or empty log, an ngspice error and a fallen-back operating point
    folder(arguments)
    return [("op_converged", 1)]


if __name__ == "__main__":
    run(main)

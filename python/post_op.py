#!/usr/bin/env python3
import os

from postcommon import Parser, check_log, folder, run


def main(argv):
    parser = Parser("the deck's operating point converged, with no fallback to a transient one")
    arguments = parser.parse_args(argv)
    path = os.path.join(folder(arguments), "run.log")
    with open(path) as stream:
        text = stream.read()

    # an empty or cut log would pass the checks below
    if "Doing analysis" not in text:
        raise ValueError(f"{path}: ngspice ran no analysis")
    check_log(text, path)
    return [("op_converged", 1)]


if __name__ == "__main__":
    run(main)

import argparse
import math
import os
import re
import sys

import numpy as np

from rawfile import read_raw, vector


class UsageError(ValueError):
    pass


class SimulationError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def __init__(self, description):
        super().__init__(description=description)
        self.add_argument("--dir", help="folder of the raw files (default: $SIGNOFF_DIR)")

    def error(self, message):
        raise UsageError(message)


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive number")
    return value


def count(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is negative")
    return value


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def folder(arguments):
    """The run's folder, once its ngspice log (run.log) shows a clean run."""
    path = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not path:
        raise UsageError("no folder given, set SIGNOFF_DIR or pass --dir")
    if not os.path.isdir(path):
        raise UsageError(f"folder {path} does not exist")
    check_run(os.path.join(path, "run.log"))
    return path


def single_plot(path):
    plots = read_raw(path)
    if len(plots) != 1:
        raise ValueError(f"{path}: holds {len(plots)} plots, expected exactly one")
    return plots[0]


def transient(plot, names):
    vectors = [np.real(vector(plot, name)) for name in names]
    if np.any(np.diff(vectors[0]) <= 0):
        raise ValueError(f"{plot.path}: time is not increasing")
    return vectors


def static_staircase(path, names, hold, launch, strict=True):
    """Per-code values of a staircase run: code k is launched at launch + k * hold and
    read at the end of its hold, just before the next code is launched. With strict false the
    largest motion over the last eighth of a hold (LSB) is returned after the values instead of
    failing the run, for a bench that judges it as a figure."""
    plot = single_plot(path)
    time, vdiff = transient(plot, ["time", "vdiff"])
    ends = launch + hold * np.arange(1, 65)
    slack = 1e-6 * hold
    if time[0] > launch or time[-1] < ends[-1] - slack:
        raise ValueError(
            f"{path}: the record from {time[0]:.6g} s to {time[-1]:.6g} s does not cover "
            f"the 64 holds up to {ends[-1]:.6g} s")
    values = [np.interp(ends, time, np.real(vector(plot, name))) for name in names]

    # a level still moving over the last eighth of its hold is no static level. with the output's
    # time constant near 110 ps at ss_hot, 0.02 LSB of motion there leaves about 0.005 LSB to go
    levels = np.interp(ends, time, vdiff)
    earlier = np.interp(ends - hold / 8, time, vdiff)
    step = abs(levels[-1] - levels[0]) / 63
    drift = np.abs(levels - earlier)
    if step == 0:
        raise ValueError(f"{path}: the output does not move from code 0 to code 63")
    if not strict:
        return values + [float(drift.max() / step)]
    if np.any(drift > 0.02 * step):
        code = int(np.argmax(drift))
        raise ValueError(
            f"{path}: code {code} still moves by {drift[code] / step:.3g} LSB "
            f"over the last eighth of its hold, so the hold of {hold:.6g} s is too short")
    return values


def first_edge_after(edges, time, limit, what):
    later = edges[(edges > time) & (edges <= time + limit)]
    if not later.size:
        raise ValueError(f"no rising edge of the latch clock within {limit:.6g} s after {what} at {time:.6g} s")
    return float(later[0])


def report(figures):
    lines = []
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        elif math.isfinite(value):
            lines.append(f"{name} = {value:.6g}")
        else:
            raise ValueError(f"figure {name} is not finite ({value})")
    print("\n".join(lines))


def run(main):
    script = os.path.basename(sys.argv[0])
    try:
        figures = main(sys.argv[1:])
        report(figures)
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        if not isinstance(error, (ValueError, OSError)):
            message = f"{type(error).__name__}: {message}"
        print(f"{script}: error: {message}", file=sys.stderr)
        sys.exit(1)


# ngspice logs

# the cause first, since an aborted analysis is followed by errors of its own
FAILURES = (
    (re.compile(r"^.*timestep too small.*$", re.IGNORECASE | re.MULTILINE), "a time step too small"),
    (re.compile(r"^.*simulation\(s\) aborted.*$", re.IGNORECASE | re.MULTILINE), "an aborted analysis"),
    (re.compile(r"^\s*(?:fatal\s+)?error\b.*$", re.IGNORECASE | re.MULTILINE), "an error"),
)
FALLBACK = re.compile(r"^.*transient op (?:started|finished|failed).*$", re.IGNORECASE | re.MULTILINE)


def check_log(text, name, operating_point=True):
    """Fails on any ngspice error, and with operating_point on an operating point that fell back
    to a transient one, since ngspice goes on silently from there."""
    for pattern, what in FAILURES:
        match = pattern.search(text)
        if match:
            raise SimulationError(f"{name}: ngspice reports {what}: '{match.group(0).strip()}'")
    if operating_point:
        match = FALLBACK.search(text)
        if match:
            raise SimulationError(f"{name}: the operating point did not converge and fell back to "
                                  f"a transient one ('{match.group(0).strip()}')")


def check_run(path):
    """Fails unless the deck's log shows an analysis with no error and no fallen-back operating point."""
    try:
        with open(path, errors="replace") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise SimulationError(f"{path}: the ngspice log is missing, so the run can't be checked") from None
    if not text.strip():
        raise SimulationError(f"{path}: the ngspice log is empty, so ngspice ran no analysis")

    # a log cut short before the first analysis would pass the checks below
    if "Doing analysis" not in text:
        raise SimulationError(f"{path}: ngspice ran no analysis")
    check_log(text, path)

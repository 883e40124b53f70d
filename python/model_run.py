#!/usr/bin/env python3
import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

from linearity import inl_dnl, worst
from postcommon import report
from spectrum import resample, sfdr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "piadac.sv"), os.path.join(ROOT, "model", "piadac_tb.sv")]
BINARY = "piadac_tb.vvp"

UNITS = 63
CELLS = 10
CODES = 64

# the transistor spectrum bench's record
PERIODS = 136
SKIP = 8
MEASURED = 128
POINTS = 32
RECORD_POINTS = 64

# the step record, every picosecond of four periods
STEP_POINTS = 4001


class ModelError(RuntimeError):
    pass


@dataclass
class Params:
    vdda: float = 1.2
    vref: float = 1.0
    rload: tuple = (200.0, 200.0)
    tau: tuple = (60e-12, 60e-12)
    t_ins: float = 300e-12
    units: list = field(default_factory=lambda: [2.0e-3 / UNITS] * UNITS)
    cells: list = field(default_factory=lambda: [(150e-12, 150e-12, 0.0)] * CELLS)


def check_params(params):
    numbers = [params.vdda, params.vref, *params.rload, *params.tau, params.t_ins, *params.units]
    numbers += [value for cell in params.cells for value in cell]
    if len(params.rload) != 2 or len(params.tau) != 2:
        raise ValueError("rload and tau need one value for OUTP and one for OUTN")
    if len(params.units) != UNITS:
        raise ValueError(f"{len(params.units)} unit currents, expected {UNITS}")
    if len(params.cells) != CELLS or any(len(cell) != 3 for cell in params.cells):
        raise ValueError(f"expected {CELLS} cells of on delay, off delay and conductance")
    if not all(math.isfinite(value) for value in numbers):
        raise ValueError("a parameter is not finite")
    if not (params.vdda > 0 and params.vref > 0 and min(params.rload) > 0 and min(params.tau) > 0
            and params.t_ins > 0 and min(params.units) > 0):
        raise ValueError("vdda, vref, rload, tau, t_ins and every unit current must be positive")
    if any(min(on, off) <= 0 for on, off, _ in params.cells):
        raise ValueError("every cell delay must be positive")
    if any(g < 0 for _, _, g in params.cells):
        raise ValueError("a cell's output conductance is negative")


def format_params(params, comment=None):
    check_params(params)
    lines = []
    if comment:
        lines += [f"# {line}" for line in comment.splitlines()]
    lines += [
        f"vdda {params.vdda:.17g}",
        f"vref {params.vref:.17g}",
        f"rload {params.rload[0]:.17g} {params.rload[1]:.17g}",
        f"tau {params.tau[0]:.17g} {params.tau[1]:.17g}",
        f"t_ins {params.t_ins:.17g}",
    ]
    lines += [f"unit {n} {current:.17g}" for n, current in enumerate(params.units, 1)]
    lines += [f"cell {k} {on:.17g} {off:.17g} {g:.17g}" for k, (on, off, g) in enumerate(params.cells, 1)]
    return "\n".join(lines) + "\n"


def write_params(params, path, comment=None):
    text = format_params(params, comment)
    with open(path, "w") as handle:
        handle.write(text)


def read_params(path):
    """Strict reader of the model's parameter file, with the same rules as the model's own loader."""
    shapes = {"vdda": 1, "vref": 1, "rload": 2, "tau": 2, "t_ins": 1, "unit": 2, "cell": 4}
    found = {}
    units = {}
    cells = {}
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            words = text.split()
            if not words or words[0].startswith("#"):
                continue
            where = f"{path} line {number}"
            key = words[0]
            if key not in shapes:
                raise ValueError(f"{where}: unknown keyword '{key}'")
            if len(words) != shapes[key] + 1:
                raise ValueError(f"{where}: '{key}' takes {shapes[key]} values, got {len(words) - 1}")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise ValueError(f"{where}: '{text.strip()}' holds a value that is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{where}: '{text.strip()}' holds a non-finite value")

            if key in ("unit", "cell"):
                table, limit = (units, UNITS) if key == "unit" else (cells, CELLS)
                index = words[1]
                if not index.isdigit() or not 1 <= int(index) <= limit:
                    raise ValueError(f"{where}: {key} number '{index}' is outside 1 to {limit}")
                if int(index) in table:
                    raise ValueError(f"{where}: duplicated {key} {index}")
                table[int(index)] = values[1:]
            else:
                if key in found:
                    raise ValueError(f"{where}: duplicated {key}")
                found[key] = values

    for key in ("vdda", "vref", "rload", "tau", "t_ins"):
        if key not in found:
            raise ValueError(f"{path}: no {key} line")
        if min(found[key]) <= 0:
            raise ValueError(f"{path}: {key} must be positive, got {found[key]}")
    for key, table, limit in (("unit", units, UNITS), ("cell", cells, CELLS)):
        missing = sorted(set(range(1, limit + 1)) - set(table))
        if missing:
            raise ValueError(f"{path}: no line for {key} {missing[0]}")
    if min(values[0] for values in units.values()) <= 0:
        raise ValueError(f"{path}: every unit current must be positive")
    if min(min(values) for values in cells.values()) < 0:
        raise ValueError(f"{path}: cell delays and conductances must not be negative")
    return Params(
        vdda=found["vdda"][0],
        vref=found["vref"][0],
        rload=tuple(found["rload"]),
        tau=tuple(found["tau"]),
        t_ins=found["t_ins"][0],
        units=[units[n][0] for n in range(1, UNITS + 1)],
        cells=[tuple(cells[k]) for k in range(1, CELLS + 1)],
    )


def tools():
    """iverilog and the vvp beside it, since a vvp of another Icarus version refuses the compiled file."""
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise ModelError("iverilog is not installed or not on PATH")
    runner = os.path.join(os.path.dirname(compiler), "vvp")
    if not os.access(runner, os.X_OK):
        raise ModelError(f"no vvp beside {compiler}")
    return compiler, runner


def build(folder):
    """Compiles the model and its testbench into the folder, once, or again after a source changed."""
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, BINARY)
    if os.path.exists(binary) and os.path.getmtime(binary) >= max(os.path.getmtime(path) for path in SOURCES):
        return binary
    compiler, _ = tools()
    partial = binary + ".part"
    result = subprocess.run([compiler, "-g2012", "-o", partial] + SOURCES,
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(partial):
        raise ModelError(f"iverilog failed (exit {result.returncode}): {tail(result.stdout + result.stderr)}")
    os.replace(partial, binary)
    return binary


def tail(text, lines=6):
    kept = [line for line in text.strip().splitlines() if line.strip()]
    return " | ".join(kept[-lines:]) or "no output"


def simulate(folder, params, arguments, name, rows):
    """Runs the testbench and returns its table of rows x 3 values."""
    binary = build(folder)
    _, runner = tools()
    output = os.path.join(folder, name)
    if os.path.exists(output):
        os.remove(output)
    command = [runner, "-n", binary, f"+out={output}"] + arguments
    if params is not None:
        params = os.path.abspath(params)
        if not os.path.isfile(params):
            raise ModelError(f"parameter file {params} does not exist")
        command.append(f"+params={params}")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelError(f"model run failed (exit {result.returncode}): {tail(log)}")
    return read_table(output, rows)


def read_table(path, rows):
    if not os.path.isfile(path):
        raise ModelError(f"the model wrote no output file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[-1].strip() != "end":
        raise ModelError(f"{path} has no closing 'end' line, so the run stopped early")
    body = lines[:-1]
    if len(body) != rows:
        raise ModelError(f"{path} holds {len(body)} rows, expected {rows}")
    table = np.empty((rows, 3))
    for number, text in enumerate(body, 1):
        words = text.split()
        try:
            if len(words) != 3:
                raise ValueError
            table[number - 1] = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"{path} line {number}: cannot read '{text}' as three numbers") from None
        if not np.all(np.isfinite(table[number - 1])):
            raise ModelError(f"{path} line {number}: the model output is not finite ('{text}')")
    return table


def tone(params, fs, tone_bin, folder):
    """Differential output outn - outp of the coherent tone, at 64 points a period over 136 periods."""
    if not (math.isfinite(fs) and fs > 0):
        raise ValueError(f"sample rate {fs} is not a positive number")
    if int(tone_bin) != tone_bin or not 1 <= tone_bin <= 64:
        raise ValueError(f"tone bin {tone_bin} is outside 1 to 64")
    table = simulate(folder, params, ["+mode=tone", f"+fs={fs:.17g}", f"+bin={int(tone_bin)}"],
                     "tone.txt", PERIODS * RECORD_POINTS + 1)
    t = table[:, 0]
    if not np.all(np.diff(t) > 0):
        raise ModelError("tone record time is not increasing")
    return t, table[:, 2] - table[:, 1]


def static(params, folder):
    """Settled differential levels outn - outp of codes 0 to 63."""
    table = simulate(folder, params, ["+mode=static"], "static.txt", CODES)
    if not np.array_equal(table[:, 0], np.arange(CODES)):
        raise ModelError("static record does not list codes 0 to 63 in order")
    return table[:, 2] - table[:, 1]


def step(params, first, second, shift, folder):
    """Differential output outn - outp at every picosecond of four 1 GS/s periods, the code moving
    from first to second shift seconds after the second capture instant (CLK falling plus t_ins)."""
    for code in (first, second):
        if int(code) != code or not 0 <= code < CODES:
            raise ValueError(f"code {code} is outside 0 to 63")
    if not math.isfinite(shift):
        raise ValueError(f"shift {shift} is not a number")
    table = simulate(folder, params, ["+mode=step", f"+from={int(first)}", f"+to={int(second)}",
                                      f"+shift={shift * 1e12:.17g}"], "step.txt", STEP_POINTS)
    return table[:, 0], table[:, 2] - table[:, 1]


def resampled(t, vdiff, fs):
    """The record as the transistor spectrum bench measures it."""
    period = 1.0 / fs
    return resample(t, vdiff, SKIP * period, period, MEASURED, POINTS)


def measure_tone(t, vdiff, fs, tone_bin):
    return sfdr(resampled(t, vdiff, fs), MEASURED, tone_bin)


def measure_static(levels):
    inl, dnl, lsb = inl_dnl(levels)
    return worst(inl), worst(dnl), lsb


def main(argv):
    parser = argparse.ArgumentParser(description="piadac's real-number model in Icarus")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("tone", "SFDR of the coherent tone"), ("static", "INL and DNL of the 64 static levels")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--params", help="parameter file (default: ideal values)")
        command.add_argument("--folder", required=True, help="folder for the compiled model and its output")
        if name == "tone":
            command.add_argument("--fs", type=float, default=1e9, help="sample rate (Hz)")
            command.add_argument("--bin", type=int, default=61, help="tone bin of 128")
    arguments = parser.parse_args(argv)

    if arguments.command == "tone":
        t, vdiff = tone(arguments.params, arguments.fs, arguments.bin, arguments.folder)
        result = measure_tone(t, vdiff, arguments.fs, arguments.bin)
        return [
            ("model_sfdr_db", result.sfdr_db),
            ("model_spur_bin", result.spur_bin),
            ("model_fundamental_v", result.fundamental),
        ]

    levels = static(arguments.params, arguments.folder)
    (inl_code, inl), (dnl_code, dnl), lsb = measure_static(levels)
    return [
        ("model_inl_lsb", abs(inl)),
        ("model_dnl_lsb", abs(dnl)),
        ("model_inl_worst_code", inl_code),
        ("model_dnl_worst_code", dnl_code),
        ("model_lsb_mv", lsb * 1e3),
    ]


if __name__ == "__main__":
    try:
        report(main(sys.argv[1:]))
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"model_run.py: error: {message}", file=sys.stderr)
        sys.exit(1)

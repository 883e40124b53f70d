#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

from postcommon import Parser, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/piadac_frontend.sv", "model/piadac.sv", "rtl/piadac_frontend_tb.sv")
TOP = "piadac_frontend_tb"
FIGURES = ("checks", "model_checks", "failures", "reset_unknown_outputs")
REPORTED = 10


def parse_output(text):
    """Figures and failure messages of the bench's standard output."""
    figures = {}
    messages = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("failure: "):
            messages.append(line[len("failure: "):])
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match or match[1] not in FIGURES:
            raise ValueError(f"line {number} of the bench's output is not understood: {line.strip()!r}")
        if match[1] in figures:
            raise ValueError(f"the bench printed {match[1]} twice")
        figures[match[1]] = int(match[2])

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"the bench did not print {', '.join(missing)}")
    if figures["checks"] == 0 or figures["model_checks"] == 0:
        raise ValueError("the bench checked nothing")
    if len(messages) != min(figures["failures"], REPORTED):
        raise ValueError(f"the bench counted {figures['failures']} failures but listed {len(messages)}")
    return figures, messages


def command(args, folder, what):
    result = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        lines = (result.stderr + result.stdout).strip().splitlines()
        detail = lines[-1] if lines else "no output"
        raise ValueError(f"{what} failed with exit code {result.returncode}: {detail}")
    return result.stdout


def main(argv):
    parser = Parser("front end and behavioural model in Icarus: failures and unknown outputs under reset")
    parser.add_argument("--root", default=ROOT, help="project tree to take the sources from")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ValueError(f"{tool} is not on PATH")
    sources = [os.path.join(os.path.abspath(arguments.root), name) for name in SOURCES]
    for path in sources:
        if not os.path.isfile(path):
            raise ValueError(f"{path} does not exist")

    command(["iverilog", "-g2012", "-s", TOP, "-o", "logic.vvp", *sources], folder, "iverilog")
    output = command(["vvp", "-n", "logic.vvp"], folder, "vvp")
    with open(os.path.join(folder, "logic.log"), "w") as stream:
        stream.write(output)

    figures, messages = parse_output(output)
    for message in messages:
        print(f"logic_bench.py: failure: {message}", file=sys.stderr)
    return [(name, figures[name]) for name in ("failures", "reset_unknown_outputs", "checks", "model_checks")]


if __name__ == "__main__":
    run(main)

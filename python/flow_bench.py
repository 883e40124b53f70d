#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import time

from postcommon import Parser, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "piadac_frontend.sdc")
SLACK_SCRIPT = os.path.join(ROOT, "flow", "slack.tcl")
PLATFORM = "ihp-sg13g2"
DESIGN = "piadac_frontend"
CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def count_route_violations(text):
    """Violations in detailed route's DRC report, three lines each."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ValueError(f"the DRC report has {len(lines)} lines, not three for each violation")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if (not kind.startswith("violation type: ") or not sources.strip().startswith("srcs:")
                or not box.strip().startswith("bbox = ")):
            raise ValueError(f"the DRC report's violation {start // 3 + 1} is not understood: {kind.strip()!r}")
    return len(lines) // 3


def route_metric(text):
    metrics = json.loads(text)
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise ValueError("the route metrics hold no DRC error count")
    return value


def corner_figures(text):
    """Setup, hold and pulse-width slack (ns), cell count and cell area (um2) of one corner's session."""
    found = {}
    patterns = {
        "setup": rf"^worst slack max ({NUMBER})$",
        "hold": rf"^worst slack min ({NUMBER})$",
        "pulse": rf"^\S+ \((?:high|low)\)\s+{NUMBER}\s+{NUMBER}\s+({NUMBER}) \((?:MET|VIOLATED)\)$",
        "cells": r"^cell count (\d+)$",
        "area": rf"^cell area ({NUMBER})$",
    }
    for name, pattern in patterns.items():
        values = [float(match) for match in re.findall(pattern, text, re.MULTILINE)]
        if not values:
            raise ValueError(f"the timing session printed no {name} figure")
        if name != "pulse" and len(values) > 1:
            raise ValueError(f"the timing session printed {len(values)} {name} figures")
        found[name] = min(values)
    if not all(math.isfinite(value) for value in found.values()):
        raise ValueError("a slack of the timing session is not finite")
    if found["cells"] == 0:
        raise ValueError("the final layout holds no cells")
    found["worst"] = min(found["setup"], found["hold"], found["pulse"])
    return found


def flow_variable(flow_home, environment, name, folder):
    result = subprocess.run(["make", "-s", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                             f"print-{name}"], cwd=folder, env=environment, capture_output=True, text=True)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match or not match[1].split():
        raise ValueError(f"the flow does not give {name}")
    return match[1].split()


def read(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path} does not exist")
    with open(path) as stream:
        return stream.read()


def main(argv):
    parser = Parser("front end through the stock OpenROAD flow, then slack at each corner and route violations")
    arguments = parser.parse_args(argv)
    folder = os.path.abspath(arguments.dir or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(folder, exist_ok=True)

    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise ValueError(f"no OpenROAD flow in {flow_home}")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise ValueError(f"{tool} is not on PATH")

    # the flow would take earlier results as up to date
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(folder, name), ignore_errors=True)

    environment = dict(os.environ, FLOW_HOME=flow_home, FRONTEND_ROOT=ROOT, WORK_HOME=folder)
    start = time.monotonic()
    with open(os.path.join(folder, "flow.log"), "w") as log:
        result = subprocess.run(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}"],
                                cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise ValueError(f"the flow failed with exit code {result.returncode}, see {folder}/flow.log")

    stage = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(folder, "results", stage)
    violations = count_route_violations(read(os.path.join(folder, "reports", stage, "5_route_drc.rpt")))
    counted = route_metric(read(os.path.join(folder, "logs", stage, "5_2_route.json")))
    if violations != counted:
        raise ValueError(f"the DRC report lists {violations} violations and the route metrics count {counted}")

    figures = [("route_violations", violations)]
    for corner in CORNERS:
        libraries = flow_variable(flow_home, environment, f"{corner.upper()}_LIB_FILES", folder)
        session = dict(environment, FLOW_RESULTS=results, FLOW_LIBERTY=" ".join(libraries), FRONTEND_SDC=SDC)
        result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", SLACK_SCRIPT],
                                cwd=folder, env=session, capture_output=True, text=True)
        with open(os.path.join(folder, f"slack_{corner}.log"), "w") as stream:
            stream.write(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^\[ERROR", result.stdout, re.MULTILINE):
            raise ValueError(f"the timing session at the {corner} corner failed, see {folder}/slack_{corner}.log")
        found = corner_figures(result.stdout)
        figures += [(f"slack_{corner}_ns", found["worst"]), (f"setup_{corner}_ns", found["setup"]),
                    (f"hold_{corner}_ns", found["hold"]), (f"pulse_width_{corner}_ns", found["pulse"])]
    figures += [("cells", int(found["cells"])), ("area_um2", found["area"]), ("run_time_s", round(seconds, 1))]
    return figures


if __name__ == "__main__":
    run(main)

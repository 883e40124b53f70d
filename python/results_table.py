#!/usr/bin/env python3
"""Prints the README's results table from the values that `signoff run` left in build/signoff."""
import argparse
import csv
import os
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def load(config):
    with open(config, "rb") as handle:
        return tomllib.load(handle)


def drawn_cells(config):
    """Blocks that the configuration simulates from their layout."""
    return [cell["name"] for cell in load(config).get("cell", []) if cell.get("layout")]


def rows_of(config):
    data = load(config)
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += rows_of(include)
    return rows + data.get("spec", [])


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"


def margin(row, value):
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="+", help="configurations whose last run is tabled")
    arguments = parser.parse_args(argv)

    print("| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Worst margin | Netlist | Status |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for config in arguments.config:
        name = os.path.splitext(os.path.basename(config))[0]
        values = os.path.join("build", "signoff", name, "spec", "values.csv")
        if not os.path.exists(values):
            raise SystemExit(f"results_table: {values} is missing; run signoff run {config} first")
        drawn = drawn_cells(config)
        found = {}
        with open(values, newline="") as handle:
            for record in csv.DictReader(handle):
                where = record["where"].split(",")[0].split()[0]
                found.setdefault(record["row"], []).append((where, float(record["value"]), record["netlist"]))
        for row in rows_of(config):
            entries = found.get(row["name"])
            unit = row.get("unit", "")
            if not entries:
                print(f"| {row['name']} | {limit_text(row)} | {unit} | | | | | | | not measured |")
                continue
            cells = []
            for corner in CORNERS:
                here = [value for where, value, _ in entries if where == corner]
                if not here:
                    cells.append("")
                    continue
                worst = min(here, key=lambda value: margin(row, value))
                cells.append(f"{worst:.4g}")
            worst_margin = min(margin(row, value) for _, value, _ in entries)
            # signoff names a run schematic while any block is; the drawn blocks are extracted
            netlists = sorted({netlist for _, _, netlist in entries})
            if drawn and netlists == ["schematic"]:
                netlists = [f"schematic, {', '.join(drawn)} extracted"]
            status = "met" if worst_margin >= 0 else "missed"
            if row.get("stretch"):
                status += " (stretch)"
            print(f"| {row['name']} | {limit_text(row)} | {unit} | {' | '.join(cells)} | {worst_margin:.4g} | "
                  f"{', '.join(netlists)} | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

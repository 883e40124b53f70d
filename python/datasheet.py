#!/usr/bin/env python3
"""Writes doc/datasheet.rst and its plots from the last signoff runs, and the README's results table."""
import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import shlex
import subprocess
import sys

import numpy as np

from linearity import inl_dnl
from post_ramp import CODES as RAMP_CODES, measure as ramp_measure
from rows import CORNERS, limit_text, load, margin, rows_of
from staircase import read_staircase

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
README_START = "<!-- results: written by python/datasheet.py -->"
README_END = "<!-- end of results -->"

# what each bench simulates
SOURCES = {
    "model": "model and extracted",
    "weights": "model and extracted",
    "logic": "RTL and model",
    "flow": "routed front end",
}


class DatasheetError(Exception):
    pass


def run_folder(config):
    return os.path.join(ROOT, "build", "signoff", os.path.splitext(os.path.basename(config))[0])


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def read_report(config):
    path = os.path.join(run_folder(config), "report.json")
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing; run `signoff run {config}` first")
    with open(path) as handle:
        report = json.load(handle)
    for key in ("verdict", "inputs", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no '{key}'")

    # figures from other sources than the ones checked out would be quoted under the wrong commit
    changed = [name for name, digest in report["inputs"].items()
               if not os.path.exists(os.path.join(ROOT, name)) or sha256(os.path.join(ROOT, name)) != digest]
    if changed:
        raise DatasheetError(f"{path} was made from other sources than these ({', '.join(changed)}); "
                             f"run `signoff run {config}` again")
    report["path"] = path
    report["time"] = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return report


def read_values(config):
    path = os.path.join(run_folder(config), "spec", "values.csv")
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing; run `signoff run {config}` first")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
                where = record["where"].split(",")[0].split()[0]
            except (KeyError, ValueError, IndexError, AttributeError) as error:
                raise DatasheetError(f"{path}: unreadable record {record}") from error
            found.setdefault(record["row"], []).append((where, value))
    return found


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (no git)"
    return f"{head} with uncommitted changes" if dirty else head


def post_options(config, bench):
    for entry in load(config).get("bench", []):
        if entry.get("name") == bench and "post" in entry:
            words = shlex.split(entry["post"])
            return {words[k].lstrip("-"): float(words[k + 1]) for k in range(len(words) - 1)
                    if words[k].startswith("--") and not words[k + 1].startswith("--")}
    raise DatasheetError(f"{config} has no bench '{bench}' with a post script")


def bench_of(row):
    return row["figure"].split(".")[0]


def source_of(row, drawn):
    bench = bench_of(row)
    if bench in SOURCES:
        return SOURCES[bench]
    return "extracted" if drawn else "schematic"


def fmt(value):
    return f"{value:.4g}"


def performance(configs):
    lines = []
    for config, values, drawn in configs:
        for row in rows_of(config):
            entries = values.get(row["name"])
            cells = []
            if entries:
                for corner in CORNERS:
                    here = [value for where, value in entries if where == corner]
                    cells.append(fmt(min(here, key=lambda v: margin(row, v))) if here else "")
                worst = min(margin(row, value) for _, value in entries)
                status = "met" if worst >= 0 else "missed"
                worst_text = fmt(worst)
            else:
                cells = [""] * len(CORNERS)
                status, worst_text = "not measured", ""
            if row.get("stretch"):
                status += " (stretch)"
            lines.append([row["name"], limit_text(row), row.get("unit", ""), *cells, worst_text,
                          source_of(row, drawn) if entries else "", status])
    return lines


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        out.append("  ".join((str(cell) if str(cell) else "..").ljust(width)
                             for cell, width in zip(row, widths)).rstrip())
    out.append(rule)
    return out


def markdown(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return out


def post_figures(config, bench, corner):
    """Every figure that a bench's post printed at a corner of the last run, from its post.log."""
    path = os.path.join(run_folder(config), "spec", bench, corner, "post.log")
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing; run `signoff run {config}` first")
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.strip().partition(" = ")
            if not equals:
                continue
            try:
                figures[name] = float(value)
            except ValueError as error:
                raise DatasheetError(f"{path}: unreadable figure line '{line.strip()}'") from error
    return figures


def corner_table(config, columns):
    """A table with a row a corner and a column a (heading, bench, figure) from the post logs."""
    header = ["Corner", *[heading for heading, _, _ in columns]]
    rows = []
    for corner in CORNERS:
        cells = [corner]
        for heading, bench, figure in columns:
            figures = post_figures(config, bench, corner)
            if figure not in figures:
                raise DatasheetError(f"the {bench} bench printed no {figure} at {corner}")
            cells.append(fmt(figures[figure]))
        rows.append(cells)
    return table(header, rows)


TIMING_COLUMNS = [
    ("Insertion (ps)", "timing", "insertion_ps"),
    ("Hold, 1 GS/s (ps)", "timing", "hold_margin_ps"),
    ("Setup, 1 GS/s (ps)", "timing", "setup_margin_ps"),
    ("Hold, 2 GS/s (ps)", "timing", "hold_margin_2g_ps"),
    ("Setup, 2 GS/s (ps)", "timing", "setup_margin_2g_ps"),
    ("D pin (fF)", "timing", "d_pin_ff"),
    ("CLK pin (fF)", "timing", "clk_pin_ff"),
]
POWER_COLUMNS = [
    ("VDDA, 1 GS/s (mW)", "spectrum", "power_vdda_mw"),
    ("VDDD, 1 GS/s (mW)", "spectrum", "power_vddd_mw"),
    ("Total, 1 GS/s (mW)", "spectrum", "power_mw"),
    ("VDDA, 2 GS/s (mW)", "spectrum_2g", "power_vdda_mw"),
    ("VDDD, 2 GS/s (mW)", "spectrum_2g", "power_vddd_mw"),
    ("Total, 2 GS/s (mW)", "spectrum_2g", "power_mw"),
]


def pending_rows():
    path = os.path.join(ROOT, "signoff", "pending")
    rows = []
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            key, _, reason = line.strip().partition(" ")
            rows.append((key, " ".join(reason.split())))
    return rows


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, fig, axes, out):
    for axis in np.atleast_1d(axes):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_linearity(out, static_options):
    plt = pyplot()

    folder = os.path.join(run_folder("signoff/piadac.toml"), "spec", "static")
    nominal = os.path.join(folder, "tt", "static.raw")
    if not os.path.exists(nominal):
        raise DatasheetError(f"{nominal} is missing")
    period, launch = 1.0 / static_options["fs"], static_options["launch"]

    def levels_of(path):
        return read_staircase(path, [], launch, period, strict=False).levels

    samples = sorted(name for name in os.listdir(folder) if name.startswith("tt_sample_"))
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for name in samples:
        inl, dnl, _ = inl_dnl(levels_of(os.path.join(folder, name, "static.raw")))
        axes[0].plot(np.arange(64), inl, color="0.75", linewidth=0.6)
        axes[1].plot(np.arange(63), dnl, color="0.75", linewidth=0.6)
    inl, dnl, _ = inl_dnl(levels_of(nominal))
    axes[0].plot(np.arange(64), inl, color="C0", linewidth=1.2, label="nominal")
    axes[1].plot(np.arange(63), dnl, color="C0", linewidth=1.2)
    axes[0].set_ylabel("INL (LSB)")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"tt, extracted array: nominal and {len(samples)} mismatch samples (grey)", fontsize=9)
    save(plt, fig, axes, out)
    return len(samples)


def plot_ramp(out, ramp_options, corner):
    plt = pyplot()

    folder = os.path.join(run_folder("signoff/piadac.toml"), "spec", "ramp", corner)
    period = 1.0 / ramp_options["fs"]
    t, vdiff, capture, static, errors = ramp_measure(folder, period, ramp_options["launch0"],
                                                     ramp_options["launch"])
    opens, levels = capture.edges, static.levels

    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.4))
    window = (t > opens[0] - period) & (t < opens[-1] + period)
    axes[0].plot(t[window] * 1e9, vdiff[window] * 1e3, linewidth=0.8)
    axes[0].step(opens * 1e9, levels[RAMP_CODES] * 1e3, where="post", color="C1", linewidth=0.6,
                 label="static levels")
    axes[0].set_ylabel("OUTN - OUTP (mV)")
    axes[0].set_xlabel("time (ns)")
    axes[0].legend(fontsize=8)
    axes[1].plot(np.arange(len(errors)), errors, marker=".", linewidth=0.6)
    axes[1].axhline(0.5, color="C3", linewidth=0.8)
    axes[1].set_ylabel("settling error (LSB)")
    axes[1].set_xlabel("ramp code index (0 to 63 up, then down)")
    axes[0].set_title(f"1 GS/s up-down ramp at {corner}, extracted array", fontsize=9)
    save(plt, fig, axes, out)
    return float(errors.max())


def plot_spectrum(out, spectra_path):
    plt = pyplot()

    if not os.path.exists(spectra_path):
        raise DatasheetError(f"{spectra_path} is missing; the model bench writes it")
    try:
        data = np.genfromtxt(spectra_path, delimiter=",", names=True)
        bins, transistors, model = data["bin"], data["transistor_v"], data["model_v"]
    except (ValueError, KeyError) as error:
        raise DatasheetError(f"{spectra_path}: unreadable spectra ({error})") from error
    if bins.size < 2 or not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(model))):
        raise DatasheetError(f"{spectra_path}: no finite spectra")
    peak = max(transistors.max(), model.max())
    floor = 1e-9 * peak
    fig, axis = plt.subplots(figsize=(6.4, 3.2))
    levels = 20 * np.log10(np.maximum(transistors, floor) / peak)
    axis.vlines(bins, -90, levels, color="C0", linewidth=1.2)
    axis.plot(bins, levels, "o", color="C0", markersize=3, label="transistors, extracted array")
    axis.plot(bins, 20 * np.log10(np.maximum(model, floor) / peak), "s", markersize=5, markerfacecolor="none",
              color="C1", label="model")
    axis.set_ylim(-90, 5)
    axis.set_xlabel("bin of 128 (1 GS/s)")
    axis.set_ylabel("dBc")
    axis.set_title("bin-61 tone at tt", fontsize=9)
    axis.legend(fontsize=8)
    save(plt, fig, axis, out)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/piadac.toml")
    parser.add_argument("--array", default="signoff/array.toml")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args(argv)

    report = read_report(arguments.config)
    array_report = read_report(arguments.array)
    values = read_values(arguments.config)
    array_values = read_values(arguments.array)
    drawn = [cell["name"] for cell in load(arguments.config).get("cell", [])
             if cell.get("layout")]
    source = commit()

    docs = os.path.dirname(os.path.join(ROOT, arguments.out))
    plots = {
        "spectrum": "datasheet_spectrum.png",
        "linearity": "datasheet_linearity.png",
        "ramp": "datasheet_ramp.png",
    }
    spectra = os.path.join(run_folder(arguments.config), "spec", "model", "tt", "model_spectrum.csv")
    plot_spectrum(os.path.join(docs, plots["spectrum"]), spectra)
    samples = plot_linearity(os.path.join(docs, plots["linearity"]), post_options(arguments.config, "static"))
    settle_worst = plot_ramp(os.path.join(docs, plots["ramp"]), post_options(arguments.config, "ramp"), "ss_hot")

    rows = performance([(arguments.config, values, drawn), (arguments.array, array_values, ["piadac_array"])])
    header = ["Row", "Limit", "Unit", *CORNERS, "Worst margin", "Source", "Status"]
    run_text = (f"`signoff run {arguments.config}` (verdict {report['verdict']}, "
                f"{report['time']:%Y-%m-%d %H:%M} UTC) and `signoff run {arguments.array}` "
                f"(verdict {array_report['verdict']}, {array_report['time']:%Y-%m-%d %H:%M} UTC), "
                f"on the sources of commit {source}")

    text = DATASHEET.format(
        generated=f".. generated by python/datasheet.py (`make datasheet`) from {run_text}; edit the script",
        run=run_text,
        table="\n".join(table(header, rows)),
        timing="\n".join(corner_table(arguments.config, TIMING_COLUMNS)),
        power="\n".join(corner_table(arguments.config, POWER_COLUMNS)),
        samples=samples,
        settle=fmt(settle_worst),
        pending="\n\n".join(f"``{key}``\n   {reason}" for key, reason in pending_rows()),
        **plots,
    )
    with open(os.path.join(ROOT, arguments.out), "w") as handle:
        handle.write(text)

    # the README's table is the datasheet's
    readme = os.path.join(ROOT, arguments.readme)
    with open(readme) as handle:
        content = handle.read()
    pattern = re.compile(re.escape(README_START) + ".*?" + re.escape(README_END), re.S)
    if not pattern.search(content):
        raise DatasheetError(f"{readme} has no results block between '{README_START}' and '{README_END}'")
    block = "\n".join([README_START, "", f"From {run_text}.", "", *markdown(header, rows), "", README_END])
    with open(readme, "w") as handle:
        handle.write(pattern.sub(lambda _: block, content))
    print(f"wrote {arguments.out}, its three plots and the README's results table from {run_text}")
    return 0


DATASHEET = """{generated}

piadac datasheet
================

piadac is a 6-bit, 1 GS/s current-steering transmit DAC for the baseband of an ultra-wideband
transceiver, on IHP SG13G2. It steers 63 cascoded NMOS unit current sources of 31.75 uA with
differential NMOS switch pairs into two 200 ohm rsil loads tied to VDDA, for 2.0 mA of full scale
and 0.8 V peak-to-peak of differential swing. The three MSBs drive seven cells of eight units through
a pseudo-thermometer decoder, and the three LSBs drive binary cells of 4, 2 and 1 units through dummy
gates of equal delay. Every cell is re-timed by a master latch and a de-glitch latch on CK, the input
clock inverted and delayed by the clock path, so every cell switches on one edge of CK from a code
taken at that edge.

Pins
----

=========  =========  ==========================================================================
Pin        Direction  Function
=========  =========  ==========================================================================
D5 .. D0   in         offset-binary code, CMOS levels on VDDD, at most 10 fF; may change from the
                      rising edge of CLK (50 ps after it at 2 GS/s) and must be stable 550 ps after
                      it at 1 GS/s (250 ps at 2 GS/s)
CLK        in         1 GHz clock (2 GHz at the stretch rate), 50 percent duty, CMOS levels on VDDD,
                      at most 30 fF
IREF       in         63.5 uA reference current sunk from VDDA; full scale is 31.5 x IREF
OUTP       out        code 63 steers the full scale here, through its 200 ohm load
OUTN       out        code 0 steers the full scale here; OUTN - OUTP rises with the code
VDDA       supply     1.2 V: loads, array, bias
VDDD       supply     1.2 V: decoder, clock tree, latches, switch drivers
VSS        ground     common to both supplies
=========  =========  ==========================================================================

Each output is loaded by 200 fF (the mixer input) in every figure below. D5 .. D0 and CLK are driven
through 50 ohm with 40 ps edges, and codes are launched 150 ps after the rising edge of CLK.

Timing
------

A code that is stable at the D pins from the setup limit until the hold limit of the next period
is taken by the master latches at CK rising, which is the falling edge of CLK delayed by the
insertion, and every switch pair crosses within the latch delay of that edge. The output therefore
follows a code by about one and a half periods. The table gives the timing bench's figures, with
each code launched at the limits above, and the pin capacitance as the charge of an edge over the
swing. A margin is the time between a latch pin's edge and the instant at which the master's
clocked devices turn off.

{timing}

After power-up the output is not valid within tens of nanoseconds, because IREF alone charges the
bias decoupling and the unit gates on VBN, and VBN and VBC overshoot before they settle.

Power
-----

Supply power with the bin-61 tone at each rate.

{power}

Front end
---------

The front end (rtl/piadac_frontend.sv) registers the sample on the rising edge of CLK, resets
synchronously to code 32, and converts two's complement to offset binary by inverting the sign
bit. Its outputs drive D5 .. D0 straight from the register. The macro's CLK must sit on the same
balanced clock tree as the front end's registers, and the front end's inputs must come from a
register on that tree with no logic between, arriving within 0.4 ns of the clock edge
(flow/piadac_frontend.sdc). The flow holds the front end's outputs to the macro's window, stable
550 ps after the rising edge of CLK into the 10 fF of a D pin.

Conditions
----------

======  =======  ==========  ===========  ====================================
Corner  Process  VDDA, VDDD  Temperature  Passives (rsil, MIM, HBT)
======  =======  ==========  ===========  ====================================
tt      typical  1.20 V      27 C         typical
ss_cold slow     1.08 V      -20 C        worst case
ss_hot  slow     1.08 V      85 C         worst case, highest load resistance
ff_hot  fast     1.32 V      85 C         best case
======  =======  ==========  ===========  ====================================

Performance
-----------

Every figure is from {run}.
The source column says what was simulated: "extracted" is the
transistors of every block with the drawn array as its extracted netlist (capacitance only) and the
other blocks from their schematics with estimated wire loads; "model and extracted" compares the
real-number model with those transistors; "RTL and model" is the front end's Icarus bench; "routed
front end" is the front end after the stock OpenROAD flow. INL and DNL are the mean plus three sigma
of 30 fixed-seed mismatch samples at tt. The logic and flow rows have no corner and stand in the
tt column, and the flow times its own slow and fast Liberty corners (1.08 V and 125 C, 1.32 V and
-40 C). Rows from latch_delay down, and array_fullscale, are the project's own. A stretch row gates
nothing, and decoder_spread is carried as out of reach with its four recorded attempts.

{table}

Plots
-----

.. figure:: {spectrum}

   Spectrum of the bin-61 tone at 1 GS/s and tt, transistors and model, from the model bench of the
   run above.

.. figure:: {linearity}

   INL and DNL of the static staircase at tt, nominal and {samples} mismatch samples.

.. figure:: {ramp}

   The 1 GS/s up-down ramp at ss_hot, the corner of least margin, and the error of each code at
   mid-sample (worst {settle} LSB).

.. figure:: array_layout.png

   The drawn array, 106.4 um by 109.0 um (layout/plot.py).

Open items
----------

Only SIGNOFF PASS is signed off. These items stand in signoff/pending:

{pending}
"""


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (DatasheetError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)

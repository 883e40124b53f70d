#!/usr/bin/env python3
import argparse
import csv
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace

import numpy as np

from budget import device_sigma
from model_run import Params, measure_static, measure_tone, read_params, static, tone, write_params
from postcommon import report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "build", "longspec")

RATES = (1e9, 2e9)
BINS = tuple(range(1, 64, 2))
MAIN_BIN = 61
SAMPLES = 1000
SEED = 20261
JOBS = 4
# the unit source is 8 um by 2 um
SIGMA = device_sigma(8.0, 2.0)

INL_LIMIT = 0.5
DNL_LIMIT = 0.5
SFDR_LIMIT = 36.0


def draw_units(units, sigma, samples, seed):
    """Unit currents of every mismatch sample, each unit drawn around its own value."""
    rng = np.random.default_rng(seed)
    units = np.asarray(units, dtype=float)
    return units * (1.0 + sigma * rng.standard_normal((samples, units.size)))


def lowest(rows, key="sfdr_db"):
    """The row with the lowest figure, the first of equals."""
    if not rows:
        raise ValueError("no rows to pick the lowest from")
    values = [row[key] for row in rows]
    if not all(np.isfinite(values)):
        raise ValueError(f"a {key} is not finite")
    return rows[int(np.argmin(values))]


def yields(inl, dnl, sfdr):
    """Shares of samples within the INL, DNL and SFDR limits, alone and together."""
    inl, dnl, sfdr = (np.asarray(values, dtype=float) for values in (inl, dnl, sfdr))
    if inl.size == 0 or inl.shape != dnl.shape or inl.shape != sfdr.shape:
        raise ValueError("INL, DNL and SFDR must hold one value a sample, for at least one sample")
    if not (np.all(np.isfinite(inl)) and np.all(np.isfinite(dnl)) and np.all(np.isfinite(sfdr))):
        raise ValueError("a sample's figure is not finite")
    good_inl = np.abs(inl) <= INL_LIMIT
    good_dnl = np.abs(dnl) <= DNL_LIMIT
    good_sfdr = sfdr >= SFDR_LIMIT
    return {
        "inl": float(good_inl.mean()),
        "dnl": float(good_dnl.mean()),
        "sfdr": float(good_sfdr.mean()),
        "all": float((good_inl & good_dnl & good_sfdr).mean()),
    }


def run_batch(folder, params, tasks):
    """Runs a list of tasks one after another in its own folder, recording a failure as an error."""
    results = []
    for task in tasks:
        row = dict(task)
        try:
            if task["kind"] == "spectrum":
                t, vdiff = tone(params, task["fs"], task["bin"], folder)
                result = measure_tone(t, vdiff, task["fs"], task["bin"])
                row.update(sfdr_db=result.sfdr_db, spur_bin=result.spur_bin, fundamental_v=result.fundamental)
            else:
                (inl_code, inl), (dnl_step, dnl), _ = measure_static(static(task["params"], folder))
                t, vdiff = tone(task["params"], RATES[0], MAIN_BIN, folder)
                result = measure_tone(t, vdiff, RATES[0], MAIN_BIN)
                row.update(inl_lsb=abs(inl), inl_code=inl_code, dnl_lsb=abs(dnl), dnl_step=dnl_step,
                           sfdr_db=result.sfdr_db, spur_bin=result.spur_bin)
            row["error"] = ""
        except Exception as error:
            row["error"] = " ".join(str(error).split()) or type(error).__name__
        results.append(row)
    return results


def run_all(tasks, params, folder, jobs):
    batches = [tasks[k::jobs] for k in range(jobs)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_batch, os.path.join(folder, f"job{k + 1}"), params, batch)
                   for k, batch in enumerate(batches) if batch]
        rows = [row for future in futures for row in future.result()]
    return sorted(rows, key=lambda row: row["order"])


def write_csv(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({column: row.get(column, "") for column in columns})


def write_plots(folder, spectra, samples):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(folder, exist_ok=True)
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for fs, style in zip(RATES, ("o-", "s--")):
        rows = [row for row in spectra if row["fs"] == fs and not row["error"]]
        axes.plot([row["bin"] / 128 for row in rows], [row["sfdr_db"] for row in rows], style,
                  markersize=3, label=f"{fs / 1e9:g} GS/s")
    axes.axhline(SFDR_LIMIT, color="gray", linewidth=0.8)
    axes.set_xlabel("tone frequency / sample rate")
    axes.set_ylabel("SFDR (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "longspec_sfdr.png"))
    plt.close(figure)

    good = [row for row in samples if not row["error"]]
    figure, axes = plt.subplots(1, 3, figsize=(7.5, 2.6), dpi=100)
    for axis, key, label, limit in zip(axes, ("inl_lsb", "dnl_lsb", "sfdr_db"),
                                       ("max |INL| (LSB)", "max |DNL| (LSB)", "SFDR, bin 61, 1 GS/s (dBc)"),
                                       (INL_LIMIT, DNL_LIMIT, SFDR_LIMIT)):
        axis.hist([row[key] for row in good], bins=30, color="tab:blue")
        axis.axvline(limit, color="tab:red", linewidth=0.8)
        axis.set_xlabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("samples", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "longspec_mismatch.png"))
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="long spectra and mismatch yield on piadac's model")
    parser.add_argument("--params", help="model parameter file (default: the model's ideal values)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples")
    parser.add_argument("--jobs", type=int, default=JOBS, help="parallel model runs, 1 to 4")
    parser.add_argument("--folder", default=FOLDER, help="folder for runs, CSV files and plots")
    parser.add_argument("--plots", help="folder for the two PNG plots (default: --folder)")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 4:
        raise ValueError(f"--jobs must be 1 to 4, got {arguments.jobs}")
    if arguments.samples < 1:
        raise ValueError(f"--samples must be at least 1, got {arguments.samples}")

    began = time.monotonic()
    folder = os.path.abspath(arguments.folder)
    params_path = os.path.abspath(arguments.params) if arguments.params else None
    base = read_params(params_path) if params_path else Params()
    samples_folder = os.path.join(folder, "samples")
    os.makedirs(samples_folder, exist_ok=True)

    tasks = [{"kind": "spectrum", "fs": fs, "fs_gsps": fs / 1e9, "bin": tone_bin}
             for fs in RATES for tone_bin in BINS]
    draws = draw_units(base.units, SIGMA, arguments.samples, SEED)
    for index, units in enumerate(draws, 1):
        path = os.path.join(samples_folder, f"sample_{index:04d}.txt")
        sample = replace(base, units=list(units))
        write_params(sample, path, comment=f"mismatch sample {index}, seed {SEED}, "
                                          f"sigma(I)/I {SIGMA:.6g} around {params_path or 'ideal values'}")
        tasks.append({"kind": "sample", "sample": index, "params": path})
    for order, task in enumerate(tasks):
        task["order"] = order

    rows = run_all(tasks, params_path, folder, arguments.jobs)
    spectra = [row for row in rows if row["kind"] == "spectrum"]
    samples = [row for row in rows if row["kind"] == "sample"]
    write_csv(os.path.join(folder, "spectra.csv"), spectra,
              ["fs_gsps", "bin", "sfdr_db", "spur_bin", "fundamental_v", "error"])
    write_csv(os.path.join(folder, "mismatch.csv"), samples,
              ["sample", "inl_lsb", "inl_code", "dnl_lsb", "dnl_step", "sfdr_db", "spur_bin", "error"])
    failed = [row for row in rows if row["error"]]
    for row in failed[:5]:
        if row["kind"] == "sample":
            what = f"sample {row['sample']}"
        else:
            what = f"bin {row['bin']} at {row['fs'] / 1e9:g} GS/s"
        print(f"longspec.py: {what} failed: {row['error']}", file=sys.stderr)

    print(f"model_parameters = {params_path or 'ideal (no parameter file given)'}")
    figures = [("spectra", len(spectra)), ("samples", len(samples)), ("failures", len(failed))]
    for fs in RATES:
        rows_at = [row for row in spectra if row["fs"] == fs and not row["error"]]
        if len(rows_at) != len(BINS):
            continue
        worst = lowest(rows_at)
        main_row = next(row for row in rows_at if row["bin"] == MAIN_BIN)
        rate = f"{fs / 1e9:g}g"
        figures += [
            (f"model_sfdr_min_{rate}_db", worst["sfdr_db"]),
            (f"model_sfdr_min_{rate}_bin", worst["bin"]),
            (f"model_sfdr_min_{rate}_spur_bin", worst["spur_bin"]),
            (f"model_sfdr_bin{MAIN_BIN}_{rate}_db", main_row["sfdr_db"]),
        ]

    good = [row for row in samples if not row["error"]]
    if good:
        inl = [row["inl_lsb"] for row in good]
        dnl = [row["dnl_lsb"] for row in good]
        sfdr = [row["sfdr_db"] for row in good]
        shares = yields(inl, dnl, sfdr)
        figures += [
            ("mismatch_sigma_percent", SIGMA * 100),
            ("mismatch_seed", SEED),
            ("model_inl_yield", shares["inl"]),
            ("model_dnl_yield", shares["dnl"]),
            ("model_sfdr_yield", shares["sfdr"]),
            ("model_yield", shares["all"]),
            ("model_inl_worst_lsb", max(inl)),
            ("model_dnl_worst_lsb", max(dnl)),
            ("model_sfdr_worst_db", min(sfdr)),
            ("model_inl_mean_lsb", float(np.mean(inl))),
            ("model_dnl_mean_lsb", float(np.mean(dnl))),
            ("model_sfdr_mean_db", float(np.mean(sfdr))),
        ]
        write_plots(arguments.plots or folder, spectra, samples)
    figures.append(("run_time_s", time.monotonic() - began))
    report(figures)
    print(f"longspec.py: results in {os.path.relpath(folder)}/spectra.csv and mismatch.csv", file=sys.stderr)

    if failed:
        raise RuntimeError(f"{len(failed)} of {len(rows)} spectra and samples failed, "
                           f"see the error column of the CSV files")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"longspec.py: error: {message}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Runs outside CI: the crossings of the supply and temperature ranges, every bench with its time
step halved, and every bench at ss_hot for its CPU time. Each run gets its own copy of the benches, circuits and configuration under
build/variants, so that runs of one bench can go in parallel."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "piadac.toml")

# corners that the ranges allow besides the four of CI
CROSSINGS = {
    "ff_cold_lowres": dict(process="ff", vdd=1.32, vddd=1.32, temp=-20, corner="bcs"),
    "ff_hot_low": dict(process="ff", vdd=1.08, vddd=1.08, temp=85, corner="bcs"),
    "ss_hot_vddd_high": dict(process="ss", vdd=1.08, vddd=1.32, temp=85, corner="wcs"),
    "ss_cold_vddd_low": dict(process="ss", vdd=1.32, vddd=1.08, temp=-20, corner="wcs"),
}
SHORT_BENCHES = ["static", "latch", "timing"]
ALL_BENCHES = ["static", "ramp", "spectrum", "spectrum_2g", "glitch", "latch", "timing"]


def corner_table(name, c):
    return (f'\n[[corner]]\nname = "{name}"\nprocess = "{c["process"]}"\nvdd = {c["vdd"]}\n'
            f'temp = {c["temp"]}\nres = "{c["corner"]}"\ncap = "{c["corner"]}"\nhbt = "{c["corner"]}"\n'
            f'params = {{vddd = {c["vddd"]}}}\n')


def sub(text, old, new, what):
    if old not in text:
        raise SystemExit(f"variants: '{old}' not found in {what}, so the variant cannot be made")
    return text.replace(old, new)


def halve_steps(name, text):
    """Halve every transient's maximum step."""
    text, count = re.subn(r"^(tran \S+ \S+ 0 )(\d+)p$", lambda m: f"{m.group(1)}{int(m.group(2)) // 2}p",
                          text, flags=re.M)
    if name == "tone.inc":
        return sub(text, "{20e-12*", "{10e-12*", name)
    if name[:-3] in ALL_BENCHES and count == 0 and "tone.inc" not in text:
        raise SystemExit(f"variants: no transient with a maximum step in {name}")
    return text


def prepare(job, bench, corner, edit_bench=None, edit_files=None, extra_corner=None, post=None):
    """Copy the benches and circuits into build/variants/JOB and write its configuration."""
    folder = os.path.join(ROOT, "build", "variants", job)
    shutil.rmtree(folder, ignore_errors=True)
    for part in ("benches", "circuits"):
        shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part),
                        ignore=shutil.ignore_patterns("wip_*"))
    for name in os.listdir(os.path.join(folder, "benches")):
        path = os.path.join(folder, "benches", name)
        with open(path) as handle:
            text = handle.read()
        if edit_files:
            text = edit_files(name, text)
        if edit_bench and name == f"{bench}.sp":
            text = edit_bench(text)
        with open(path, "w") as handle:
            handle.write(text)

    with open(CONFIG) as handle:
        config = handle.read()
    relative = os.path.relpath(folder, ROOT)
    config = config.replace('"benches/', f'"{relative}/benches/').replace('"circuits/', f'"{relative}/circuits/')
    if post:
        config = sub(config, post[0], post[1], "signoff/piadac.toml")
    if extra_corner:
        config += corner_table(corner, extra_corner)
    path = os.path.join(folder, f"{job}.toml")
    with open(path, "w") as handle:
        handle.write(config)
    return os.path.relpath(path, ROOT)


def run(job, config, bench, corner):
    log = os.path.join(ROOT, "build", "variants", job, "run.log")
    # /usr/bin/time counts the simulator too, since signoff waits for it
    command = ["/usr/bin/time", "-f", "cpu_seconds=%U %S", "signoff", "sim", config, bench, "--corner", corner,
               "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = re.findall(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", result.stdout, flags=re.M)
    missed = re.findall(r"^row (\S+), missed", result.stdout, flags=re.M)
    # signoff sim also exits non-zero when a row is missed, which is a result and not a failed run
    if not figures or (result.returncode != 0 and not missed):
        return job, f"FAILED (exit {result.returncode}, see {os.path.relpath(log, ROOT)})"
    times = re.findall(r"^cpu_seconds=([\d.]+) ([\d.]+)$", result.stderr, flags=re.M)
    seconds = sum(float(value) for value in times[-1]) if times else float("nan")
    return job, figures[-1] + (f"; rows missed: {', '.join(missed)}" if missed else "") + f"; cpu {seconds:.0f} s"


def crossing_jobs():
    jobs = []
    for corner, values in CROSSINGS.items():
        for bench in SHORT_BENCHES:
            job = f"crossing_{corner}_{bench}"
            jobs.append((job, prepare(job, bench, corner, extra_corner=values), bench, corner))

    # the ramp where the cascodes have least room: VDDA low, VDDD high and hot
    job = "crossing_ss_hot_vddd_high_ramp"
    jobs.append((job, prepare(job, "ramp", "ss_hot_vddd_high", extra_corner=CROSSINGS["ss_hot_vddd_high"]),
                 "ramp", "ss_hot_vddd_high"))

    # the ramp with codes launched at the rising edge of CLK
    def launch_at_edge(text):
        return sub(text, "alter vmode dc = 1\n", "alterparam tlaunch=0\nreset\nalter vmode dc = 1\n", "ramp.sp")
    for corner in ("ss_hot", "ff_hot"):
        job = f"edge_{corner}_ramp"
        # the ramp's first code moves to 4 ns; the static staircase before it keeps its 150 ps launch
        post = ("post_ramp.py --fs 1e9 --launch0 4.15e-9 --launch 150e-12",
                "post_ramp.py --fs 1e9 --launch0 4.0e-9 --launch 150e-12")
        jobs.append((job, prepare(job, "ramp", corner, edit_bench=launch_at_edge, post=post), "ramp", corner))

    # the tone with codes launched at the setup limit
    def launch_at_limit(name, text):
        if name == "harness.inc":
            return sub(text, "tlaunch=150p", "tlaunch=550p", name)
        return text
    job = "setup_ss_hot_spectrum"
    jobs.append((job, prepare(job, "spectrum", "ss_hot", edit_files=launch_at_limit), "spectrum", "ss_hot"))
    return jobs


def halved_jobs():
    jobs = []
    for bench in ALL_BENCHES:
        for step in ("base", "halved"):
            job = f"{step}_{bench}"
            edit = halve_steps if step == "halved" else None
            jobs.append((job, prepare(job, bench, "tt", edit_files=edit), bench, "tt"))
    return jobs


def time_jobs():
    jobs = []
    for bench in ALL_BENCHES:
        job = f"time_{bench}_ss_hot"
        jobs.append((job, prepare(job, bench, "ss_hot"), bench, "ss_hot"))
    return jobs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["crossings", "halved", "times"],
                        help="the crossings, every bench at tt with a full and a halved step, or every bench at ss_hot")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="runs at once, one core each")
    arguments = parser.parse_args()
    jobs = {"crossings": crossing_jobs, "halved": halved_jobs, "times": time_jobs}[arguments.what]()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    failed = False
    for job, figures in results:
        print(f"{job}: {figures}")
        failed |= figures.startswith("FAILED")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

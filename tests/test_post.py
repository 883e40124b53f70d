import os

import numpy as np
import pytest

from conftest import ROOT, assert_fails, raw_text
from switching import WEIGHTS, cell_states

LSB = 12.7e-3
PERIOD = 1e-9
VDDD = 1.2
TAU = 60e-12


def test_usage_errors(tmp_path, run_post):
    result, _ = run_post("post_static.py", tmp_path, use_env=False)
    assert_fails(result, "SIGNOFF_DIR")
    result, _ = run_post("post_spectrum.py", tmp_path, "--fs", "-1")
    assert_fails(result, "--fs")
    result, _ = run_post("post_ramp.py", tmp_path)
    assert_fails(result, "--launch0")


# spectrum

def spectrum_vectors():
    time = np.arange(0.0, 137e-9, 2e-12)
    window = 128 * PERIOD

    def tone(cycles, amplitude):
        return amplitude * np.sin(2 * np.pi * cycles * (time - 8e-9) / window + 1.0)

    vdiff = tone(61, 0.4) + tone(9, 0.4 * 10 ** (-45 / 20)) + 0.05
    # the settling periods draw far more, to catch a mean taken over the whole record
    settling = time < 8e-9 - 1e-12
    vdda = np.where(settling, 0.1, 2.7e-3 + 0.5e-3 * np.sin(2 * np.pi * time / PERIOD))
    vddd = np.where(settling, 0.1, 1.3e-3 + 2e-3 * np.sin(4 * np.pi * time / PERIOD))
    return {"time": time, "vdiff": vdiff, "power_vdda": vdda, "power_vddd": vddd}


@pytest.mark.parametrize("binary", [True, False])
def test_spectrum_good(tmp_path, run_post, binary):
    (tmp_path / "spectrum.raw").write_bytes(raw_text([("Transient Analysis", spectrum_vectors())], binary))
    result, figures = run_post("post_spectrum.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sfdr_db"] == pytest.approx(45.0, abs=0.1)
    assert figures["fundamental_v"] == pytest.approx(0.4, rel=1e-3)
    assert figures["spur_bin"] == 9
    assert figures["power_mw"] == pytest.approx(4.0, rel=1e-4)
    assert figures["power_vdda_mw"] == pytest.approx(2.7, rel=1e-4)
    assert figures["power_vddd_mw"] == pytest.approx(1.3, rel=1e-4)


def test_spectrum_bad_inputs(tmp_path, run_post):
    vectors = spectrum_vectors()
    del vectors["power_vddd"]
    (tmp_path / "spectrum.raw").write_bytes(raw_text([("Transient Analysis", vectors)]))
    result, _ = run_post("post_spectrum.py", tmp_path)
    assert_fails(result, "power_vddd")

    vectors = spectrum_vectors()
    vectors["power_vdda"] = -vectors["power_vdda"]
    (tmp_path / "spectrum.raw").write_bytes(raw_text([("Transient Analysis", vectors)]))
    result, _ = run_post("post_spectrum.py", tmp_path)
    assert_fails(result, "VDDA", "positive")

    (tmp_path / "spectrum.raw").write_bytes(raw_text([("Transient Analysis", spectrum_vectors())]))
    result, _ = run_post("post_spectrum.py", tmp_path, "--skip", "12")
    assert_fails(result, "measured span")


# glitch records

def clock_wave(time, opens):
    clock = np.zeros_like(time)
    for opening in opens:
        rise = np.clip((time - opening) / 20e-12 + 0.5, 0, 1)
        fall = np.clip((time - opening - PERIOD / 2) / 20e-12 + 0.5, 0, 1)
        clock += VDDD * (rise - fall)
    return clock


# code n of the glitch deck takes effect at the n-th rising edge of CK at the cells, each switch pair
# crosses 150 ps after it, and every unit's output steps 40 ps after its pair's crossing
GLITCH_CODES = [0, 0, 0, 63, 63, 63, 63, 23, 23, 31, 31, 31, 32, 32]
GLITCH_OPENS = 0.8e-9 + PERIOD * np.arange(len(GLITCH_CODES))
GLITCH_CELLS = (2, 4, 6, 8, 9, 10)
STEP_LAUNCH = 3.15e-9
CELL_LAUNCH = 9.15e-9
GLITCH_LAUNCH = 12.15e-9
CROSSING = 150e-12
DELAY = 40e-12


def glitch_vectors(on_late=0.0, lobes=()):
    """Units steered into a single pole, with the cells turning on at the 31-to-32 step on_late
    after those turning off."""
    time = np.arange(0.0, 14.5e-9, 0.5e-12)
    vdiff = np.full_like(time, -0.4)
    vectors = {"time": time}
    for cell in range(1, 11):
        states = [cell_states(code)[cell - 1] for code in GLITCH_CODES]
        sw = np.full_like(time, float(states[0]))
        for n in range(1, len(GLITCH_CODES)):
            if states[n] == states[n - 1]:
                continue
            direction = 1 if states[n] else -1
            crossing = GLITCH_OPENS[n] + CROSSING + (on_late if n == 12 and direction > 0 else 0.0)
            sw += direction * np.clip((time - crossing) / 40e-12 + 0.5, 0.0, 1.0)
            vdiff += direction * WEIGHTS[cell - 1] * LSB * -np.expm1(
                -np.clip(time - crossing - DELAY, 0.0, None) / TAU)
        if cell in GLITCH_CELLS:
            vectors[f"sw{cell}"] = VDDD * sw
            vectors[f"swb{cell}"] = VDDD * (1 - sw)
    for area, center in lobes:
        vdiff += area / (10e-12 * np.sqrt(2 * np.pi)) * np.exp(
            -0.5 * ((time - GLITCH_OPENS[12] - center) / 10e-12) ** 2)
    vectors |= {"vdiff": vdiff, "ck": clock_wave(time, GLITCH_OPENS), "vddd": np.full_like(time, VDDD)}
    return vectors


def glitch_options(**changes):
    options = {"--step-launch": STEP_LAUNCH, "--cell-launch": CELL_LAUNCH, "--cell-codes": "23,31",
               "--glitch-launch": GLITCH_LAUNCH} | changes
    return [word for pair in options.items() for word in pair]


def run_glitch(tmp_path, run_post, vectors, **changes):
    (tmp_path / "glitch.raw").write_bytes(raw_text([("Transient Analysis", vectors)]))
    return run_post("post_glitch.py", tmp_path, *glitch_options(**changes))


def test_glitch_clean(tmp_path, run_post):
    result, figures = run_glitch(tmp_path, run_post, glitch_vectors())
    assert result.returncode == 0, result.stderr
    assert figures["impulse_pvs"] < 1e-3
    assert figures["tau_ps"] == pytest.approx(60.0, rel=0.005)
    assert figures["anchor_delay_ps"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("on_late", [5e-12, -5e-12])
def test_glitch_group_skew(tmp_path, run_post, on_late):
    # 16 units turning on 5 ps apart from 15 turning off, against a reference at their weighted mean
    result, figures = run_glitch(tmp_path, run_post, glitch_vectors(on_late))
    assert result.returncode == 0, result.stderr
    assert figures["impulse_pvs"] >= 0.9
    assert figures["impulse_pvs"] == pytest.approx(16 * 30 / 31 * 5e-12 * LSB * 1e12, rel=0.01)
    assert figures["anchor_delay_ps"] == pytest.approx(40.0, abs=0.05)


def test_glitch_doublet(tmp_path, run_post):
    result, figures = run_glitch(tmp_path, run_post, glitch_vectors(lobes=[(0.4e-12, 300e-12), (-0.15e-12, 340e-12)]))
    assert result.returncode == 0, result.stderr
    assert figures["impulse_pvs"] == pytest.approx(0.25, rel=0.01)


def test_glitch_bad_inputs(tmp_path, run_post):
    vectors = glitch_vectors()
    del vectors["vddd"]
    result, _ = run_glitch(tmp_path, run_post, vectors)
    assert_fails(result, "vddd")

    vectors = glitch_vectors()
    del vectors["swb4"]
    result, _ = run_glitch(tmp_path, run_post, vectors)
    assert_fails(result, "swb4")

    # cell 8 stuck: its pair never crosses at the 31-to-32 step
    vectors = glitch_vectors()
    vectors["sw8"] = np.full_like(vectors["time"], VDDD)
    vectors["swb8"] = np.zeros_like(vectors["time"])
    result, _ = run_glitch(tmp_path, run_post, vectors)
    assert_fails(result, "cell 8", "crosses 0 times")

    result, _ = run_glitch(tmp_path, run_post, glitch_vectors(), **{"--glitch-launch": 20e-9})
    assert_fails(result, "no rising edge")

    result, _ = run_glitch(tmp_path, run_post, glitch_vectors(), **{"--cell-codes": "31,32"})
    assert_fails(result, "switches 6 cells")

    # the one-cell step launched where nothing switches
    result, _ = run_glitch(tmp_path, run_post, glitch_vectors(), **{"--cell-launch": 10.15e-9})
    assert_fails(result, "cell 4", "crosses 0 times")


# ngspice log of the run

def test_op_converged(tmp_path, run_post):
    result, figures = run_post("post_op.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"op_converged": 1}


# the required options of each post, which parses them before it reads the log
POSTS = {
    "post_op.py": [],
    "post_static.py": [],
    "post_ramp.py": ["--launch0", "4.15e-9"],
    "post_spectrum.py": [],
    "post_glitch.py": glitch_options(),
    "post_latch.py": ["--codes", "0,63,0"],
    "post_timing.py": ["--hold-launch", "0", "--setup-launch", "400e-12", "--hold-launch-2g", "50e-12",
                       "--setup-launch-2g", "250e-12", "--codes", "0,63,0"],
}


def test_every_post_is_listed():
    scripts = {name for name in os.listdir(os.path.join(ROOT, "python")) if name.startswith("post_")}
    assert scripts == set(POSTS)


@pytest.mark.parametrize("script", sorted(POSTS))
@pytest.mark.parametrize("log, words", [
    ("run_fallback.log", ["run.log", "fell back", "Transient op started"]),
    ("run_error.log", ["run.log", "an error", "RHS"]),
    ("run_timestep.log", ["run.log", "time step too small", "trouble with node"]),
])
def test_bad_log(tmp_path, run_post, script, log, words):
    result, _ = run_post(script, tmp_path, *POSTS[script], log=log)
    assert_fails(result, *words)


@pytest.mark.parametrize("script", sorted(POSTS))
def test_empty_or_missing_log(tmp_path, run_post, script):
    result, _ = run_post(script, tmp_path, *POSTS[script], log=None)
    assert_fails(result, "run.log", "missing")

    (tmp_path / "run.log").write_text("")
    result, _ = run_post(script, tmp_path, *POSTS[script], log=None)
    assert_fails(result, "run.log", "empty")

    # cut before the first analysis
    clean = open(os.path.join(ROOT, "tests", "cases", "run_clean.log")).read()
    (tmp_path / "run.log").write_text(clean[:clean.index("Doing analysis")])
    result, _ = run_post(script, tmp_path, *POSTS[script], log=None)
    assert_fails(result, "run.log", "no analysis")

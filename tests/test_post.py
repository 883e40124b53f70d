import numpy as np
import pytest

from conftest import raw_text
from switching import cell_states

LSB = 12.7e-3
PERIOD = 1e-9
VDDD = 1.2
TAU = 60e-12


# static sweep

def static_vectors(step_after=40, step_lsb=0.3):
    codes = np.arange(64.0)
    vdiff = -0.4 + LSB * codes
    vdiff[step_after + 1:] += step_lsb * LSB
    vectors = {"code": codes, "vdiff": vdiff, "iarray": np.full(64, 2.01e-3), "vddd": np.full(64, VDDD)}
    states = np.array([cell_states(code) for code in range(64)], dtype=bool)
    for cell in range(10):
        vectors[f"gate{2 * cell + 1}"] = np.where(states[:, cell], VDDD - 0.02, 0.01)
        vectors[f"gate{2 * cell + 2}"] = np.where(states[:, cell], 0.01, VDDD - 0.02)
    return vectors


def staircase(vectors, hold=4e-9, launch=150e-12):
    starts = launch + hold * np.arange(64) + 0.05 * hold
    ends = launch + hold * np.arange(1, 65)
    time = np.concatenate([[0.0], np.column_stack([starts, ends]).ravel()])
    wave = {"time": time}
    for name, values in vectors.items():
        if name != "code":
            values = np.asarray(values, dtype=float)
            wave[name] = np.concatenate([[values[0]], np.repeat(values, 2)])
    return wave


def write_static(folder, vectors, name="static.raw", binary=True):
    (folder / name).write_bytes(raw_text([("Transient Analysis", staircase(vectors))], binary))


def assert_fails(result, *words):
    assert result.returncode == 1
    assert result.stdout == ""
    message = result.stderr.strip()
    assert message and "\n" not in message, result.stderr
    for word in words:
        assert word in message, message


@pytest.mark.parametrize("binary", [True, False])
def test_static_good(tmp_path, run_post, binary):
    write_static(tmp_path, static_vectors(), binary=binary)
    result, figures = run_post("post_static.py", tmp_path)
    assert result.returncode == 0, result.stderr
    scale = 1 + 0.3 / 63
    assert figures["dnl_max_lsb"] == pytest.approx(1.3 / scale - 1, abs=1e-6)
    assert figures["dnl_worst_code"] == 40
    # the stretched endpoint LSB pulls code 40 further off than the step lifts code 41
    assert figures["inl_max_lsb"] == pytest.approx(40 - 40 / scale, abs=1e-6)
    assert figures["inl_worst_code"] == 40
    assert figures["lsb_mv"] == pytest.approx(12.7 * scale, rel=1e-5)
    assert figures["fullscale_ma"] == pytest.approx(2.01, rel=1e-9)


def test_static_narrow_step_and_dir_option(tmp_path, run_post):
    write_static(tmp_path, static_vectors(step_after=10, step_lsb=-0.4))
    result, figures = run_post("post_static.py", "unused", "--dir", tmp_path, use_env=False)
    assert result.returncode == 0, result.stderr
    scale = 1 - 0.4 / 63
    assert figures["dnl_max_lsb"] == pytest.approx(1 - 0.6 / scale, abs=1e-6)
    assert figures["dnl_worst_code"] == 10


def test_static_gate_at_mid_rail(tmp_path, run_post):
    vectors = static_vectors()
    vectors["gate7"][33] = 0.6
    write_static(tmp_path, vectors)
    result, _ = run_post("post_static.py", tmp_path)
    assert_fails(result, "gate7", "code 33")


def test_static_cell_against_map(tmp_path, run_post):
    # T3 and T7 swapped for T1 and T5, as a decoder built with nand where nor belongs
    vectors = static_vectors()
    for a, b in ((1, 3), (5, 7)):
        for side in (1, 2):
            first, second = f"gate{2 * a - 2 + side}", f"gate{2 * b - 2 + side}"
            vectors[first], vectors[second] = vectors[second].copy(), vectors[first].copy()
    write_static(tmp_path, vectors)
    result, _ = run_post("post_static.py", tmp_path)
    assert_fails(result, "cell 1", "code 16", "decoder map")


def test_static_dead_array(tmp_path, run_post):
    vectors = static_vectors()
    vectors["iarray"] = np.full(64, 2e-9)
    write_static(tmp_path, vectors)
    result, _ = run_post("post_static.py", tmp_path)
    assert_fails(result, "bias has not started")


def test_static_falling_output(tmp_path, run_post):
    vectors = static_vectors()
    vectors["vdiff"] = vectors["vdiff"][::-1].copy()
    write_static(tmp_path, vectors)
    result, _ = run_post("post_static.py", tmp_path)
    assert_fails(result, "does not rise")


def test_static_bad_inputs(tmp_path, run_post):
    result, _ = run_post("post_static.py", tmp_path)
    assert_fails(result, "static.raw", "no such file")

    vectors = static_vectors()
    del vectors["gate12"]
    write_static(tmp_path, vectors)
    result, _ = run_post("post_static.py", tmp_path)
    assert_fails(result, "gate12")

    wave = staircase(static_vectors())
    short = {name: values[:-10] for name, values in wave.items()}
    (tmp_path / "static.raw").write_bytes(raw_text([("Transient Analysis", short)]))
    result, _ = run_post("post_static.py", tmp_path)
    assert_fails(result, "does not cover")

    # code 20 still creeping up by 0.5 LSB over the last eighth of its hold: the static post reports
    # it as a figure, which its own row judges
    wave = staircase(static_vectors())
    end = 150e-12 + 4e-9 * 21
    last = int(np.flatnonzero(np.isclose(wave["time"], end, rtol=0, atol=1e-15))[0])
    wave["vdiff"][last] += 0.5 * LSB
    (tmp_path / "static.raw").write_bytes(raw_text([("Transient Analysis", wave)]))
    result, figures = run_post("post_static.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["hold_motion_lsb"] > 0.02

    data = raw_text([("Transient Analysis", staircase(static_vectors()))])
    (tmp_path / "static.raw").write_bytes(data[:-100])
    result, _ = run_post("post_static.py", tmp_path)
    assert_fails(result, "truncated")

    (tmp_path / "static.raw").write_bytes(data.replace(b"Plotname:", b"Plot name:"))
    result, _ = run_post("post_static.py", tmp_path)
    assert_fails(result, "unknown header field")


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
    power = np.where(time < 8e-9 - 1e-12, 0.1, 4e-3 + 2e-3 * np.sin(2 * np.pi * time / PERIOD))
    return {"time": time, "vdiff": vdiff, "power": power}


@pytest.mark.parametrize("binary", [True, False])
def test_spectrum_good(tmp_path, run_post, binary):
    (tmp_path / "spectrum.raw").write_bytes(raw_text([("Transient Analysis", spectrum_vectors())], binary))
    result, figures = run_post("post_spectrum.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sfdr_db"] == pytest.approx(45.0, abs=0.1)
    assert figures["fundamental_v"] == pytest.approx(0.4, rel=1e-3)
    assert figures["spur_bin"] == 9
    assert figures["power_mw"] == pytest.approx(4.0, rel=1e-4)


def test_spectrum_bad_inputs(tmp_path, run_post):
    vectors = spectrum_vectors()
    del vectors["power"]
    (tmp_path / "spectrum.raw").write_bytes(raw_text([("Transient Analysis", vectors)]))
    result, _ = run_post("post_spectrum.py", tmp_path)
    assert_fails(result, "power")

    (tmp_path / "spectrum.raw").write_bytes(raw_text([("Transient Analysis", spectrum_vectors())]))
    result, _ = run_post("post_spectrum.py", tmp_path, "--skip", "12")
    assert_fails(result, "measured span")


# ramp and glitch records

def clock_wave(time, opens):
    clock = np.zeros_like(time)
    for opening in opens:
        rise = np.clip((time - opening) / 20e-12 + 0.5, 0, 1)
        fall = np.clip((time - opening - PERIOD / 2) / 20e-12 + 0.5, 0, 1)
        clock += VDDD * (rise - fall)
    return clock


def settle(time, starts, targets, first):
    values = np.full_like(time, first)
    previous = first
    for start, target in zip(starts, targets):
        values += (target - previous) * -np.expm1(-np.clip(time - start, 0.0, None) / TAU)
        previous = target
    return values


CODES = np.array(list(range(64)) + list(range(63, -1, -1)))
LAUNCH0 = 2.15e-9


def ramp_files(folder, move_index=None, move_lsb=0.0, tail=2 * PERIOD):
    levels = -0.4 + LSB * np.arange(64) + 0.05 * LSB * np.cos(np.arange(64))
    static = {"code": np.arange(64.0), "vdiff": levels}
    (folder / "ramp_static.raw").write_bytes(raw_text([("Transient Analysis", staircase(static))]))

    opens = LAUNCH0 - 0.15e-9 + 0.59e-9 + PERIOD * np.arange(128)
    time = np.arange(0.0, opens[-1] + tail, 1e-12)
    vdiff = settle(time, opens + 70e-12, levels[CODES], levels[0])
    if move_index is not None:
        late = opens[move_index] + 0.8 * PERIOD
        vdiff += move_lsb * LSB * (time > late) * (time < opens[move_index] + PERIOD + 70e-12)
    vectors = {"time": time, "vdiff": vdiff, "ck": clock_wave(time, np.concatenate(([opens[0] - PERIOD], opens))),
               "vddd": np.full_like(time, VDDD)}
    (folder / "ramp.raw").write_bytes(raw_text([("Transient Analysis", vectors)]))


def test_ramp_settled(tmp_path, run_post):
    ramp_files(tmp_path)
    result, figures = run_post("post_ramp.py", tmp_path, "--launch0", LAUNCH0)
    assert result.returncode == 0, result.stderr
    assert figures["settle_error_lsb"] < 0.05


def test_ramp_hold_failure(tmp_path, run_post):
    ramp_files(tmp_path, move_index=100, move_lsb=-0.3)
    result, figures = run_post("post_ramp.py", tmp_path, "--launch0", LAUNCH0)
    assert result.returncode == 0, result.stderr
    assert figures["settle_error_lsb"] == pytest.approx(0.3, abs=0.01)
    assert figures["settle_worst_index"] == 100
    assert figures["settle_worst_code"] == 27


def test_ramp_bad_inputs(tmp_path, run_post):
    ramp_files(tmp_path, tail=0.9 * PERIOD)
    result, _ = run_post("post_ramp.py", tmp_path, "--launch0", LAUNCH0)
    assert_fails(result, "code index 127", "not covered")

    ramp_files(tmp_path)
    result, _ = run_post("post_ramp.py", tmp_path, "--launch0", LAUNCH0 + 10e-9)
    assert_fails(result, "no rising edge", "code index 118")

    (tmp_path / "ramp_static.raw").write_bytes(b"")
    result, _ = run_post("post_ramp.py", tmp_path, "--launch0", LAUNCH0)
    assert_fails(result, "ramp_static.raw", "empty")


STEP_LAUNCH = 3.15e-9
GLITCH_LAUNCH = 10.15e-9


def glitch_vectors(lobes=()):
    opens = 0.44e-9 + PERIOD * np.arange(1, 14)
    time = np.arange(0.0, 14e-9, 0.5e-12)
    levels = -0.4 + LSB * np.array([0, 63, 31, 32])
    changes = opens[[2, 5, 9]] + 70e-12
    vdiff = settle(time, changes, levels[1:], levels[0])
    for area, center in lobes:
        vdiff += area / (10e-12 * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - opens[9] - center) / 10e-12) ** 2)
    return {"time": time, "vdiff": vdiff, "ck": clock_wave(time, opens), "vddd": np.full_like(time, VDDD)}


def run_glitch(tmp_path, run_post, vectors):
    (tmp_path / "glitch.raw").write_bytes(raw_text([("Transient Analysis", vectors)]))
    return run_post("post_glitch.py", tmp_path, "--step-launch", STEP_LAUNCH, "--glitch-launch", GLITCH_LAUNCH)


def test_glitch_clean(tmp_path, run_post):
    result, figures = run_glitch(tmp_path, run_post, glitch_vectors())
    assert result.returncode == 0, result.stderr
    assert figures["impulse_pvs"] < 1e-3
    assert figures["tau_ps"] == pytest.approx(60.0, rel=0.005)


def test_glitch_doublet(tmp_path, run_post):
    result, figures = run_glitch(tmp_path, run_post, glitch_vectors([(0.4e-12, 300e-12), (-0.15e-12, 340e-12)]))
    assert result.returncode == 0, result.stderr
    assert figures["impulse_pvs"] == pytest.approx(0.25, rel=0.01)


def test_glitch_bad_inputs(tmp_path, run_post):
    vectors = glitch_vectors()
    del vectors["vddd"]
    result, _ = run_glitch(tmp_path, run_post, vectors)
    assert_fails(result, "vddd")

    (tmp_path / "glitch.raw").write_bytes(raw_text([("Transient Analysis", glitch_vectors())]))
    result, _ = run_post("post_glitch.py", tmp_path, "--step-launch", STEP_LAUNCH, "--glitch-launch", 20e-9)
    assert_fails(result, "no rising edge")


# operating point of a plain deck

def test_op_converged(tmp_path, run_post):
    (tmp_path / "run.log").write_text(
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
        "No. of Data Rows : 1\nfullscale_ma = 2.0073167071e+00\n")
    result, figures = run_post("post_op.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"op_converged": 1}


@pytest.mark.parametrize("text, words", [
    ("Doing analysis at TEMP = 27.0\nNote: Transient op started\nNote: Transient op finished successfully\n",
     "fell back"),
    ("Doing analysis at TEMP = 27.0\nError: no such vector voutp\n", "an error"),
    ("", "no analysis"),
])
def test_op_failures(tmp_path, run_post, text, words):
    (tmp_path / "run.log").write_text(text)
    result, _ = run_post("post_op.py", tmp_path)
    assert result.returncode != 0
    assert words in result.stderr


def test_op_missing_log(tmp_path, run_post):
    result, _ = run_post("post_op.py", tmp_path)
    assert result.returncode != 0
    assert "run.log" in result.stderr

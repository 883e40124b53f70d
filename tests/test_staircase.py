import numpy as np
import pytest

from conftest import assert_fails, raw_text
from staircase import GATES, Capture, capture_edges, next_edges, read_staircase
from switching import cell_states

PERIOD = 1e-9
VDDD = 1.2
LSB = 12.7e-3
TAU = 60e-12
DELAY = 150e-12
LAUNCH = 150e-12
GRID = 2.5e-12
RAMP = list(range(64)) + list(range(63, -1, -1))
LAUNCH0 = 4.15e-9


# synthetic records of the clocked circuit

def clocked(codes, levels, launch, latency, tail, missing=None, kick=0.2):
    """Time, CK at the cells, switch gates and output for codes launched one a period, with the
    capture edges at launch + latency, the switch-pair crossings DELAY after them, and a kick of
    the output by kick LSB just after every CK edge."""
    codes = list(codes)
    edges = launch + latency + PERIOD * np.arange(len(codes))
    time = np.arange(0.0, edges[-1] + tail, GRID)

    phase = np.mod(time - edges[0] + PERIOD / 4, PERIOD) - PERIOD / 4
    rise = np.clip(phase / 30e-12 + 0.5, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / 30e-12 + 0.5, 0, 1)
    clock = VDDD * (rise - fall)
    if missing is not None:
        clock[np.abs(time - edges[missing] - PERIOD / 4) < PERIOD / 2] = 0.0

    vdiff = np.full_like(time, levels[codes[0]])
    gates = []
    for state in cell_states(codes[0]):
        gates += [np.full_like(time, VDDD * state), np.full_like(time, VDDD * (1 - state))]
    for index in range(1, len(codes)):
        start = edges[index] + DELAY
        vdiff += (levels[codes[index]] - levels[codes[index - 1]]) * -np.expm1(-np.clip(time - start, 0, None) / TAU)
        move = np.clip((time - start) / 20e-12 + 0.5, 0, 1)
        for cell, (old, new) in enumerate(zip(cell_states(codes[index - 1]), cell_states(codes[index]))):
            gates[2 * cell] += VDDD * (new - old) * move
            gates[2 * cell + 1] -= VDDD * (new - old) * move
    for shift in (0.0, PERIOD / 2):
        vdiff += kick * LSB * np.exp(-0.5 * ((phase - shift - 30e-12) / 10e-12) ** 2)

    vectors = {"time": time, "vdiff": vdiff, "ck": clock, "vddd": np.full_like(time, VDDD)}
    vectors.update(zip(GATES, gates))
    return vectors, edges


def ideal_levels(step_lsb=(), codes=()):
    levels = -0.4 + LSB * np.arange(64)
    for size, code in zip(step_lsb, codes):
        levels[code + 1:] += size * LSB
    return levels


def staircase_record(levels, latency=0.71e-9, iarray=2.01e-3, tail=0.3 * PERIOD, **options):
    vectors, edges = clocked(list(range(64)) + [63], levels, LAUNCH, latency, tail, **options)
    vectors["iarray"] = np.full_like(vectors["time"], iarray)
    return vectors, edges


def write(folder, name, vectors):
    (folder / name).write_bytes(raw_text([("Transient Analysis", vectors)]))


def run_static(folder, run_post, vectors):
    write(folder, "static.raw", vectors)
    return run_post("post_static.py", folder, "--fs", 1e9, "--launch", LAUNCH)


# capture edges

@pytest.mark.parametrize("latency", [0.71e-9, 1.36e-9])
def test_capture_edges_measures_latency(latency):
    vectors, edges = clocked(RAMP, ideal_levels(), LAUNCH0, latency, 2 * PERIOD)
    gates = [vectors[name] for name in GATES]
    launches = LAUNCH0 + PERIOD * np.arange(len(RAMP))
    capture = capture_edges(vectors["time"], vectors["ck"], vectors["vddd"], gates, RAMP, launches, PERIOD)
    assert capture.latency == pytest.approx(latency, abs=1e-12)
    assert np.allclose(capture.edges, edges, atol=1e-12)
    assert np.allclose(capture.delays, DELAY, atol=1e-12)


def test_capture_edges_missing_edge():
    vectors, _ = clocked(RAMP, ideal_levels(), LAUNCH0, 0.71e-9, 2 * PERIOD, missing=64)
    gates = [vectors[name] for name in GATES]
    launches = LAUNCH0 + PERIOD * np.arange(len(RAMP))
    with pytest.raises(ValueError, match="no rising edge of CK.*code index 64"):
        capture_edges(vectors["time"], vectors["ck"], vectors["vddd"], gates, RAMP, launches, PERIOD)


def test_capture_edges_extra_crossing():
    vectors, edges = clocked(RAMP, ideal_levels(), LAUNCH0, 0.71e-9, 2 * PERIOD)
    glitch = np.abs(vectors["time"] - edges[70] - 500e-12) < 20e-12
    vectors["gate3"][glitch], vectors["gate4"][glitch] = vectors["gate4"][glitch], vectors["gate3"][glitch]
    gates = [vectors[name] for name in GATES]
    launches = LAUNCH0 + PERIOD * np.arange(len(RAMP))
    with pytest.raises(ValueError, match="cell 2 switches 4 times, the codes ask for 2"):
        capture_edges(vectors["time"], vectors["ck"], vectors["vddd"], gates, RAMP, launches, PERIOD)


def test_capture_edges_late_capture():
    codes = [0, 1, 1, 1, 0, 0]
    vectors, edges = clocked(codes, ideal_levels(), LAUNCH0, 0.71e-9, 2 * PERIOD)
    time = vectors["time"]
    on = np.clip((time - edges[2] - DELAY) / 20e-12 + 0.5, 0, 1) - np.clip((time - edges[4] - DELAY) / 20e-12 + 0.5, 0, 1)
    vectors["gate19"], vectors["gate20"] = VDDD * on, VDDD * (1 - on)
    gates = [vectors[name] for name in GATES]
    launches = LAUNCH0 + PERIOD * np.arange(len(codes))
    with pytest.raises(ValueError, match="code index [14] is captured .* for the others, so a CK edge is missing or extra"):
        capture_edges(time, vectors["ck"], vectors["vddd"], gates, codes, launches, PERIOD)


def test_capture_edges_glitch_on_clock():
    vectors, edges = clocked(RAMP, ideal_levels(), LAUNCH0, 0.71e-9, 2 * PERIOD)
    dip = np.abs(vectors["time"] - edges[64] - 60e-12) < 15e-12
    vectors["ck"][dip] = 0.0
    gates = [vectors[name] for name in GATES]
    launches = LAUNCH0 + PERIOD * np.arange(len(RAMP))
    with pytest.raises(ValueError, match="CK at the cells rises 2 times .* code index 64"):
        capture_edges(vectors["time"], vectors["ck"], vectors["vddd"], gates, RAMP, launches, PERIOD)


def test_next_edges():
    edges = np.array([1.0, 2.0, 3.0]) * PERIOD
    capture = Capture(edges, np.array([1.0, 2.0, 3.0, 4.0]) * PERIOD, 0.7 * PERIOD, np.array([DELAY]))
    assert np.allclose(next_edges(capture, PERIOD), edges + PERIOD)
    late = capture._replace(rising=np.array([1.0, 2.0, 3.0, 4.5]) * PERIOD)
    with pytest.raises(ValueError, match="CK rises 1.5 periods after the edge that captures code index 2"):
        next_edges(late, PERIOD)
    with pytest.raises(ValueError, match="no rising edge of CK at the cells after"):
        next_edges(capture._replace(rising=edges), PERIOD)


def test_capture_edges_undecided_start():
    vectors, _ = clocked(RAMP, ideal_levels(), LAUNCH0, 0.71e-9, 2 * PERIOD)
    vectors["gate1"][:100] = VDDD
    gates = [vectors[name] for name in GATES]
    launches = LAUNCH0 + PERIOD * np.arange(len(RAMP))
    with pytest.raises(ValueError, match="cell 1 has SW and SWB on the same rail at the start"):
        capture_edges(vectors["time"], vectors["ck"], vectors["vddd"], gates, RAMP, launches, PERIOD)


# staircase reading

@pytest.mark.parametrize("latency", [0.71e-9, 1.36e-9])
def test_staircase_reads_levels(tmp_path, latency):
    levels = ideal_levels() + 0.05 * LSB * np.sin(np.arange(64))
    vectors, edges = staircase_record(levels, latency=latency)
    write(tmp_path, "static.raw", vectors)
    staircase = read_staircase(tmp_path / "static.raw", ["iarray"], LAUNCH, PERIOD)
    assert np.allclose(staircase.levels, levels, atol=1e-4 * LSB)
    assert np.allclose(staircase.reads, edges[1:] - PERIOD / 8, atol=1e-12)
    assert staircase.capture.latency == pytest.approx(latency, abs=1e-12)
    assert staircase.motion.max() < 1e-3
    assert np.allclose(staircase.values["iarray"], 2.01e-3)


def test_staircase_must_be_covered(tmp_path):
    vectors, _ = staircase_record(ideal_levels(), tail=-0.5 * PERIOD)
    write(tmp_path, "static.raw", vectors)
    with pytest.raises(ValueError, match="does not cover"):
        read_staircase(tmp_path / "static.raw", [], LAUNCH, PERIOD)


def test_staircase_missing_edge(tmp_path):
    vectors, _ = staircase_record(ideal_levels(), missing=30)
    write(tmp_path, "static.raw", vectors)
    with pytest.raises(ValueError, match="static.raw: no rising edge of CK.*code index 30"):
        read_staircase(tmp_path / "static.raw", [], LAUNCH, PERIOD)


@pytest.mark.parametrize("codes", [(20, 45), (45, 20)])
def test_staircase_moving_level(tmp_path, codes):
    vectors, edges = staircase_record(ideal_levels())
    time = vectors["time"]
    for code, size in zip(codes, (0.1, 0.05)):
        end = edges[code + 1] - PERIOD / 8
        creep = np.clip((time - end + PERIOD / 8) / (PERIOD / 8), 0, 1) * (time < end + 50e-12)
        vectors["vdiff"] = vectors["vdiff"] + size * LSB * creep
    write(tmp_path, "static.raw", vectors)
    staircase = read_staircase(tmp_path / "static.raw", [], LAUNCH, PERIOD, strict=False)
    assert staircase.motion.max() == pytest.approx(0.1, abs=0.002)
    assert int(np.argmax(staircase.motion)) == codes[0]
    with pytest.raises(ValueError, match=f"code {codes[0]} still moves by 0.1"):
        read_staircase(tmp_path / "static.raw", [], LAUNCH, PERIOD)


def test_staircase_two_periods_a_code(tmp_path):
    levels = ideal_levels([0.3], [20])
    codes = [code // 2 for code in range(128)] + [63]
    vectors, edges = clocked(codes, levels, LAUNCH, 0.71e-9, 0.3 * PERIOD)
    write(tmp_path, "static.raw", vectors)
    staircase = read_staircase(tmp_path / "static.raw", [], LAUNCH, PERIOD)
    assert staircase.periods == 2
    assert np.allclose(staircase.reads, edges[2::2] - PERIOD / 8, atol=1e-12)
    assert np.allclose(staircase.levels, levels, atol=1e-4 * LSB)


def test_staircase_uneven_hold(tmp_path):
    codes = list(range(30)) + [29] + list(range(30, 64)) + [63]
    vectors, _ = clocked(codes, ideal_levels(), LAUNCH, 0.71e-9, 0.3 * PERIOD)
    write(tmp_path, "static.raw", vectors)
    with pytest.raises(ValueError, match="switches 2 periods after its crossing .* against 1 periods"):
        read_staircase(tmp_path / "static.raw", [], LAUNCH, PERIOD)


def test_staircase_cut_short(tmp_path):
    vectors, _ = staircase_record(ideal_levels())
    short = {name: wave[vectors["time"] < 40e-9] for name, wave in vectors.items()}
    write(tmp_path, "static.raw", short)
    with pytest.raises(ValueError, match="does not cover the 64 codes"):
        read_staircase(tmp_path / "static.raw", [], LAUNCH, PERIOD)


# static post

@pytest.mark.parametrize("size", [0.3, -0.4])
def test_static_planted_step(tmp_path, run_post, size):
    result, figures = run_static(tmp_path, run_post, staircase_record(ideal_levels([size], [40]), latency=1.36e-9)[0])
    assert result.returncode == 0, result.stderr
    scale = 1 + size / 63
    assert figures["dnl_max_lsb"] == pytest.approx(abs((1 + size) / scale - 1), abs=1e-4)
    assert figures["dnl_worst_code"] == 40
    assert figures["lsb_mv"] == pytest.approx(12.7 * scale, rel=1e-4)
    assert figures["inl_max_lsb"] == pytest.approx(abs(40 - 40 / scale), abs=1e-4)
    assert figures["fullscale_ma"] == pytest.approx(2.01, rel=1e-9)
    assert figures["latency_ps"] == pytest.approx(1360, abs=1)
    assert figures["switch_delay_ps"] == pytest.approx(DELAY * 1e12, abs=1)
    assert figures["hold_motion_lsb"] < 1e-3
    assert figures["hold_periods"] == 1


@pytest.mark.parametrize("codes, worst", [((10, 50), 10), ((50, 10), 50)])
def test_static_worst_of_two_steps(tmp_path, run_post, codes, worst):
    result, figures = run_static(tmp_path, run_post, staircase_record(ideal_levels([0.4, -0.25], codes))[0])
    assert result.returncode == 0, result.stderr
    scale = 1 + 0.15 / 63
    assert figures["dnl_worst_code"] == worst
    assert figures["dnl_max_lsb"] == pytest.approx(1.4 / scale - 1, abs=1e-4)


def test_static_moving_level_is_reported(tmp_path, run_post):
    vectors, edges = staircase_record(ideal_levels())
    end = edges[21] - PERIOD / 8
    time = vectors["time"]
    vectors["vdiff"] = vectors["vdiff"] + 0.5 * LSB * np.clip((time - end + PERIOD / 8) / (PERIOD / 8), 0, 1) * (time < end + 50e-12)
    result, figures = run_static(tmp_path, run_post, vectors)
    assert result.returncode == 0, result.stderr
    assert figures["hold_motion_lsb"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("iarray, passes", [(1.81e-3, True), (1.79e-3, False), (2e-9, False)])
def test_static_fullscale_guard(tmp_path, run_post, iarray, passes):
    result, figures = run_static(tmp_path, run_post, staircase_record(ideal_levels(), iarray=iarray)[0])
    if passes:
        assert result.returncode == 0, result.stderr
        assert figures["fullscale_ma"] == pytest.approx(1.81)
    else:
        assert_fails(result, "code 63", "under 90 percent", "bias has not fully started")


def test_static_gate_at_mid_rail(tmp_path, run_post):
    vectors, edges = staircase_record(ideal_levels())
    near = np.abs(vectors["time"] - (edges[34] - PERIOD / 8)) < 100e-12
    vectors["gate7"][near] = 0.6
    result, _ = run_static(tmp_path, run_post, vectors)
    assert_fails(result, "gate7", "code 33", "rail")


def test_static_cell_against_map(tmp_path, run_post):
    # T3 and T7 swapped for T1 and T5, as a decoder built with nand where nor belongs
    vectors, _ = staircase_record(ideal_levels())
    for first, second in ((1, 3), (5, 7)):
        for side in (1, 2):
            a, b = f"gate{2 * first - 2 + side}", f"gate{2 * second - 2 + side}"
            vectors[a], vectors[b] = vectors[b].copy(), vectors[a].copy()
    result, _ = run_static(tmp_path, run_post, vectors)
    assert_fails(result, "code index 16", "not one edge")


def test_static_inverted_cell(tmp_path, run_post):
    vectors, _ = staircase_record(ideal_levels())
    vectors["gate17"], vectors["gate18"] = vectors["gate18"].copy(), vectors["gate17"].copy()
    result, _ = run_static(tmp_path, run_post, vectors)
    assert_fails(result, "cell 9 is on at the start of the record", "decoder map")


def test_static_falling_output(tmp_path, run_post):
    result, _ = run_static(tmp_path, run_post, staircase_record(ideal_levels()[::-1].copy())[0])
    assert_fails(result, "does not rise")


def test_static_dir_option(tmp_path, run_post):
    write(tmp_path, "static.raw", staircase_record(ideal_levels([-0.4], [10]))[0])
    result, figures = run_post("post_static.py", "unused", "--dir", tmp_path, use_env=False)
    assert result.returncode == 0, result.stderr
    assert figures["dnl_worst_code"] == 10
    assert figures["dnl_max_lsb"] == pytest.approx(1 - 0.6 / (1 - 0.4 / 63), abs=1e-4)


def test_static_bad_inputs(tmp_path, run_post):
    vectors, _ = staircase_record(ideal_levels())
    del vectors["ck"]
    result, _ = run_static(tmp_path, run_post, vectors)
    assert_fails(result, "no vector 'ck'")

    write(tmp_path, "static.raw", staircase_record(ideal_levels())[0])
    result, _ = run_post("post_static.py", tmp_path, log="run_fallback.log")
    assert_fails(result, "fell back")

    (tmp_path / "run.log").unlink()
    result, _ = run_post("post_static.py", tmp_path, log=None)
    assert_fails(result, "run.log", "missing")

    result, _ = run_post("post_static.py", tmp_path, use_env=False)
    assert_fails(result, "SIGNOFF_DIR")


# ramp post

def ramp_files(folder, moves=(), tail=2 * PERIOD, missing=None, static_creep=0.0):
    levels = ideal_levels() + 0.05 * LSB * np.cos(np.arange(64))
    vectors, edges = staircase_record(levels)
    if static_creep:
        end = edges[11] - PERIOD / 8
        time = vectors["time"]
        vectors["vdiff"] = vectors["vdiff"] + static_creep * LSB * np.clip((time - end + PERIOD / 8) / (PERIOD / 8), 0, 1)
    del vectors["iarray"]
    write(folder, "ramp_static.raw", vectors)

    vectors, edges = clocked(RAMP, levels, LAUNCH0, 1.36e-9, tail, missing=missing)
    time = vectors["time"]
    for index, size in moves:
        late = (time > edges[index] + 0.8 * PERIOD) & (time < edges[index] + PERIOD)
        vectors["vdiff"] = vectors["vdiff"] + size * LSB * late
    write(folder, "ramp.raw", vectors)


def run_ramp(folder, run_post):
    return run_post("post_ramp.py", folder, "--fs", 1e9, "--launch0", LAUNCH0, "--launch", LAUNCH)


def test_ramp_settled(tmp_path, run_post):
    ramp_files(tmp_path)
    result, figures = run_ramp(tmp_path, run_post)
    assert result.returncode == 0, result.stderr
    # the kick of each CK edge lands in the window, 0.2 LSB at its peak
    assert figures["settle_error_lsb"] == pytest.approx(0.2, abs=0.01)
    assert figures["latency_ps"] == pytest.approx(1360, abs=1)
    assert figures["static_latency_ps"] == pytest.approx(710, abs=1)
    assert figures["static_hold_periods"] == 1


@pytest.mark.parametrize("moves, worst", [(((100, -0.5), (30, 0.4)), 100), (((100, 0.4), (30, -0.5)), 30)])
def test_ramp_late_moves(tmp_path, run_post, moves, worst):
    ramp_files(tmp_path, moves=moves)
    result, figures = run_ramp(tmp_path, run_post)
    assert result.returncode == 0, result.stderr
    assert figures["settle_error_lsb"] == pytest.approx(0.5, abs=0.01)
    assert figures["settle_worst_index"] == worst
    assert figures["settle_worst_code"] == RAMP[worst]


def test_ramp_bad_inputs(tmp_path, run_post):
    ramp_files(tmp_path, missing=90)
    result, _ = run_ramp(tmp_path, run_post)
    assert_fails(result, "ramp.raw", "no rising edge of CK", "code index 90")

    ramp_files(tmp_path, tail=0.6 * PERIOD)
    result, _ = run_ramp(tmp_path, run_post)
    assert_fails(result, "ramp.raw", "no rising edge of CK at the cells after", "code index 127")

    ramp_files(tmp_path, static_creep=0.1)
    result, _ = run_ramp(tmp_path, run_post)
    assert_fails(result, "ramp_static.raw", "code 10 still moves")

    ramp_files(tmp_path)
    (tmp_path / "ramp_static.raw").write_bytes(b"")
    result, _ = run_ramp(tmp_path, run_post)
    assert_fails(result, "ramp_static.raw", "empty")

    result, _ = run_post("post_ramp.py", tmp_path)
    assert_fails(result, "--launch0")

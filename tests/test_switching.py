import numpy as np
import pytest

from conftest import raw_text
from switching import (WEIGHTS, cell_states, crossings, group_skew, pair_crossings, switch_delays,
                       switching_steps)

PERIOD = 1e-9
VDDD = 1.2


# decoder map

def test_map_weights_sum_to_code():
    for code in range(64):
        assert sum(w for w, on in zip(WEIGHTS, cell_states(code)) if on) == code


def test_map_midscale():
    # 31 to 32: T2 and T6 turn on, T4 and the binary cells turn off
    assert cell_states(31) == (0, 0, 1, 1, 0, 0, 1, 1, 1, 1)
    assert cell_states(32) == (0, 1, 1, 0, 0, 1, 1, 0, 0, 0)
    with pytest.raises(ValueError, match="outside"):
        cell_states(64)


def test_switching_steps():
    assert switching_steps([0, 63, 63, 0, 32], 1) == [(0, 1), (2, -1), (3, 1)]
    assert switching_steps([0, 31, 32], 9) == [(0, 1), (1, -1)]


# crossings

def test_crossings_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert crossings(t, v, 0.25, 1) == pytest.approx([0.25, 2.5])
    assert crossings(t, v, 0.25, -1) == pytest.approx([1.75])
    with pytest.raises(ValueError, match="direction"):
        crossings(t, v, 0.25, 0)


def test_crossings_bad_records():
    with pytest.raises(ValueError, match="not increasing"):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, 1)
    with pytest.raises(ValueError, match="non-finite"):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5, 1)
    with pytest.raises(ValueError, match="differ"):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 1)


def test_pair_crossings_order_and_sign():
    t = np.linspace(0, 4e-9, 4001)
    sw = np.where((t > 1e-9) & (t < 3e-9), VDDD, 0.0)
    swb = VDDD - sw
    events = pair_crossings(t, sw, swb)
    assert [direction for _, direction in events] == [1, -1]
    assert events[0][0] == pytest.approx(1e-9, abs=2e-12)
    assert events[1][0] == pytest.approx(3e-9, abs=2e-12)


def ramp(t, start, width, low, high):
    return low + (high - low) * np.clip((t - start) / width, 0, 1)


def test_switch_delay_from_own_clock():
    t = np.linspace(0, 3e-9, 3001)
    clock = np.where((t % PERIOD) > 0.6e-9, VDDD, 0.0)
    # turning on 160 ps after the edge at 0.6 ns, off 170 ps after the edge at 1.6 ns
    sw = np.where(t < 0.76e-9, 0.0, VDDD) * (t < 1.77e-9)
    delays = switch_delays(t, clock, VDDD / 2, sw, VDDD - sw, PERIOD)
    assert [d for d, _ in delays] == [1, -1]
    assert delays[0][1] == pytest.approx(160e-12, abs=2e-12)
    assert delays[1][1] == pytest.approx(170e-12, abs=2e-12)


def test_switch_delay_without_clock_edge():
    t = np.linspace(0, 3e-9, 3001)
    sw = np.where(t < 0.76e-9, 0.0, VDDD)
    with pytest.raises(ValueError, match="no clock edge"):
        switch_delays(t, np.zeros_like(t), VDDD / 2, sw, VDDD - sw, PERIOD)


def test_group_skew_sign_and_weights():
    # 16 units on at 100 ps, 8 units off at 104 ps and 7 units at 90 ps
    on, off = [100e-12, 100e-12], [104e-12, 90e-12]
    skew = group_skew(on, [8, 8], off, [8, 7])
    assert skew == pytest.approx(100e-12 - (8 * 104e-12 + 7 * 90e-12) / 15)
    assert group_skew(off, [8, 7], on, [8, 8]) == pytest.approx(-skew)
    with pytest.raises(ValueError, match="empty"):
        group_skew([], [], off, [8, 7])


# latch bench post-processing

CODES = [0, 0, 63, 0, 31, 32, 31, 63, 32, 31, 0, 0]


def latch_record(delay_on, delay_off, skip_cell=None):
    """Ideal switch-pair waveforms: cell k crosses delay_on[k] or delay_off[k] after its clock edge."""
    t = np.linspace(0, 12e-9, 120001)
    vectors = {"time": t, "vddd": np.full_like(t, VDDD)}
    opening = 0.65e-9
    for cell in range(10):
        vectors[f"ck{cell + 1}"] = np.where(((t - opening) % PERIOD) < PERIOD / 2, VDDD, 0.0) * (t > opening - 0.1e-9)
        state = np.zeros_like(t)
        level = cell_states(CODES[0])[cell]
        state[:] = level
        for n in range(1, len(CODES)):
            new = cell_states(CODES[n])[cell]
            if new != level and cell != skip_cell:
                edge = opening + n * PERIOD
                when = edge + (delay_on[cell] if new else delay_off[cell])
                state[t >= when] = new
                level = new
        vectors[f"sw{cell + 1}"] = state * VDDD
        vectors[f"swb{cell + 1}"] = (1 - state) * VDDD
    return vectors


def run_latch(tmp_path, run_post, vectors):
    (tmp_path / "latch.raw").write_bytes(raw_text([("Transient Analysis", vectors)]))
    return run_post("post_latch.py", tmp_path, "--fs", "1e9", "--codes", ",".join(map(str, CODES)))


def test_latch_figures(tmp_path, run_post):
    # ideal steps on a 0.1 ps grid read up to 0.1 ps off at each edge
    on = [160e-12] * 10
    off = [161e-12] * 10
    on[3] = 163e-12       # T4 turning on late
    off[8] = 158e-12      # B1 turning off early
    result, figures = run_latch(tmp_path, run_post, latch_record(on, off))
    assert result.returncode == 0, result.stderr
    assert figures["ck_to_switch_ps"] == pytest.approx(163, abs=0.25)
    assert figures["ck_to_switch_min_ps"] == pytest.approx(158, abs=0.25)
    # T4 late and B1 early never switch on the same edge in the same direction, so the skew
    # between cells on one edge is 3 ps while the delays span 5 ps
    assert figures["cell_skew_ps"] == pytest.approx(3, abs=0.25)
    assert figures["delay_spread_ps"] == pytest.approx(5, abs=0.25)
    assert figures["on_off_ps"] == pytest.approx(2, abs=0.25)
    # 31 to 32: T2, T6 on at 160; T4 off at 161, B2 at 161, B1 at 158, B0 at 161
    down = (8 * 161 + 4 * 161 + 2 * 158 + 1 * 161) / 15
    # 32 to 31: T4 on at 163, B2, B1, B0 on at 160; T2, T6 off at 161
    up = (8 * 163 + 4 * 160 + 2 * 160 + 160) / 15
    assert figures["group_skew_ps"] == pytest.approx(max(abs(160 - down), abs(up - 161)), abs=0.25)


def test_latch_cell_stuck(tmp_path, run_post):
    result, _ = run_latch(tmp_path, run_post, latch_record([160e-12] * 10, [160e-12] * 10, skip_cell=4))
    assert result.returncode == 1
    assert "cell 5 switched []" in result.stderr


def test_latch_missing_file(tmp_path, run_post):
    result, _ = run_post("post_latch.py", tmp_path, "--codes", "0,63")
    assert result.returncode == 1
    assert "latch.raw" in result.stderr and "no such file" in result.stderr


# timing bench post-processing

def edges_wave(t, times, rises, width):
    """A rail-to-rail wave with linear edges of the given width starting at each time."""
    level = np.zeros_like(t)
    state = 0.0
    for start, rise in zip(times, rises):
        target = VDDD if rise else 0.0
        level = np.where(t >= start, state + (target - state) * np.clip((t - start) / width, 0, 1), level)
        state = target
    return level


TIMING_CODES = [0, 0, 63, 0, 63, 0]


def timing_record(launch, insertion, path_true, path_complement, stuck=None):
    """Every latch pin follows the decoder map for TIMING_CODES, its 50 percent point the given
    path after the code pins' 50 percent point; stuck names a pin that never moves."""
    cycles = len(TIMING_CODES)
    t = np.arange(0, cycles * PERIOD + 0.5e-9, 0.5e-12)
    vectors = {"time": t, "vddd": np.full_like(t, VDDD)}
    clock_times = sorted([n * PERIOD for n in range(cycles)] + [n * PERIOD + PERIOD / 2 for n in range(cycles)])
    vectors["clk"] = edges_wave(t, clock_times, [k % 2 == 0 for k in range(len(clock_times))], 50e-12)
    # the latch clock is the inverted pin clock, insertion after it, both at 50 percent
    ck_times = [x + insertion for x in clock_times]
    ck = VDDD - edges_wave(t, ck_times, [k % 2 == 0 for k in range(len(ck_times))], 50e-12)
    for cell in range(1, 11):
        vectors[f"ck{cell}"] = ck
    # code pins launched with 50 ps linear edges
    launches = [launch + n * PERIOD for n in range(1, cycles)]
    for bit, name in zip(range(5, -1, -1), ("d5", "d4", "d3", "d2", "d1", "d0")):
        levels = [(code >> bit) & 1 for code in TIMING_CODES]
        vectors[name] = edges_wave(t, launches, [bool(x) for x in levels[1:]], 50e-12)
    # latch pins with 40 ps linear edges
    names = [f"t{k}" for k in range(1, 8)] + ["b2", "b1", "b0"]
    for cell, name in enumerate(names):
        states = [cell_states(code)[cell] for code in TIMING_CODES]
        times = [x + 25e-12 + path_true - 20e-12 for x in launches]
        vectors[name] = edges_wave(t, times, [bool(x) for x in states[1:]], 40e-12)
        times = [x + 25e-12 + path_complement - 20e-12 for x in launches]
        vectors[name + "b"] = VDDD - edges_wave(t, times, [bool(x) for x in states[1:]], 40e-12)
    if stuck:
        vectors[stuck] = np.full_like(t, vectors[stuck][0])
    return vectors


def run_timing(tmp_path, run_post, hold_record, setup_record):
    (tmp_path / "timing_hold.raw").write_bytes(raw_text([("Transient Analysis", hold_record)]))
    (tmp_path / "timing_setup.raw").write_bytes(raw_text([("Transient Analysis", setup_record)]))
    return run_post("post_timing.py", tmp_path, "--fs", "1e9", "--hold-launch", "0", "--setup-launch", "400e-12",
                    "--codes", ",".join(map(str, TIMING_CODES)))


@pytest.mark.parametrize("paths", [(150e-12, 170e-12), (170e-12, 150e-12)])
def test_timing_margins(tmp_path, run_post, paths):
    insertion = 130e-12
    result, figures = run_timing(tmp_path, run_post, timing_record(0.0, insertion, *paths),
                                 timing_record(400e-12, insertion, *paths))
    assert result.returncode == 0, result.stderr
    # 10 and 90 percent of a 40 ps linear edge lie 16 ps either side of its middle
    assert figures["hold_margin_ps"] == pytest.approx(150 - 16 - 130, abs=0.5)
    assert figures["setup_margin_ps"] == pytest.approx(500 + 130 - 400 - 170 - 16, abs=0.5)
    assert figures["insertion_ps"] == pytest.approx(130, abs=0.5)
    assert figures["path_min_ps"] == pytest.approx(150, abs=0.5)
    assert figures["path_max_ps"] == pytest.approx(170, abs=0.5)
    assert figures["spread_ps"] == pytest.approx(20, abs=0.5)


def test_timing_hold_violation_is_negative(tmp_path, run_post):
    result, figures = run_timing(tmp_path, run_post, timing_record(0.0, 200e-12, 150e-12, 160e-12),
                                 timing_record(400e-12, 200e-12, 150e-12, 160e-12))
    assert result.returncode == 0, result.stderr
    assert figures["hold_margin_ps"] == pytest.approx(150 - 16 - 200, abs=0.5)


def test_timing_stuck_pin(tmp_path, run_post):
    result, _ = run_timing(tmp_path, run_post, timing_record(0.0, 130e-12, 150e-12, 160e-12, stuck="t3b"),
                           timing_record(400e-12, 130e-12, 150e-12, 160e-12))
    assert result.returncode == 1
    assert "t3b moved 0 times, the codes ask for 4" in result.stderr


def test_timing_bad_inputs(tmp_path, run_post):
    record = timing_record(0.0, 130e-12, 150e-12, 160e-12)
    del record["ck7"]
    result, _ = run_timing(tmp_path, run_post, record, timing_record(400e-12, 130e-12, 150e-12, 160e-12))
    assert result.returncode == 1
    assert "ck7" in result.stderr

    record = timing_record(0.0, 130e-12, 150e-12, 160e-12)
    record["clk"] = np.zeros_like(record["clk"])
    result, _ = run_timing(tmp_path, run_post, record, timing_record(400e-12, 130e-12, 150e-12, 160e-12))
    assert result.returncode == 1
    assert "clock pin rises 0 times" in result.stderr

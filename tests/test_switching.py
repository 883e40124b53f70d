import numpy as np
import pytest

from conftest import assert_fails, raw_text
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


# synthetic records, built in ps on a 1 ps grid so that every edge corner is a sample

def pwl(t, middles, width, start=0.0):
    """A rail-to-rail wave from start that flips with a linear edge centred on each middle."""
    times, levels, level = [t[0]], [start], start
    for middle in sorted(middles):
        if middle + width / 2 >= t[-1]:
            break
        times += [middle - width / 2, middle + width / 2]
        levels += [level, VDDD - level]
        level = VDDD - level
    return np.interp(t, times + [t[-1]], levels + [level])


def behind_source(pin, t, rise, fall):
    """The source side of a pin behind 50 ohm that loads it with rise or fall fF on its edges."""
    slope = np.gradient(pin, t * 1e-12)
    return pin + 50 * np.where(slope > 0, rise, fall) * 1e-15 * slope


def held(*names):
    def hold(vectors):
        for name in names:
            vectors[name] = np.full_like(vectors[name], vectors[name][0])
    return hold


def write_runs(folder, records, fault=None):
    # a fault is a file and a change to its vectors, or None to leave the file out
    for name, vectors in records.items():
        if fault and fault[0] == name:
            if fault[1] is None:
                continue
            fault[1](vectors)
        (folder / name).write_bytes(raw_text([("Transient Analysis", vectors)]))


# latch bench post-processing

LATCH_CODES = [0, 0, 63, 0, 31, 32, 31, 63, 32, 31, 0, 0]


def latch_record(on, off):
    t = np.arange(0.0, 12001)
    vectors = {"time": t * 1e-12, "vddd": np.full_like(t, VDDD)}

    # CK starts high and rises 650 ps into every period
    rises = [1000 * k + 650 for k in range(12)]
    ck = pwl(t, rises + [edge - 500 for edge in rises], 50, VDDD)

    for cell in range(10):
        middles = [rises[step + 1] + (on if direction > 0 else off)[cell]
                   for step, direction in switching_steps(LATCH_CODES, cell)]
        start = VDDD * cell_states(LATCH_CODES[0])[cell]
        # T3 comes up from the operating point the wrong way and settles at the first edge
        if cell == 2:
            middles.append(rises[0] + 100)
            start = VDDD - start
        sw = pwl(t, middles, 20, start)
        vectors[f"ck{cell + 1}"] = ck
        vectors[f"sw{cell + 1}"] = sw
        vectors[f"swb{cell + 1}"] = VDDD - sw
    return vectors


def squeezed(cell, low, high):
    """CK of the cell clipped to low and high over the 2 GS/s period from 2.9 ns."""
    def clip(vectors):
        t, ck = vectors["time"], vectors[f"ck{cell}"]
        inside = (t >= 2.9e-9) & (t <= 3.4e-9)
        ck[inside] = np.clip(ck[inside], low, high)
    return clip


def latch_2g_record(highs):
    """CK at 2 GS/s, high for half of every period but those in highs, (cell, period, percent).
    CK2 stays 0.1 V off both rails for a period, inside the limit."""
    t = np.arange(0.0, 5001)
    vectors = {"time": t * 1e-12, "vddd": np.full_like(t, VDDD)}
    odd = {(cell, period): percent for cell, period, percent in highs}
    for cell in range(1, 11):
        middles = [150]
        for period in range(10):
            rise = 400 + 500 * period
            middles += [rise, rise + 5 * odd.get((cell, period), 50)]
        vectors[f"ck{cell}"] = pwl(t, middles, 50, VDDD)
    squeezed(2, 0.1, 1.1)(vectors)
    return vectors


def run_latch(tmp_path, run_post, on=(160,) * 10, off=(161,) * 10, highs=(), fault=None, codes=LATCH_CODES):
    write_runs(tmp_path, {"latch.raw": latch_record(on, off), "latch_2g.raw": latch_2g_record(highs)}, fault)
    return run_post("post_latch.py", tmp_path, "--fs", "1e9", "--codes", ",".join(map(str, codes)))


@pytest.mark.parametrize("slow, fast, group", [
    # 32 to 31 with T4 turning on late
    (3, 8, (8 * 163 + 4 * 160 + 2 * 160 + 160) / 15 - 161),
    # 31 to 32 with T4 turning off early
    (8, 3, 160 - (8 * 157 + 4 * 161 + 2 * 161 + 161) / 15),
])
def test_latch_figures(tmp_path, run_post, slow, fast, group):
    on, off = [160] * 10, [161] * 10
    on[slow], off[slow] = 163, 161
    on[fast], off[fast] = 160, 157
    result, figures = run_latch(tmp_path, run_post, on, off)
    assert result.returncode == 0, result.stderr
    assert figures["ck_to_switch_ps"] == pytest.approx(163, abs=1e-3)
    assert figures["ck_to_switch_min_ps"] == pytest.approx(157, abs=1e-3)
    # the slow and the fast cell never switch the same way on one edge, so the worst edge
    # holds 161 against 157 while the delays span 6 ps
    assert figures["cell_skew_ps"] == pytest.approx(4, abs=1e-3)
    assert figures["delay_spread_ps"] == pytest.approx(6, abs=1e-3)
    assert figures["on_off_ps"] == pytest.approx(3, abs=1e-3)
    assert figures["group_skew_ps"] == pytest.approx(group, abs=1e-3)
    assert figures["ck_high_2g_pct"] == pytest.approx(50, abs=1e-6)


@pytest.mark.parametrize("highs, worst, low, high", [
    ([(4, 4, 30), (8, 6, 58)], 30, 30, 58),
    ([(4, 4, 44), (8, 6, 70)], 70, 44, 70),
])
def test_latch_high_phase(tmp_path, run_post, highs, worst, low, high):
    # a single period off at each of two cells, so a mean over periods or cells would hide it
    result, figures = run_latch(tmp_path, run_post, highs=highs)
    assert result.returncode == 0, result.stderr
    assert figures["ck_high_2g_pct"] == pytest.approx(worst, abs=1e-6)
    assert figures["ck_high_2g_min_pct"] == pytest.approx(low, abs=1e-6)
    assert figures["ck_high_2g_max_pct"] == pytest.approx(high, abs=1e-6)


@pytest.mark.parametrize("fault, words", [
    (("latch.raw", held("sw5", "swb5")), ["latch.raw", "cell 5 switched []"]),
    (("latch_2g.raw", squeezed(7, 0.18, 1.2)), ["latch_2g.raw", "cell 7 swings from 0.18 to 1.2 V", "not rail to rail"]),
    (("latch_2g.raw", squeezed(7, 0.0, 1.0)), ["latch_2g.raw", "cell 7 swings from 0 to 1 V", "not rail to rail"]),
    (("latch.raw", None), ["latch.raw: no such file"]),
    (("latch_2g.raw", None), ["latch_2g.raw: no such file"]),
], ids=["dead", "low", "high", "no_file", "no_file_2g"])
def test_latch_failures(tmp_path, run_post, fault, words):
    assert_fails(run_latch(tmp_path, run_post, fault=fault)[0], *words)


def test_latch_start_codes(tmp_path, run_post):
    result, _ = run_latch(tmp_path, run_post, codes=[0] + LATCH_CODES[2:])
    assert_fails(result, "the codes must start with two equal codes")


# timing bench post-processing

TIMING_CODES = [0, 0, 63, 0, 0]
CODE_PINS = ["d5", "d4", "d3", "d2", "d1", "d0"]
LATCH_PINS = [f"t{k}" for k in range(1, 8)] + ["b2", "b1", "b0"]

# T3 has the shortest path, B2 the longest, T5 the shortest insertion and B1 the longest
PATHS = [110, 110, 90, 110, 110, 110, 110, 130, 110, 110]
INSERTIONS = [210, 210, 210, 210, 195, 210, 210, 210, 225, 210]

# D3 is the heaviest D pin, fF on rising and falling edges
D_RISE = [9, 9, 12, 9, 9, 9]
D_FALL = [11, 11, 14, 11, 11, 11]


def slow(value, cell, late):
    row = [value] * 10
    row[cell] = late
    return row


# period and launch (ps), switch delays turning on and off; T7 turns on late in the setup run
# at 1 GS/s and T2 turns off late at 2 GS/s
TIMING_RUNS = {
    "timing_hold.raw": (1000, 0, [150] * 10, [160] * 10),
    "timing_setup.raw": (1000, 550, slow(150, 6, 175), [160] * 10),
    "timing_hold_2g.raw": (500, 50, [150] * 10, [160] * 10),
    "timing_setup_2g.raw": (500, 250, [150] * 10, slow(160, 1, 180)),
}


def timing_record(period, launch, on, off, order=1):
    """The latch pins move their path after the D pins' 50 percent point. Every cell's CK is CLK
    inverted and delayed by its insertion, and its CKB follows 10 ps after CK, so with these
    threshold nodes the pmos turns off 5 ps and the nmos 20 ps after CK's 50 percent point."""
    paths, insertions, on, off = PATHS[::order], INSERTIONS[::order], on[::order], off[::order]
    rise, fall = D_RISE[::order], D_FALL[::order]
    t = np.arange(0.0, 6.5 * period + 1)
    vectors = {"time": t * 1e-12, "vddd": np.full_like(t, VDDD),
               "vtn": np.full_like(t, 0.36), "vtp": np.full_like(t, 0.72)}

    # clock pin of 35 fF, rising at the start of every period
    clock_edges = [period * k + 25 + half for k in range(7) for half in (0, period / 2)]
    vectors["clk"] = pwl(t, clock_edges, 50)
    vectors["clkdrive"] = behind_source(vectors["clk"], t, 30, 40)

    for bit, name in enumerate(CODE_PINS):
        levels = [(code >> (5 - bit)) & 1 for code in TIMING_CODES]
        middles = [period * k + launch + 25 for k in range(1, len(levels)) if levels[k] != levels[k - 1]]
        vectors[name] = pwl(t, middles, 50, VDDD * levels[0])
        vectors[name + "drive"] = behind_source(vectors[name], t, rise[bit], fall[bit])

    for cell, name in enumerate(LATCH_PINS):
        steps = switching_steps(TIMING_CODES, cell)
        start = VDDD * cell_states(TIMING_CODES[0])[cell]
        middles = [period * (step + 1) + launch + 25 + paths[cell] for step, _ in steps]
        vectors[f"xdut.{name}"] = pwl(t, middles, 40, start)

        ck_edges = [edge + insertions[cell] for edge in clock_edges]
        vectors[f"xdut.ck{cell + 1}"] = pwl(t, ck_edges, 50, VDDD)
        vectors[f"xdut.ckb{cell + 1}"] = pwl(t, [edge + 10 for edge in ck_edges], 50)

        captures = [period * k + period / 2 + 25 + insertions[cell] for k in range(6)]
        middles = [captures[step + 1] + (on if direction > 0 else off)[cell] for step, direction in steps]
        # B0 comes up from the operating point the wrong way and settles at the first edge
        if cell == 9:
            middles.append(captures[0] + 100)
            start = VDDD - start
        sw = pwl(t, middles, 20, start)
        vectors[f"xdut.sw{cell + 1}"] = sw
        vectors[f"xdut.swb{cell + 1}"] = VDDD - sw
    return vectors


def run_timing(tmp_path, run_post, order=1, fault=None):
    records = {name: timing_record(*run, order) for name, run in TIMING_RUNS.items()}
    write_runs(tmp_path, records, fault)
    return run_post("post_timing.py", tmp_path, "--fs", "1e9", "--fs-2g", "2e9", "--hold-launch", "0",
                    "--setup-launch", "550e-12", "--hold-launch-2g", "50e-12", "--setup-launch-2g", "250e-12",
                    "--codes", ",".join(map(str, TIMING_CODES)))


@pytest.mark.parametrize("order", [1, -1])
def test_timing_figures(tmp_path, run_post, order):
    result, figures = run_timing(tmp_path, run_post, order)
    assert result.returncode == 0, result.stderr

    # hold: pin at 10 or 90 percent, 16 ps ahead of its middle, less the nmos turning off at
    # the previous capture; setup: the pmos turning off less the pin 16 ps past its middle
    expected = {
        "hold_margin_ps": (1000 + 0 + 25 + 90 - 16) - (500 + 25 + 210 + 20),
        "setup_margin_ps": (500 + 25 + 210 + 5) - (550 + 25 + 130 + 16),
        "hold_margin_2g_ps": (500 + 50 + 25 + 90 - 16) - (250 + 25 + 210 + 20),
        "setup_margin_2g_ps": (250 + 25 + 210 + 5) - (250 + 25 + 130 + 16),
        "insertion_ps": 225,
        "insertion_min_ps": 195,
        "path_min_ps": 90,
        "path_max_ps": 130,
        "spread_ps": 40,
        "insertion_margin_ps": 195 - 130,
        "setup_ck_to_switch_ps": 175,
        "setup_ck_to_switch_2g_ps": 180,
        "d_pin_ff": (12 + 14) / 2,
        "clk_pin_ff": (30 + 40) / 2,
    }
    assert figures == pytest.approx(expected, abs=1e-3)


def late_cell(vectors):
    # cell 5 takes every code one 2 GS/s period late
    t = vectors["time"]
    for name in ("xdut.sw5", "xdut.swb5"):
        vectors[name] = np.interp(t - 500e-12, t, vectors[name])


@pytest.mark.parametrize("fault, words", [
    (("timing_setup_2g.raw", late_cell), ["timing_setup_2g.raw: cell 5 switches at", "took the code at another edge"]),
    (("timing_hold.raw", held("xdut.sw3", "xdut.swb3")), ["timing_hold.raw: cell 3 switched [], the codes ask for [1, -1]"]),
    (("timing_setup.raw", held("xdut.t3")), ["timing_setup.raw: T3 moved 0 times, the codes ask for 2"]),
    (("timing_hold.raw", lambda vectors: vectors.pop("xdut.ckb7")), ["timing_hold.raw", "no vector 'xdut.ckb7'"]),
    (("timing_setup.raw", lambda vectors: vectors.pop("d2drive")), ["timing_setup.raw", "no vector 'd2drive'"]),
    (("timing_hold_2g.raw", None), ["timing_hold_2g.raw: no such file"]),
], ids=["late", "dead", "stuck_pin", "no_ckb", "no_drive", "no_file"])
def test_timing_failures(tmp_path, run_post, fault, words):
    assert_fails(run_timing(tmp_path, run_post, fault=fault)[0], *words)

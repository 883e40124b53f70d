import os
import subprocess
import sys

import numpy as np
import pytest

from linearity import inl_dnl, worst
from longspec import draw_units, lowest, yields
from model_run import ModelError, Params, measure_tone, read_params, read_table, static, step, tone, write_params
from spectrum import resample, sfdr
from switching import WEIGHTS, cell_states

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
IDEAL = os.path.join(CASES, "model_ideal.txt")
UNIT = 2.0e-3 / 63
PERIOD = 1e-9


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def ideal_tone(folder):
    return tone(None, 1e9, 61, folder)


def params_file(tmp_path, name, **changes):
    params = Params()
    for key, value in changes.items():
        setattr(params, key, value)
    path = tmp_path / name
    write_params(params, path)
    return str(path)


def with_cell(cell, on, off, g=0.0):
    cells = list(Params().cells)
    cells[cell - 1] = (on, off, g)
    return cells


def tone_codes(n):
    return np.floor(31.5 + 31.5 * np.sin(2 * 3.14159265358979 * 61 * n / 128) + 0.5)


def spectrum(t, vdiff):
    samples = resample(t, vdiff, 8 * PERIOD, PERIOD, 128, 32)
    return 2 * np.abs(np.fft.rfft(samples)) / samples.size


def single_pole(t, cells, tau=60e-12, t_ins=300e-12):
    """outn - outp of the tone from the decoder map, each cell turning at the falling edge plus the
    insertion plus its own on or off delay, every cell toward OUTN at the start."""
    vdiff = np.full(t.size, -0.4)
    codes = tone_codes(np.arange(136))
    for k, ((on, off, _), weight) in enumerate(zip(cells, WEIGHTS)):
        state = 0
        for n, code in enumerate(codes):
            new = cell_states(code)[k]
            if new != state:
                elapsed = t - (n + 0.5) * PERIOD - t_ins - (on if new else off)
                jump = (1 if new else -1) * 2 * 200 * weight * UNIT
                vdiff += np.where(elapsed >= 0, jump * (1 - np.exp(-np.maximum(elapsed, 0) / tau)), 0)
                state = new
    return vdiff


def test_ideal_tone_is_an_exact_single_pole(ideal_tone):
    t, vdiff = ideal_tone
    assert np.max(np.abs(vdiff - single_pole(t, Params().cells))) < 1e-9


def test_cell_delays(folder, tmp_path):
    # unequal delays for every cell and direction, so that a swapped pair or map entry shows
    cells = [((100 + 10 * k) * 1e-12, (230 - 13 * k) * 1e-12, 0.0) for k in range(1, 11)]
    path = params_file(tmp_path, "delays.txt", cells=cells, tau=(45e-12, 45e-12), t_ins=380e-12)
    t, vdiff = tone(path, 1e9, 61, folder)
    assert np.max(np.abs(vdiff - single_pole(t, cells, 45e-12, 380e-12))) < 1e-9


@pytest.mark.parametrize("first, second, delay", [(0, 63, 130e-12), (63, 0, 210e-12)])
def test_capture_at_falling_edge_plus_insertion(folder, tmp_path, first, second, delay):
    # CLK falls at 1500 ps, so the capture instant is 1820 ps; a change 1 ps before it turns the
    # output one delay later, and one 1 ps after it waits a period for the next capture
    path = params_file(tmp_path, "capture.txt", t_ins=320e-12, tau=(1e-15, 1e-15),
                       cells=[(130e-12, 210e-12, 0.0)] * 10)
    before, after = 0.4 * (1 if first else -1), 0.4 * (1 if second else -1)
    for shift, turn in ((-1e-12, 1820e-12 + delay), (1e-12, 2820e-12 + delay)):
        t, vdiff = step(path, first, second, shift, folder)
        assert np.all(np.abs(vdiff[(t > 1.2e-9) & (t < turn - 1e-12)] - before) < 1e-9)
        assert np.all(np.abs(vdiff[t > turn + 1e-12] - after) < 1e-9)


def test_step_arguments(folder):
    with pytest.raises(ValueError, match="code 64"):
        step(None, 0, 64, 0.0, folder)
    with pytest.raises(ModelError, match="shift"):
        step(None, 0, 63, -1.2e-9, folder)


def test_ideal_sfdr(ideal_tone):
    t, vdiff = ideal_tone
    result = measure_tone(t, vdiff, 1e9, 61)
    # the 60 ps pole takes 0.12 dB more from the tone at bin 61 than from the bin-21 spur
    assert result.sfdr_db == pytest.approx(43.05, abs=0.02)
    assert result.spur_bin == 21

    # read once a period, settled, 30 ps before the next code turns, the same record gives the sampled figure
    once = np.interp((np.arange(7, 135) + 1) * PERIOD + 920e-12, t, vdiff)
    assert sfdr(once, 128, 61).sfdr_db == pytest.approx(46.4, abs=0.1)


def test_zero_order_hold(folder, tmp_path):
    path = params_file(tmp_path, "hold.txt", tau=(1e-15, 1e-15))
    result = measure_tone(*tone(path, 1e9, 61, folder), 1e9, 61)
    assert result.sfdr_db == pytest.approx(43.2, abs=0.1)


def test_ideal_file_is_the_ideal_model(folder, ideal_tone):
    path = IDEAL
    t, vdiff = tone(path, 1e9, 61, folder)
    assert np.array_equal(t, ideal_tone[0])
    assert np.max(np.abs(vdiff - ideal_tone[1])) < 1e-12
    assert np.max(np.abs(static(path, folder) - static(None, folder))) < 1e-12


def test_ideal_static(folder):
    levels = static(None, folder)
    inl, dnl, lsb = inl_dnl(levels)
    assert np.max(np.abs(inl)) < 1e-6 and np.max(np.abs(dnl)) < 1e-6
    # code 63 puts 2.0 mA into OUTP's 200 ohm, code 0 into OUTN's
    assert levels[63] == pytest.approx(2.0e-3 * 200, abs=1e-12)
    assert levels[0] == pytest.approx(-2.0e-3 * 200, abs=1e-12)
    assert lsb == pytest.approx(0.8 / 63, rel=1e-12)


@pytest.mark.parametrize("unit, change, step", [(1, UNIT, 47), (9, -0.5 * UNIT, 31)])
def test_one_unit_moves_its_step(folder, tmp_path, unit, change, step):
    # unit 1 is in T1, which turns on from code 47 to 48, and unit 9 in T2, on from 31 to 32
    units = [UNIT] * 63
    units[unit - 1] += change
    levels = static(params_file(tmp_path, "unit.txt", units=units), folder)
    nominal = 2 * 200 * UNIT
    assert (levels[step + 1] - levels[step]) / nominal - 1 == pytest.approx(change / UNIT, abs=1e-9)

    _, dnl, lsb = inl_dnl(levels)
    assert lsb == pytest.approx(nominal * (1 + change / UNIT / 63), rel=1e-9)
    index, value = worst(dnl)
    assert index == step and value == pytest.approx((1 + change / UNIT) * nominal / lsb - 1, abs=1e-9)


def test_output_conductance(folder, tmp_path):
    g = 1e-5
    cells = [(280e-12, 280e-12, g)] * 10
    levels = static(params_file(tmp_path, "g.txt", cells=cells), folder)

    def settled(units, cells):
        return (1.2 - 200 * (units * UNIT - cells * g * 1.0)) / (1 + 200 * cells * g)

    # code 32 steers T2, T3, T6 and T7 (32 units) to OUTP and the other six cells (31 units) to OUTN
    assert levels[63] == pytest.approx(1.2 - settled(63, 10), abs=1e-12)
    assert levels[0] == pytest.approx(settled(63, 10) - 1.2, abs=1e-12)
    assert levels[32] == pytest.approx(settled(31, 6) - settled(32, 4), abs=1e-12)


def test_skewed_cell_is_an_even_order_error(folder, tmp_path, ideal_tone):
    ideal = spectrum(*ideal_tone)
    base = measure_tone(*ideal_tone, 1e9, 61).sfdr_db
    # 2 x 61 = 122 folds to bin 6, which the ideal hold leaves empty
    assert ideal[6] < 1e-12

    readings = []
    for on, off in ((300e-12, 280e-12), (280e-12, 300e-12), (320e-12, 280e-12)):
        t, vdiff = tone(params_file(tmp_path, "skew.txt", cells=with_cell(2, on, off)), 1e9, 61, folder)
        readings.append((spectrum(t, vdiff)[6], measure_tone(t, vdiff, 1e9, 61).sfdr_db))
    assert readings[0][1] < base - 0.05
    assert readings[1][0] == pytest.approx(readings[0][0], rel=1e-6)
    assert 1e-5 < readings[0][0] < 1e-3
    assert readings[2][0] / readings[0][0] == pytest.approx(2.0, rel=0.1)

    cells = [(300e-12, 280e-12, 0.0)] * 10
    every = measure_tone(*tone(params_file(tmp_path, "every.txt", cells=cells), 1e9, 61, folder), 1e9, 61)
    assert every.spur_bin == 6 and every.sfdr_db < base - 3


def edited(tmp_path, number, line):
    """The ideal case file with its line number replaced by line (removed for None, added at the end
    for a number past the last)."""
    lines = open(IDEAL).read().splitlines()
    if number > len(lines):
        lines.append(line)
    elif line is None:
        del lines[number - 1]
    else:
        lines[number - 1] = line
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_ideal_case_file_layout():
    lines = open(IDEAL).read().splitlines()
    assert lines[5] == "t_ins 3e-10"
    assert lines[22].startswith("unit 17 ") and lines[45].startswith("unit 40 ") and lines[72].startswith("cell 4 ")
    assert len(lines) == 79


@pytest.mark.parametrize("number, line, words", [
    (23, "unit 17 3.1746e-5 A", "line 23: expected 'unit <n> <A>'"),
    (46, None, "no line for unit 40"),
    (80, "cell 4 1.5e-10 1.5e-10 0", "line 80: duplicated cell"),
    (6, None, "no t_ins line"),
    (80, "t_ins 3e-10", "line 80: duplicated t_ins"),
    (6, "t_ins 300 ps", "line 6: expected the keyword and one number"),
    (6, "t_ins -3e-10", "line 6: insertion delay must be positive"),
])
def test_bad_parameter_file(folder, tmp_path, number, line, words):
    path = edited(tmp_path, number, line)
    with pytest.raises(ModelError, match=words):
        static(path, folder)
    with pytest.raises(ValueError):
        read_params(path)


def test_missing_parameter_file(folder, tmp_path):
    with pytest.raises(ModelError, match="does not exist"):
        static(str(tmp_path / "none.txt"), folder)


def test_parameter_round_trip(tmp_path):
    params = Params(units=list(draw_units([UNIT] * 63, 0.01, 1, 5)[0]), cells=with_cell(9, 1e-10, 2e-10, 3e-6),
                    t_ins=4.1e-10)
    path = tmp_path / "trip.txt"
    write_params(params, path, comment="two lines\nof comment")
    assert read_params(path) == params
    assert read_params(IDEAL) == Params()


@pytest.mark.parametrize("text, words", [
    ("0 1.2 0.8\n1 1.2 0.8\n", "no closing 'end'"),
    ("0 1.2 0.8\nend\n", "holds 1 rows"),
    ("0 1.2 0.8\n1 1.2 x\nend\n", "line 2: cannot read"),
    ("0 1.2 0.8\n1 1.2\nend\n", "line 2: cannot read"),
    ("0 1.2 0.8\n1 nan 0.8\nend\n", "line 2: the model output is not finite"),
])
def test_bad_model_output(tmp_path, text, words):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ModelError, match=words):
        read_table(str(path), 2)
    with pytest.raises(ModelError, match="no output file"):
        read_table(str(tmp_path / "none.txt"), 2)


def test_tone_arguments(folder):
    with pytest.raises(ValueError, match="tone bin"):
        tone(None, 1e9, 0, folder)
    with pytest.raises(ValueError, match="sample rate"):
        tone(None, -1e9, 61, folder)


def test_command_line(folder, tmp_path):
    script = os.path.join(ROOT, "python", "model_run.py")
    result = subprocess.run([sys.executable, script, "tone", "--folder", folder],
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["model_sfdr_db"]) == pytest.approx(43.05, abs=0.02)

    garbled = edited(tmp_path, 23, "unit 17 3.1746e-5 A")
    result = subprocess.run([sys.executable, script, "static", "--folder", folder, "--params", garbled],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "line 23" in result.stderr and not result.stdout


def test_lowest_in_both_orders():
    rows = [{"bin": 3, "sfdr_db": 44.0}, {"bin": 63, "sfdr_db": 42.4}]
    assert lowest(rows)["bin"] == 63
    assert lowest(rows[::-1])["bin"] == 63
    with pytest.raises(ValueError):
        lowest([])


def test_yields():
    shares = yields([0.1, 0.6, -0.2, 0.3], [0.2, 0.1, -0.55, 0.5], [40.0, 41.0, 37.0, 35.9])
    assert shares == {"inl": 0.75, "dnl": 0.75, "sfdr": 0.75, "all": 0.25}
    with pytest.raises(ValueError):
        yields([0.1], [0.1, 0.2], [40.0])
    with pytest.raises(ValueError):
        yields([0.1], [np.nan], [40.0])


def test_mismatch_draws():
    draws = draw_units([UNIT] * 63, 0.01, 4000, 7)
    assert draws.shape == (4000, 63)
    assert np.std(draws / UNIT - 1) == pytest.approx(0.01, rel=0.02)
    assert np.array_equal(draws, draw_units([UNIT] * 63, 0.01, 4000, 7))

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import PYTHON, ROOT, raw_text
import model_bench
import model_run
from model_params import (DELAY_CODES, HARNESS, TOP, UNIT_CURRENT, VLOW, VREF, cell_delays, cell_table,
                          check_log, code_function, deck_body, delays_body, load_resistance, output_elements,
                          read_text, resolve_includes, setting_from, single_pole, unit_currents, weight_error)
from model_run import Params, format_params, write_params
from rawfile import read_raw
from switching import WEIGHTS, cell_states

CASES = os.path.join(ROOT, "tests", "cases")
PERIOD = 1e-9
VDDD = 1.2


def parameters(**changes):
    values = dict(vdda=1.2, vref=1.0, rload=(200.0, 201.0), tau=(60e-12, 61e-12), t_ins=310e-12,
                  units=[UNIT_CURRENT * (1 + n / 1000) for n in range(1, 64)],
                  cells=[(140e-12 + k * 1e-12, 150e-12 + k * 1e-12, k * 1e-7) for k in range(1, 11)])
    values.update(changes)
    return Params(**values)


# parameter file

def test_format_known_lines():
    lines = format_params(parameters(), "corner tt").splitlines()
    assert lines[:4] == ["# corner tt", "vdda 1.2", "vref 1", "rload 200 201"]
    assert [float(word) for word in lines[4].split()[1:]] == [60e-12, 61e-12]
    assert lines[5].split()[0] == "t_ins" and float(lines[5].split()[1]) == 310e-12
    assert lines[6].split()[:2] == ["unit", "1"]
    assert float(lines[6].split()[2]) == UNIT_CURRENT * 1.001
    assert float(lines[68].split()[2]) == UNIT_CURRENT * 1.063
    assert [float(word) for word in lines[69].split()[1:]] == pytest.approx([1, 141e-12, 151e-12, 1e-7], rel=1e-15)
    assert [float(word) for word in lines[-1].split()[1:]] == pytest.approx([10, 150e-12, 160e-12, 1e-6], rel=1e-15)
    assert len(lines) == 1 + 5 + 63 + 10


def test_written_file_reads_back_in_the_model_reader(tmp_path):
    path = tmp_path / "params.txt"
    write_params(parameters(), path, "two\ncomment lines")
    read = model_run.read_params(str(path))
    assert read.rload == (200.0, 201.0)
    assert read.tau == pytest.approx((60e-12, 61e-12), rel=1e-9)
    assert read.t_ins == pytest.approx(310e-12, rel=1e-9)
    assert read.units[8] == pytest.approx(UNIT_CURRENT * 1.009, rel=1e-9)
    assert read.cells[9] == pytest.approx((150e-12, 160e-12, 1e-6), rel=1e-9)


@pytest.mark.parametrize("changes, words", [
    (dict(units=[UNIT_CURRENT] * 62), "62 unit currents"),
    (dict(cells=[(150e-12, 150e-12, 0.0)] * 9), "10 cells"),
    (dict(tau=(60e-12, float("nan"))), "not finite"),
    (dict(t_ins=float("inf")), "not finite"),
    (dict(rload=(200.0, -200.0)), "positive"),
    (dict(t_ins=0.0), "t_ins .* must be positive"),
    (dict(cells=[(150e-12, 0.0, 0.0)] * 10), "delay"),
    (dict(cells=[(150e-12, 150e-12, -1e-9)] * 10), "conductance is negative"),
])
def test_writer_refuses_bad_parameters(tmp_path, changes, words):
    with pytest.raises(ValueError, match=words):
        write_params(parameters(**changes), tmp_path / "params.txt")
    assert not (tmp_path / "params.txt").exists()


# units and cells

def test_units_take_their_cell_share():
    cells = [800.0, 801.0, 802.0, 803.0, 804.0, 805.0, 806.0, 400.0, 204.0, 99.0]
    units = unit_currents(cells)
    assert units[0] == units[7] == 100.0
    assert units[8] == 801.0 / 8
    assert units[55] == 806.0 / 8
    assert units[56] == units[59] == 100.0
    assert units[60] == units[61] == 102.0
    assert units[62] == 99.0
    assert sum(units) == pytest.approx(sum(cells))
    with pytest.raises(ValueError, match="9 cell currents"):
        unit_currents(cells[:9])


def test_weight_error_seven_unit_cell():
    currents = [weight * 1.0 for weight in WEIGHTS]
    assert weight_error(currents)[1] == pytest.approx(0, abs=1e-12)
    currents[0] = 7.0
    cell, error = weight_error(currents)
    assert cell == 1
    assert error == pytest.approx(8 - 7 * 63 / 62)


def test_weight_error_picks_the_larger_in_both_orders():
    # cell 2 half a unit high and cell 9 0.3 units low, then the sizes swapped
    for high, low, worst in ((0.5, 0.3, 2), (0.3, 0.5, 9)):
        currents = [float(weight) for weight in WEIGHTS]
        currents[1] += high
        currents[8] -= low
        lsb = sum(currents) / 63
        cell, error = weight_error(currents)
        assert cell == worst
        assert error == pytest.approx(abs(currents[worst - 1] / lsb - WEIGHTS[worst - 1]))


def test_weight_error_bad_input():
    with pytest.raises(ValueError, match="10 cell currents"):
        weight_error([1.0] * 9)
    with pytest.raises(ValueError, match="positive"):
        weight_error([1.0] * 9 + [float("nan")])
    with pytest.raises(ValueError, match="positive"):
        weight_error([1.0] * 9 + [0.0])


# ngspice logs

def test_log_converged_passes():
    check_log(read_text(os.path.join(CASES, "model_op_converged.log")), "cells")


def test_log_fallback_fails_only_where_an_operating_point_counts():
    text = read_text(os.path.join(CASES, "model_op_fallback.log"))
    with pytest.raises(ValueError, match="fell back"):
        check_log(text, "cells")
    check_log(text, "delays", operating_point=False)


@pytest.mark.parametrize("line", [
    "Error on line 268 or its substitute:",
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-23: trouble with node \"outp\"",
])
def test_log_errors_fail(line):
    text = read_text(os.path.join(CASES, "model_op_converged.log")) + line + "\n"
    with pytest.raises(ValueError, match="ngspice reports"):
        check_log(text, "cells", operating_point=False)


# cells run

def cell_plots(currents, order=None):
    plots = []
    expected = [(k, level) for k in range(1, 11) for level in (VREF, VLOW)]
    for index in order or range(len(expected)):
        k, level = expected[index]
        plots.append(("Operating Point", {"v(vdda)": [1.2], "i(ioutp)": [currents[k - 1][level == VLOW]],
                                          "cell": [float(k)], "vout": [level]}))
    return plots


def read_plots(tmp_path, plots):
    path = tmp_path / "cells.raw"
    path.write_bytes(raw_text(plots))
    return read_raw(path)


def test_cell_table_known_currents(tmp_path):
    currents = [(weight * UNIT_CURRENT * (1 + k / 100), weight * UNIT_CURRENT * (1 + k / 100) - 1e-7 * k)
                for k, weight in enumerate(WEIGHTS, 1)]
    table = cell_table(read_plots(tmp_path, cell_plots(currents)))
    np.testing.assert_allclose(table, currents, rtol=1e-12)


def test_cell_table_out_of_order_or_short(tmp_path):
    currents = [(weight * UNIT_CURRENT,) * 2 for weight in WEIGHTS]
    order = list(range(20))
    order[0], order[1] = 1, 0
    with pytest.raises(ValueError, match="cell 1 at 0.8 V found where cell 1 at 1 V"):
        cell_table(read_plots(tmp_path, cell_plots(currents, order)))
    with pytest.raises(ValueError, match="19 operating points"):
        cell_table(read_plots(tmp_path, cell_plots(currents, list(range(19)))))


def test_cell_table_current_far_off(tmp_path):
    currents = [(weight * UNIT_CURRENT,) * 2 for weight in WEIGHTS]
    currents[8] = (2 * UNIT_CURRENT, 2 * 1.31 * UNIT_CURRENT)
    with pytest.raises(ValueError, match="cell 9 .* at 0.8 V.*30 percent"):
        cell_table(read_plots(tmp_path, cell_plots(currents)))
    currents[8] = (-2 * UNIT_CURRENT, -2 * UNIT_CURRENT)
    with pytest.raises(ValueError, match="cell 9"):
        cell_table(read_plots(tmp_path, cell_plots(currents)))


def test_cell_table_garbled_raw(tmp_path):
    currents = [(weight * UNIT_CURRENT,) * 2 for weight in WEIGHTS]
    data = raw_text(cell_plots(currents))
    (tmp_path / "cells.raw").write_bytes(data[:-12])
    with pytest.raises(ValueError, match="truncated"):
        read_raw(tmp_path / "cells.raw")


# loads and output

def test_load_resistance(tmp_path):
    plot = read_plots(tmp_path, [("Operating Point", {"v(vdda)": [1.2], "v(outp)": [1.0], "v(outn)": [0.99],
                                                      "i(iloadp)": [1e-3], "i(iloadn)": [1.05e-3]})])[0]
    (outp, current), (outn, _) = load_resistance(plot)
    assert outp == pytest.approx(200.0)
    assert current == 1e-3
    assert outn == pytest.approx(0.21 / 1.05e-3)
    plot.vectors["i(iloadn)"][0] = -1e-3
    with pytest.raises(ValueError, match="OUTN load"):
        load_resistance(plot)


def test_single_pole_known_tau():
    frequency = np.logspace(7, 11, 161)
    impedance = 200 / (1 + 2j * np.pi * frequency * 86e-12)
    tau, resistance, departure = single_pole(frequency, impedance)
    assert tau == pytest.approx(86e-12, rel=2e-3)
    assert resistance == pytest.approx(200, rel=1e-4)
    assert departure < 0.01


def test_single_pole_refuses_two_poles():
    frequency = np.logspace(7, 11, 161)
    impedance = 200 / (1 + 2j * np.pi * frequency * 60e-12) ** 2
    with pytest.raises(ValueError, match="not a single pole"):
        single_pole(frequency, impedance)


def test_single_pole_bad_sweeps():
    frequency = np.logspace(7, 9, 81)
    with pytest.raises(ValueError, match="never falls 3 dB"):
        single_pole(frequency, 200 / (1 + 2j * np.pi * frequency * 1e-12))
    with pytest.raises(ValueError, match="increasing"):
        single_pole(frequency[::-1], 200 / (1 + 2j * np.pi * frequency * 86e-12))


def test_output_elements_from_the_top_level_and_harness():
    lines = output_elements(read_text(TOP), read_text(HARNESS))
    assert lines == [
        "xloadp supplyp outp 0 rsil w=2u l=56.4u",
        "cwoutp outp 0 10f",
        "xcoutp outp 0 cap_cmim w=11.5u l=11.5u",
        "xloadn supplyn outn 0 rsil w=2u l=56.4u",
        "cwoutn outn 0 10f",
        "xcoutn outn 0 cap_cmim w=11.5u l=11.5u",
    ]


TOP_TEXT = """.subckt piadac OUTP OUTN VDDA VSS
xloadp VDDA OUTP VSS rsil w=2u
+ l=56.4u
xloadn VDDA OUTN VSS rsil w=2u l=56.4u
.ends piadac
"""
BENCH_TEXT = "xcoutp outp 0 cap_cmim w=11.5u l=11.5u\nxcoutn outn 0 cap_cmim w=11.5u l=11.5u\n"


def test_output_elements_join_continuations():
    lines = output_elements(TOP_TEXT, BENCH_TEXT)
    assert lines[0] == "xloadp supplyp outp 0 rsil w=2u l=56.4u"
    assert len(lines) == 4


@pytest.mark.parametrize("top, bench, words", [
    (TOP_TEXT.replace("xloadn VDDA OUTN", "xloadn VDDA OUTX"), BENCH_TEXT, "0 rsil loads from VDDA to OUTN"),
    (TOP_TEXT + "xloadp2 VDDA OUTP VSS rsil w=2u l=56.4u\n", BENCH_TEXT, "2 rsil loads from VDDA to OUTP"),
    (TOP_TEXT.replace("xloadn VDDA OUTN VSS", "xloadn VDDA OUTN SUB"), BENCH_TEXT, "other than VDDA and VSS"),
    (TOP_TEXT, BENCH_TEXT.replace("xcoutn outn", "xcoutn outx"), "0 cap_cmim loads on outn"),
])
def test_output_elements_bad_text(top, bench, words):
    with pytest.raises(ValueError, match=words):
        output_elements(top, bench)


# delays

def ramp_wave(t, times, levels, first, width):
    """Rail-to-rail wave from first, each change a linear edge of the given width centred on its time."""
    wave = np.full_like(t, first)
    level = first
    for time, target in zip(times, levels):
        share = np.clip((t - time + width / 2) / width, 0, 1)
        wave = np.where(t >= time - width / 2, level + (target - level) * share, wave)
        level = target
    return wave


def delay_record(on, off, insertions=None):
    """CLK at the pin crossing VDDD/2 25 ps after each edge of its source, each cell's CK the inverse
    of CLK its own insertion later, and each switch pair crossing its on or off delay after CK rises;
    both gates of every pair start high and chatter about each other until the first code settles."""
    insertions = insertions or [300e-12] * 10
    t = np.arange(0, 11.5e-9, 0.5e-12)
    edges = sorted([n * PERIOD + 25e-12 for n in range(12)] + [(n + 0.5) * PERIOD + 25e-12 for n in range(12)])
    clock = ramp_wave(t, edges, [VDDD * (k % 2 == 0) for k in range(len(edges))], 0.0, 50e-12)
    clocks, switches = [], []
    for cell in range(10):
        clocks.append(ramp_wave(t, [edge + insertions[cell] for edge in edges],
                                [VDDD * (k % 2 == 1) for k in range(len(edges))], VDDD, 50e-12))
        states = [cell_states(code)[cell] for code in DELAY_CODES]
        times, levels = [0.6e-9 + insertions[cell]], [VDDD * states[0]]
        for step, (old, new) in enumerate(zip(states, states[1:])):
            if new != old:
                times.append((step + 1.5) * PERIOD + 25e-12 + insertions[cell] + (on[cell] if new else off[cell]))
                levels.append(VDDD * new)
        sw = ramp_wave(t, times, levels, VDDD, 20e-12)
        swb = np.where(t < 0.5e-9, sw + 1e-3 * np.sin(t / 20e-12), VDDD - sw)
        switches.append((sw, swb))
    return t, clock, np.full_like(t, VDDD), clocks, switches


def test_cell_delays_on_and_off_apart():
    on = [100e-12 + k * 2e-12 for k in range(10)]
    off = [230e-12 - k * 3e-12 for k in range(10)]
    insertions = [290e-12 + k * 4e-12 for k in range(10)]
    delays = cell_delays(*delay_record(on, off, insertions))
    for cell, (ons, offs, own) in enumerate(delays):
        assert ons == pytest.approx([on[cell]] * len(ons), abs=0.2e-12)
        assert offs == pytest.approx([off[cell]] * len(offs), abs=0.2e-12)
        assert own == pytest.approx([insertions[cell]] * (len(ons) + len(offs)), abs=0.2e-12)
    assert len(delays[3][0]) == 4 and len(delays[0][0]) == 2


def test_cell_delays_swapped_edges_are_read_as_measured():
    # cell 4 turning on late and off early, then the reverse: each direction keeps its own delay
    on, off = [150e-12] * 10, [150e-12] * 10
    on[3], off[3] = 170e-12, 140e-12
    first = cell_delays(*delay_record(on, off))[3]
    second = cell_delays(*delay_record(off, on))[3]
    assert np.mean(first[0]) == pytest.approx(170e-12, abs=0.2e-12)
    assert np.mean(first[1]) == pytest.approx(140e-12, abs=0.2e-12)
    assert np.mean(second[0]) == pytest.approx(140e-12, abs=0.2e-12)
    assert np.mean(second[1]) == pytest.approx(170e-12, abs=0.2e-12)


def test_cell_delays_insertion_and_delay_apart():
    # the same crossings with the insertion and the delay traded: the split must follow CK
    late = cell_delays(*delay_record([100e-12] * 10, [100e-12] * 10, [400e-12] * 10))[0]
    early = cell_delays(*delay_record([250e-12] * 10, [250e-12] * 10, [250e-12] * 10))[0]
    assert late[0] == pytest.approx([100e-12] * 2, abs=0.2e-12)
    assert late[2] == pytest.approx([400e-12] * 4, abs=0.2e-12)
    assert early[0] == pytest.approx([250e-12] * 2, abs=0.2e-12)
    assert early[2] == pytest.approx([250e-12] * 4, abs=0.2e-12)


def test_cell_delays_inverted_cell_fails():
    t, clock, vddd, clocks, switches = delay_record([150e-12] * 10, [150e-12] * 10)
    sw, swb = switches[6]
    switches[6] = (swb, sw)
    with pytest.raises(ValueError, match="cell 7 switched"):
        cell_delays(t, clock, vddd, clocks, switches)


def test_cell_delays_missing_clock_edge():
    t, clock, vddd, clocks, switches = delay_record([150e-12] * 10, [150e-12] * 10)
    clock = np.where((t > 2.4e-9) & (t < 3.1e-9), VDDD, clock)
    with pytest.raises(ValueError, match="0 falling CLK edges near 2.5e-09"):
        cell_delays(t, clock, vddd, clocks, switches)


def test_cell_delays_stopped_ck_fails():
    t, clock, vddd, clocks, switches = delay_record([150e-12] * 10, [150e-12] * 10)
    clocks[4] = np.where(t > 2.0e-9, 0.0, clocks[4])
    with pytest.raises(ValueError, match="CK of cell 5 does not rise within a period"):
        cell_delays(t, clock, vddd, clocks, switches)


def test_cell_delays_crossing_before_ck_fails():
    # CK of cell 2 delayed past its crossings
    t, clock, vddd, clocks, switches = delay_record([150e-12] * 10, [150e-12] * 10)
    clocks[1] = np.interp(t - 200e-12, t, clocks[1], left=VDDD)
    with pytest.raises(ValueError, match="cell 2 crosses -5e-11 s after its CK rose"):
        cell_delays(t, clock, vddd, clocks, switches)


def test_cell_delays_crossing_after_ck_falls_fails():
    on = [150e-12] * 10
    on[1] = 600e-12
    with pytest.raises(ValueError, match="cell 2 crosses 6e-10 s after its CK rose .* half period"):
        cell_delays(*delay_record(on, [150e-12] * 10))


# decks

def test_delays_deck_saves_every_cell_clock():
    text = delays_body()
    save = next(line for line in text.splitlines() if line.startswith(".save"))
    write = next(line for line in text.splitlines() if line.startswith("write"))
    for k in range(1, 11):
        assert f"v(xdut.ck{k})" in save.split() and f"let ck{k} = v(xdut.ck{k})" in text
        assert f"ck{k}" in write.split() and f"sw{k}" in write.split() and f"swb{k}" in write.split()
    assert "tran 2p 1.15e-08 0 20p" in text


def test_code_function_flat_sum():
    text = code_function([0, 63, 0, 31])
    assert text == ".func code_at(n) {63*(abs(n - 1) < 0.5) + 31*(abs(n - 3) < 0.5)}"
    assert code_function([0, 0]) == ".func code_at(n) {0}"


def test_includes_resolved_relative_to_each_file(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "top.spice").write_text("* top\nr1 a b 1k\n")
    (tmp_path / "benches" / "harness.inc").write_text(".include ../circuits/top.spice\nv1 a 0 1\n")
    (tmp_path / "benches" / "deck.sp").write_text("title line\n.param fs=1e9 tone=61\n.include harness.inc\n.end\n")
    assert deck_body(tmp_path / "benches" / "deck.sp").splitlines() == [
        ".param fs=1e9 tone=61", "* top", "r1 a b 1k", "v1 a 0 1"]
    assert model_bench.deck_tone(tmp_path / "benches" / "deck.sp") == (1e9, 61)


def test_include_faults(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include missing.inc\n.end\n")
    with pytest.raises(ValueError, match="cannot read .*missing.inc, included from"):
        deck_body(tmp_path / "deck.sp")
    (tmp_path / "loop.inc").write_text(".include loop.inc\n")
    with pytest.raises(ValueError, match="includes itself"):
        resolve_includes(tmp_path / "loop.inc")
    (tmp_path / "two.sp").write_text("title\nr1 a 0 1\n.end\n.end\n")
    with pytest.raises(ValueError, match="exactly one .end"):
        deck_body(tmp_path / "two.sp")
    (tmp_path / "nofs.sp").write_text("title\n.param fs=1G tone=61\n.end\n")
    with pytest.raises(ValueError, match="no plain"):
        model_bench.deck_tone(tmp_path / "nofs.sp")


def test_spectrum_deck_runs_at_bin_61():
    assert model_bench.deck_tone(model_bench.SPECTRUM_DECK) == (1e9, 61)


# bench measurement

def test_measure_known_spur():
    fs = 1e9
    t = np.linspace(0, 136 / fs, 136 * 64 + 1)
    vdiff = 0.4 * np.sin(2 * np.pi * 61 / 128 * fs * t) + 0.004 * np.sin(2 * np.pi * 5 / 128 * fs * t)
    result, spectrum = model_bench.measure(t, vdiff, fs, 61)
    assert result.sfdr_db == pytest.approx(40.0, abs=0.05)
    assert result.spur_bin == 5
    assert spectrum.size == 64
    assert spectrum[60] == pytest.approx(0.4, rel=2e-3)
    assert spectrum[4] == pytest.approx(0.004, rel=2e-3)


def test_measure_short_record_fails():
    t = np.linspace(0, 100e-9, 6401)
    with pytest.raises(ValueError, match="not the measured span"):
        model_bench.measure(t, np.sin(t * 1e9), 1e9, 61)


def test_spectra_csv(tmp_path):
    model_bench.write_spectra(tmp_path / "spectra.csv", [0.4, 0.001], [0.39, 0.002])
    assert (tmp_path / "spectra.csv").read_text().splitlines() == [
        "bin,transistor_v,model_v", "1,4.000000e-01,3.900000e-01", "2,1.000000e-03,2.000000e-03"]
    with pytest.raises(ValueError, match="differ in length"):
        model_bench.write_spectra(tmp_path / "spectra.csv", [0.4], [0.4, 0.1])


# command line

def test_setting_needs_signoff(tmp_path):
    with pytest.raises(ValueError, match="SIGNOFF_HEADER.*not set"):
        setting_from({"SIGNOFF_DIR": str(tmp_path)})
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": TOP, "SIGNOFF_NETLIST": TOP,
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "high", "SIGNOFF_TEMP": "27"}
    with pytest.raises(ValueError, match="must be numbers"):
        setting_from(environment)
    environment["SIGNOFF_VDDD"] = "1.2"
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "missing.spice")
    with pytest.raises(ValueError, match="does not exist"):
        setting_from(environment)


@pytest.mark.parametrize("arguments", [[], ["spectrum"], ["tone", "weights"]])
def test_bench_usage_fails(arguments):
    result = subprocess.run([sys.executable, os.path.join(PYTHON, "model_bench.py"), *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "usage" in result.stderr


def test_bench_without_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(PYTHON, "model_bench.py"), "weights"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not set" in result.stderr

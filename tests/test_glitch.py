import numpy as np
import pytest

from glitch import (equivalent_start, glitch_impulse, net_area, switching_cells, switching_instant,
                    time_constant)

PERIOD = 1e-9
TAU = 60e-12
LSB = 12.7e-3
OPEN = 2e-9
VDDD = 1.2


def grid():
    steps = np.random.default_rng(7).uniform(0.05e-12, 0.5e-12, 20000)
    return np.concatenate(([0.0], np.cumsum(steps)))


def single_pole(time, start, v_start, v_end, tau=TAU):
    elapsed = np.clip(time - start, 0.0, None)
    return v_start + (v_end - v_start) * -np.expm1(-elapsed / tau)


def pulse(time, area, center, width=10e-12):
    return area / (width * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - center) / width) ** 2)


def impulse(time, output, v_start, v_end, start):
    return glitch_impulse(time, output, v_start, v_end, TAU, start, OPEN, OPEN + PERIOD)


# reference step

@pytest.mark.parametrize("delay", [60e-12, 80e-12, 300e-12])
@pytest.mark.parametrize("height", [LSB, -LSB, 0.8])
def test_delayed_step_reads_zero(delay, height):
    time = grid()
    output = single_pole(time, OPEN + delay, 0.1, 0.1 + height)
    assert impulse(time, output, 0.1, 0.1 + height, OPEN + delay) < 1e-3 * 1e-12


@pytest.mark.parametrize("height", [LSB, -LSB])
def test_late_anchor_reads_height_times_lag(height):
    time = grid()
    output = single_pole(time, OPEN + 100e-12, 0.1, 0.1 + height)
    window = (OPEN, OPEN + PERIOD)
    late = net_area(time, output, 0.1, 0.1 + height, TAU, OPEN + 105e-12, *window)
    early = net_area(time, output, 0.1, 0.1 + height, TAU, OPEN + 95e-12, *window)
    assert late == pytest.approx(height * 5e-12, rel=1e-3)
    assert early == pytest.approx(-height * 5e-12, rel=1e-3)


@pytest.mark.parametrize("area", [0.2e-12, -0.2e-12])
def test_planted_pulse(area):
    time = grid()
    output = single_pole(time, OPEN + 70e-12, 0.0, LSB) + pulse(time, area, OPEN + 450e-12)
    assert impulse(time, output, 0.0, LSB, OPEN + 70e-12) == pytest.approx(abs(area), rel=0.01)


def test_pulse_before_the_step():
    time = grid()
    output = single_pole(time, OPEN + 200e-12, 0.0, LSB) + pulse(time, 0.05e-12, OPEN + 80e-12, 5e-12)
    assert impulse(time, output, 0.0, LSB, OPEN + 200e-12) == pytest.approx(0.05e-12, rel=0.01)


def test_doublet_reads_difference_of_lobes():
    time = grid()
    output = single_pole(time, OPEN + 70e-12, 0.0, LSB)
    output += pulse(time, 0.3e-12, OPEN + 400e-12) + pulse(time, -0.1e-12, OPEN + 440e-12)
    assert impulse(time, output, 0.0, LSB, OPEN + 70e-12) == pytest.approx(0.2e-12, rel=0.01)

    output = single_pole(time, OPEN + 70e-12, 0.0, LSB)
    output += pulse(time, -0.3e-12, OPEN + 400e-12) + pulse(time, 0.1e-12, OPEN + 440e-12)
    assert impulse(time, output, 0.0, LSB, OPEN + 70e-12) == pytest.approx(0.2e-12, rel=0.01)


def test_impulse_needs_a_step():
    time = grid()
    with pytest.raises(ValueError, match="no height"):
        impulse(time, np.full_like(time, 0.1), 0.1, 0.1, OPEN + 70e-12)
    with pytest.raises(ValueError, match="bad time constant"):
        glitch_impulse(time, np.full_like(time, 0.1), 0.1, 0.2, 0.0, OPEN, OPEN, OPEN + PERIOD)


# equivalent start

@pytest.mark.parametrize("delay", [40e-12, 230e-12])
@pytest.mark.parametrize("height", [8 * LSB, -8 * LSB])
def test_equivalent_start_of_single_pole(delay, height):
    time = grid()
    output = single_pole(time, OPEN + delay, 0.2, 0.2 + height)
    start = equivalent_start(time, output, 0.2, 0.2 + height, TAU, OPEN, OPEN + PERIOD)
    assert start == pytest.approx(OPEN + delay, abs=0.01e-12)


def test_equivalent_start_is_the_area_centre():
    # two halves of a step 20 ps apart: the equivalent step starts between them, weighted by height
    time = grid()
    output = single_pole(time, OPEN + 100e-12, 0.0, 6 * LSB) + single_pole(time, OPEN + 120e-12, 0.0, 2 * LSB)
    start = equivalent_start(time, output, 0.0, 8 * LSB, TAU, OPEN, OPEN + PERIOD)
    assert start == pytest.approx(OPEN + 105e-12, abs=0.01e-12)


def test_equivalent_start_needs_the_step_in_its_window():
    time = grid()
    with pytest.raises(ValueError, match="does not fit"):
        equivalent_start(time, np.full_like(time, 0.1), 0.1, 0.1 + LSB, TAU, OPEN, OPEN + PERIOD)
    with pytest.raises(ValueError, match="no height"):
        equivalent_start(time, np.full_like(time, 0.1), 0.1, 0.1, TAU, OPEN, OPEN + PERIOD)
    late = single_pole(time, OPEN + 900e-12, 0.1, 0.1 + LSB)
    with pytest.raises(ValueError, match="too late to settle"):
        equivalent_start(time, late, 0.1, 0.1 + LSB, TAU, OPEN, OPEN + PERIOD)


# time constant

@pytest.mark.parametrize("height", [0.8, -0.8])
def test_time_constant(height):
    time = grid()
    output = single_pole(time, OPEN + 70e-12, 0.4, 0.4 + height)
    assert time_constant(time, output, OPEN, OPEN + PERIOD) == pytest.approx(TAU, rel=0.002)
    assert time_constant(time, single_pole(time, OPEN + 70e-12, 0.4, 0.4 + height, 2 * TAU),
                         OPEN, OPEN + PERIOD) == pytest.approx(2 * TAU, rel=0.002)


def test_time_constant_needs_a_transition():
    time = grid()
    with pytest.raises(ValueError, match="no transition"):
        time_constant(time, np.full_like(time, 0.2), OPEN, OPEN + PERIOD)
    with pytest.raises(ValueError, match="not covered"):
        time_constant(time, np.full_like(time, 0.2), OPEN, 20e-9)


# switching cells and instant

def test_switching_cells():
    assert switching_cells(31, 32) == [(2, 1), (4, -1), (6, 1), (8, -1), (9, -1), (10, -1)]
    assert switching_cells(32, 31) == [(2, -1), (4, 1), (6, -1), (8, 1), (9, 1), (10, 1)]
    assert switching_cells(23, 31) == [(4, 1)]
    with pytest.raises(ValueError, match="no cell switches"):
        switching_cells(31, 31)


def gate_pair(time, crossings):
    """SW and SWB with 40 ps edges, each (time, direction) a crossing of the pair."""
    sw = np.zeros_like(time)
    for instant, direction in crossings:
        sw += direction * np.clip((time - instant) / 40e-12 + 0.5, 0.0, 1.0)
    sw = VDDD * (sw - sw.min())
    return sw, VDDD - sw


def test_switching_instant_weights_by_units():
    time = np.arange(0.0, 1e-9, 0.5e-12)
    cells = [(2, 1), (10, -1)]
    gates = {2: gate_pair(time, [(100e-12, 1)]), 10: gate_pair(time, [(200e-12, -1)])}
    assert switching_instant(time, gates, cells, 0.0, 1e-9) == pytest.approx((8 * 100e-12 + 200e-12) / 9, abs=1e-16)
    gates = {2: gate_pair(time, [(200e-12, 1)]), 10: gate_pair(time, [(100e-12, -1)])}
    assert switching_instant(time, gates, cells, 0.0, 1e-9) == pytest.approx((8 * 200e-12 + 100e-12) / 9, abs=1e-16)


def test_switching_instant_rejects():
    time = np.arange(0.0, 1e-9, 0.5e-12)
    with pytest.raises(ValueError, match="expected it to turn on"):
        switching_instant(time, {4: gate_pair(time, [(300e-12, -1)])}, [(4, 1)], 0.0, 1e-9)
    with pytest.raises(ValueError, match="crosses 2 times"):
        switching_instant(time, {4: gate_pair(time, [(300e-12, 1), (600e-12, -1)])}, [(4, 1)], 0.0, 1e-9)
    with pytest.raises(ValueError, match="crosses 0 times"):
        switching_instant(time, {4: gate_pair(time, [(300e-12, 1)])}, [(4, 1)], 400e-12, 1e-9)

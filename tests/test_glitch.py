import numpy as np
import pytest

from glitch import glitch_impulse, time_constant

PERIOD = 1e-9
TAU = 60e-12
LSB = 12.7e-3
OPEN = 2e-9


def grid():
    steps = np.random.default_rng(7).uniform(0.05e-12, 0.5e-12, 20000)
    return np.concatenate(([0.0], np.cumsum(steps)))


def single_pole(time, start, v_start, v_end, tau=TAU):
    elapsed = np.clip(time - start, 0.0, None)
    return v_start + (v_end - v_start) * -np.expm1(-elapsed / tau)


def pulse(time, area, center, width=10e-12):
    return area / (width * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - center) / width) ** 2)


def impulse(time, output, v_start, v_end):
    window = (OPEN, OPEN + PERIOD)
    return glitch_impulse(time, output, v_start, v_end, TAU, *window)


@pytest.mark.parametrize("delay", [60e-12, 80e-12, 300e-12])
@pytest.mark.parametrize("height", [LSB, -LSB, 0.8])
def test_delayed_step_reads_zero(delay, height):
    time = grid()
    output = single_pole(time, OPEN + delay, 0.1, 0.1 + height)
    assert impulse(time, output, 0.1, 0.1 + height) < 1e-3 * 1e-12


@pytest.mark.parametrize("area", [0.2e-12, -0.2e-12])
def test_planted_pulse(area):
    time = grid()
    output = single_pole(time, OPEN + 70e-12, 0.0, LSB) + pulse(time, area, OPEN + 450e-12)
    assert impulse(time, output, 0.0, LSB) == pytest.approx(abs(area), rel=0.01)


def test_pulse_before_the_step():
    time = grid()
    output = single_pole(time, OPEN + 200e-12, 0.0, LSB) + pulse(time, 0.05e-12, OPEN + 80e-12, 5e-12)
    assert impulse(time, output, 0.0, LSB) == pytest.approx(0.05e-12, rel=0.01)


def test_doublet_reads_difference_of_lobes():
    time = grid()
    output = single_pole(time, OPEN + 70e-12, 0.0, LSB)
    output += pulse(time, 0.3e-12, OPEN + 400e-12) + pulse(time, -0.1e-12, OPEN + 440e-12)
    assert impulse(time, output, 0.0, LSB) == pytest.approx(0.2e-12, rel=0.01)

    output = single_pole(time, OPEN + 70e-12, 0.0, LSB)
    output += pulse(time, -0.3e-12, OPEN + 400e-12) + pulse(time, 0.1e-12, OPEN + 440e-12)
    assert impulse(time, output, 0.0, LSB) == pytest.approx(0.2e-12, rel=0.01)


def test_no_crossing_raises():
    time = grid()
    output = np.full_like(time, 0.1)
    with pytest.raises(ValueError, match="never crosses"):
        impulse(time, output, 0.1, 0.1 + LSB)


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

import numpy as np
import pytest

from spectrum import resample, sfdr

PERIOD = 1e-9
PERIODS = 128
POINTS = 32


def midpoints(start=0.0):
    return start + (np.arange(PERIODS * POINTS) + 0.5) * PERIOD / POINTS


def tone(time, amplitude, cycles):
    return amplitude * np.sin(2 * np.pi * cycles * time / (PERIODS * PERIOD) + 0.3)


def test_tone_with_spur():
    time = midpoints()
    samples = 0.25 + tone(time, 0.4, 61) + tone(time, 0.4 * 10 ** (-40 / 20), 17)
    # a larger image above the first zone must be ignored
    samples += tone(time, 0.4 * 10 ** (-20 / 20), 70)
    result = sfdr(samples, PERIODS, 61)
    assert result.sfdr_db == pytest.approx(40.0, abs=0.1)
    assert result.fundamental == pytest.approx(0.4, rel=1e-6)
    assert result.spur_bin == 17
    assert result.spur == pytest.approx(4e-3, rel=1e-6)

    wide = sfdr(samples, PERIODS, 61, zone=100)
    assert wide.spur_bin == 70 and wide.sfdr_db == pytest.approx(20.0, abs=0.1)


def zoh_record():
    codes = np.round(31.5 + 31.5 * np.sin(2 * np.pi * 61 * np.arange(PERIODS) / PERIODS))
    edge = 1e-15
    starts = np.arange(PERIODS) * PERIOD
    time = np.column_stack([starts + edge, starts + PERIOD]).ravel()
    values = np.repeat(codes, 2)
    return codes, np.concatenate(([0.0], time)), np.concatenate(([codes[0]], values))


def test_ideal_zero_order_hold():
    codes, time, values = zoh_record()
    samples = resample(time, values, 0.0, PERIOD, PERIODS, POINTS)
    result = sfdr(samples, PERIODS, 61)
    assert result.sfdr_db == pytest.approx(43.2, abs=0.2)

    once = sfdr(codes, PERIODS, 61)
    assert once.sfdr_db == pytest.approx(46.4, abs=0.2)


def test_resample_takes_midpoints():
    time = np.linspace(0.0, 140e-9, 1001)
    samples = resample(time, time, 8e-9, PERIOD, 4, 2)
    assert np.allclose(samples, 8e-9 + np.array([0.25, 0.75, 1.25, 1.75, 2.25, 2.75, 3.25, 3.75]) * PERIOD, rtol=1e-12)


def test_resample_of_fine_tone():
    time = np.linspace(0.0, 140e-9, 140 * 500 + 1)
    samples = resample(time, tone(time - 8e-9, 0.4, 61), 8e-9, PERIOD, PERIODS, POINTS)
    assert np.allclose(samples, tone(midpoints(), 0.4, 61), atol=1e-5)
    assert sfdr(samples, PERIODS, 61).fundamental == pytest.approx(0.4, rel=1e-4)


def test_resample_rejects():
    time = np.linspace(0.0, 100e-9, 1001)
    with pytest.raises(ValueError, match="not the measured span"):
        resample(time, time, 8e-9, PERIOD, PERIODS, POINTS)
    with pytest.raises(ValueError, match="not the measured span"):
        resample(time + 1e-9, time, 0.0, PERIOD, 10, POINTS)
    shuffled = time.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(ValueError, match="not increasing"):
        resample(shuffled, time, 0.0, PERIOD, 10, POINTS)


def test_sfdr_rejects():
    samples = tone(midpoints(), 0.4, 61)
    with pytest.raises(ValueError, match="tone bin"):
        sfdr(samples, PERIODS, 0)
    with pytest.raises(ValueError, match="tone bin"):
        sfdr(samples, PERIODS, 65)
    with pytest.raises(ValueError, match="do not fit"):
        sfdr(samples[:-1], PERIODS, 61)

import numpy as np
import pytest

from settling import rising_edges, settle_errors

PERIOD = 1e-9
LSB = 12.7e-3
TAU = 60e-12
DELAY = 70e-12


def step_response(time, starts, targets, first):
    values = np.full_like(time, first)
    previous = first
    for start, target in zip(starts, targets):
        elapsed = np.clip(time - start, 0.0, None)
        values += (target - previous) * -np.expm1(-elapsed / TAU)
        previous = target
    return values


def record(codes, levels):
    opens = 0.59e-9 + PERIOD * np.arange(len(codes))
    time = np.arange(0.0, opens[-1] + 1.2 * PERIOD, 1e-12)
    return time, opens, step_response(time, opens + DELAY, levels[codes], levels[0])


def levels():
    return -0.4 + LSB * np.arange(64) + 0.1 * LSB * np.sin(np.arange(64))


def test_rising_edges():
    time = np.linspace(0.0, 10e-9, 10001)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * time / PERIOD)
    edges = rising_edges(time, clock, 0.6)
    assert np.allclose(edges, PERIOD * np.arange(1, 10), atol=1e-15)

    shifted = rising_edges(time, clock, np.full_like(time, 0.9))
    assert np.allclose(shifted, PERIOD * (np.arange(10) + 1 / 12), atol=1e-14)


def test_settled_ramp_reads_near_zero():
    static = levels()
    codes = np.array([0, 1, 2, 63, 62, 31, 32, 0])
    time, opens, output = record(codes, static)
    errors = settle_errors(time, output, opens, PERIOD, codes, static)
    assert errors.shape == (8,)
    # 63 LSB step leaves 63 exp(-430/60) LSB at mid-sample
    assert np.max(errors) == pytest.approx(63 * np.exp(-430 / 60), rel=0.05)
    assert errors[1] < 1e-3


@pytest.mark.parametrize("move", [0.3, -0.45])
def test_hold_failure_after_mid_sample(move):
    static = levels()
    codes = np.arange(10)
    time, opens, output = record(codes, static)
    late = opens[4] + 0.8 * PERIOD
    output = output + move * LSB * (time > late) * (time < opens[4] + PERIOD + DELAY)
    errors = settle_errors(time, output, opens, PERIOD, codes, static)
    assert np.argmax(errors) == 4
    assert errors[4] == pytest.approx(abs(move), abs=0.005)
    assert np.max(np.delete(errors, 4)) < 0.01


def test_early_glitch_is_not_an_error():
    static = levels()
    codes = np.arange(10)
    time, opens, output = record(codes, static)
    output = output + 2 * LSB * (time > opens[4] + 0.2 * PERIOD) * (time < opens[4] + 0.3 * PERIOD)
    assert np.max(settle_errors(time, output, opens, PERIOD, codes, static)) < 0.01


def test_short_peak_between_grid_points():
    static = levels()
    codes = np.arange(4)
    time, opens, output = record(codes, static)
    peak = time[np.searchsorted(time, opens[2] + 0.5 * PERIOD + 7e-12)]
    output = output + 0.4 * LSB * np.clip(1 - np.abs(time - peak) / 1e-12, 0, None)
    errors = settle_errors(time, output, opens, PERIOD, codes, static)
    assert errors[2] == pytest.approx(0.4, abs=0.01)


def test_window_must_be_covered():
    static = levels()
    codes = np.arange(4)
    time, opens, output = record(codes, static)
    with pytest.raises(ValueError, match="not covered"):
        settle_errors(time, output, opens + 0.5 * PERIOD, PERIOD, codes, static)
    with pytest.raises(ValueError, match="do not rise"):
        settle_errors(time, output, opens, PERIOD, codes, static[::-1])


def test_window_ends_at_given_edges():
    static = levels()
    codes = np.arange(6)
    time, opens, output = record(codes, static)
    # a late move at 0.95 of a period after the opening, inside the default window, outside one
    # that closes at 0.9 of a period
    output = output + 0.3 * LSB * (time > opens[3] + 0.95 * PERIOD) * (time < opens[3] + PERIOD)
    errors = settle_errors(time, output, opens, PERIOD, codes, static)
    assert errors[3] == pytest.approx(0.3, abs=0.005)
    closed = settle_errors(time, output, opens, PERIOD, codes, static, opens + 0.9 * PERIOD)
    assert closed[3] < 0.01
    later = settle_errors(time, output, opens, PERIOD, codes, static, opens + np.where(codes == 3, 1.0, 0.9) * PERIOD)
    assert np.argmax(later) == 3


@pytest.mark.parametrize("closes, words", [
    (lambda opens: opens + 0.4 * PERIOD, "before its mid-sample"),
    (lambda opens: opens[:-1] + PERIOD, "window ends for"),
    (lambda opens: np.where(np.arange(opens.size) == 2, np.nan, opens + PERIOD), "non-finite"),
])
def test_bad_window_ends(closes, words):
    static = levels()
    codes = np.arange(4)
    time, opens, output = record(codes, static)
    with pytest.raises(ValueError, match=words):
        settle_errors(time, output, opens, PERIOD, codes, static, closes(opens))

import numpy as np
import pytest

from linearity import inl_dnl, worst

LSB = 12.7e-3
OFFSET = -0.4


def ramp_with_step(step_lsb, after=20):
    levels = OFFSET + LSB * np.arange(64)
    levels[after + 1:] += step_lsb * LSB
    return levels


def test_ideal_ramp():
    inl, dnl, lsb = inl_dnl(OFFSET + LSB * np.arange(64))
    assert lsb == pytest.approx(LSB, rel=1e-12)
    assert inl.shape == (64,) and dnl.shape == (63,)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9


def test_planted_wide_step():
    # 0.63 LSB extra on the step from code 20 to 21 stretches the endpoint LSB by 1 percent
    inl, dnl, lsb = inl_dnl(ramp_with_step(0.63))
    assert lsb == pytest.approx(1.01 * LSB, rel=1e-12)
    assert worst(dnl) == (20, pytest.approx(1.63 / 1.01 - 1, abs=1e-9))
    assert dnl[19] == pytest.approx(1 / 1.01 - 1, abs=1e-9)
    assert worst(inl) == (21, pytest.approx(21.63 / 1.01 - 21, abs=1e-9))
    assert inl[20] == pytest.approx(20 / 1.01 - 20, abs=1e-9)
    assert inl[0] == 0 and abs(inl[63]) < 1e-9


def test_planted_narrow_step():
    inl, dnl, lsb = inl_dnl(ramp_with_step(-0.63))
    assert lsb == pytest.approx(0.99 * LSB, rel=1e-12)
    assert worst(dnl) == (20, pytest.approx(0.37 / 0.99 - 1, abs=1e-9))
    assert worst(inl) == (21, pytest.approx(20.37 / 0.99 - 21, abs=1e-9))
    assert inl[20] == pytest.approx(20 / 0.99 - 20, abs=1e-9)


def test_non_monotonic_is_measured():
    levels = OFFSET + LSB * np.arange(64)
    levels[40] -= 1.5 * LSB
    inl, dnl, _ = inl_dnl(levels)
    assert dnl[39] == pytest.approx(-1.5) and dnl[40] == pytest.approx(1.5)
    assert worst(dnl) == (39, pytest.approx(-1.5))
    assert worst(inl) == (40, pytest.approx(-1.5))


@pytest.mark.parametrize("levels, words", [
    ([0.1], "at least 2"),
    ([0.0, np.nan, 0.2], "not finite"),
    ([0.0, 0.1, np.inf], "not finite"),
    (OFFSET - LSB * np.arange(64), "does not rise"),
    (np.zeros(64), "does not rise"),
])
def test_rejects(levels, words):
    with pytest.raises(ValueError, match=words):
        inl_dnl(levels)


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3], (1, -0.3)),
    ([-0.3, 0.1], (0, -0.3)),
    ([0.3, -0.1], (0, 0.3)),
    ([-0.1, 0.3], (1, 0.3)),
    ([0.2, -0.2], (0, 0.2)),
    ([-0.2, 0.2], (0, -0.2)),
])
def test_worst(values, expected):
    assert worst(values) == expected


def test_worst_rejects_empty():
    with pytest.raises(ValueError):
        worst([])

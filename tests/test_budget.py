import math

import numpy as np
import pytest

import budget


def test_area_min_by_hand():
    # 0.5 (0.0071^2 + 4 0.0055^2 / 0.22989^2) / 0.015^2 = 0.5 (5.041e-5 + 2.28962e-3) / 2.25e-4 = 5.2001 um^2
    vov = budget.overdrive(8.7)
    assert vov == pytest.approx(0.229885, rel=1e-5)
    beta_term, vt_term = budget.area_terms(5.5e-3, 0.71e-2, vov)
    assert beta_term == pytest.approx(5.041e-5, rel=1e-9)
    assert vt_term == pytest.approx(2.28962e-3, rel=1e-5)
    assert budget.area_min(5.5e-3, 0.71e-2, vov, 1.5e-2) == pytest.approx(5.2001, rel=1e-4)


def test_chosen_device_by_hand():
    width_term, length_term = budget.edge_terms(8.0, 2.0)
    assert width_term == pytest.approx(0.0005) and length_term == pytest.approx(0.001)
    assert budget.edge_terms(0.6, 2.0)[0] == pytest.approx(0.00667, rel=1e-3)
    # area term sqrt(0.5 x 2.34003e-3 / 16) = 0.8552 percent
    assert budget.device_sigma(8.0, 2.0) == pytest.approx(math.sqrt(0.8552e-2 ** 2 + 0.0005 ** 2 + 0.001 ** 2), rel=1e-3)


@pytest.mark.parametrize("cells", [budget.segmented_cells, budget.binary_cells])
def test_unit_maps_count_the_code(cells):
    units = budget.unit_map(*cells())
    assert units.shape == (64, 63)
    assert np.array_equal(units.sum(axis=1), np.arange(64))


def test_segmented_midscale_step():
    weights, table = budget.segmented_cells()
    assert not table[0].any()
    turned_off = np.flatnonzero(table[31] & ~table[32])
    turned_on = np.flatnonzero(table[32] & ~table[31])
    assert list(turned_off) == [3, 7, 8, 9]
    assert list(turned_on) == [1, 5]
    assert sum(weights[k] for k in turned_off) == 15


def test_midscale_inl_spread():
    rng = np.random.default_rng(3)
    units = budget.unit_map(*budget.segmented_cells())
    inl, dnl = budget.monte_carlo(units, 0.02, 4000, rng)
    expected = 0.5 * math.sqrt(63) * 0.02
    assert np.std(inl[:, 32]) == pytest.approx(expected, rel=0.06)
    assert np.std(dnl[:, 31]) == pytest.approx(math.sqrt(31) * 0.02, rel=0.06)

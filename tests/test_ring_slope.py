from dataclasses import replace

import numpy as np
import pytest

from model.params import ModelParameters
from tools import ring_slope

BASE = ModelParameters.read(ring_slope.CASES / "model_tt.txt")


def curved(frequency, bend):
    """The tt set with every band f (1 + 0.4 x + BEND x^2), x = VCTRL - 0.35 V."""
    x = np.asarray(BASE.ring_vctrl) - 0.35
    return replace(BASE, ring=np.array([f0 * (1 + 0.4 * x + bend * x ** 2) for f0 in frequency]))


def test_slopes_of_a_parabola_agree():
    params = curved(5e9 * 0.96 ** np.arange(32), -0.3)
    x = ring_slope.SWEEP - 0.35
    row = 5e9 * (1 + 0.4 * x - 0.3 * x ** 2)
    slopes, offset = ring_slope.compare(params, 0, row)
    exact = 5e9 * (0.4 - 0.6 * x)
    for name in ("ring", "spline", "quadratic"):
        assert slopes[name] == pytest.approx(exact, rel=1e-9), name
    assert np.max(np.abs(offset)) < 1e-9


def test_a_sweep_twice_as_steep_is_seen():
    params = curved(5e9 * 0.96 ** np.arange(32), 0.0)
    row = 5e9 * (1 + 0.8 * (ring_slope.SWEEP - 0.35))
    slopes, _ = ring_slope.compare(params, 0, row)
    error = 100 * (slopes["spline"] / slopes["ring"] - 1)
    assert ring_slope.worst(error, *ring_slope.INNER)[0] == pytest.approx(-50.0)


def test_worst_takes_the_largest_magnitude_either_way():
    error = np.zeros(ring_slope.SWEEP.size)
    error[5], error[20] = 3.0, -4.0
    assert ring_slope.worst(error, 0.2, 0.5) == (-4.0, pytest.approx(ring_slope.SWEEP[20]))
    error[5], error[20] = -4.0, 3.0
    assert ring_slope.worst(error, 0.2, 0.5) == (-4.0, pytest.approx(ring_slope.SWEEP[5]))
    # outside the range asked for, a larger error is left out
    assert ring_slope.worst(error, 0.3, 0.5)[0] == 3.0


def test_bands_nearest_the_targets():
    params = curved(5e9 * 0.96 ** np.arange(32), 0.0)
    column = params.ring[:, 2]
    assert ring_slope.chosen_bands(params) == [int(np.argmin(np.abs(column - f))) for f in (2.4e9, 3.6e9, 4.8e9)]

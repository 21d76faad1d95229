import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7


def square(f, stop=8e-9, step=1e-12, phase=0.0, swing=VDD):
    t = np.arange(0, stop, step)
    v = swing * (np.sin(2 * np.pi * f * t + phase) > 0)
    return t, v


def test_frequency_of_known_square():
    t, v = square(2.5e9)
    assert ring.frequency(t, v, VDD) == pytest.approx(2.5e9, rel=1e-3)


def test_frequency_tells_apart_double():
    t, v = square(5e9)
    assert ring.frequency(t, v, VDD) == pytest.approx(5e9, rel=1e-3)


def test_frequency_ignores_start_up():
    t, v = square(3e9)
    slow = t < 1e-9
    v[slow] = VDD * (np.sin(2 * np.pi * 1e9 * t[slow]) > 0)
    assert ring.frequency(t, v, VDD) == pytest.approx(3e9, rel=1e-3)


def test_frequency_rejects_small_swing():
    t, v = square(3e9, swing=0.5)
    with pytest.raises(MeasureError):
        ring.frequency(t, v + 0.1, VDD)


def test_frequency_rejects_too_few_periods():
    t, v = square(0.8e9, stop=6e-9)
    with pytest.raises(MeasureError):
        ring.frequency(t, v, VDD)


def test_frequency_rejects_irregular_period():
    t, v = square(3e9)
    late = t > 4e-9
    v[late] = VDD * (np.sin(2 * np.pi * 4e9 * t[late]) > 0)
    with pytest.raises(MeasureError):
        ring.frequency(t, v, VDD)


def test_frequency_rejects_missing_wave():
    with pytest.raises(MeasureError):
        ring.frequency([], [], VDD)


def test_complementary_accepts_antiphase_and_rejects_common_mode():
    t, p = square(3e9)
    n = VDD - p
    assert ring.complementary(t, p, n, VDD).max() < 2e-12
    with pytest.raises(MeasureError):
        ring.complementary(t, p, p, VDD)


def test_complementary_ignores_rise_at_end_of_run():
    t, p = square(3e9, stop=5.005e-9)
    lag = 10
    n = np.r_[np.full(lag, VDD - p[0]), VDD - p[:-lag]]
    assert ring.complementary(t, p, n, VDD).max() == pytest.approx(lag * 1e-12, abs=1e-13)


def test_complementary_rejects_quarter_period_lag():
    t, p = square(3e9)
    _, n = square(3e9, phase=np.pi / 2)
    with pytest.raises(MeasureError):
        ring.complementary(t, p, n, VDD)


def test_figures_known_table():
    table = {0: (2.0e9, 2.2e9), 1: (2.1e9, 2.31e9), 2: (2.3e9, 2.5e9)}
    values = ring.figures(table)
    assert values["f_low_ghz"] == pytest.approx(2.0)
    assert values["f_high_ghz"] == pytest.approx(2.5)
    # overlaps 2.2/2.1 and 2.31/2.3; the worst is the second
    assert values["overlap_pct"] == pytest.approx(100 * (2.31 - 2.3) / 2.3)
    assert values["max_step_pct"] == pytest.approx(100 * (2.3 / 2.1 - 1))
    assert values["fine_range_pct"] == pytest.approx(100 * (2.5 / 2.3 - 1))


def test_figures_orders_bands_by_frequency():
    forward = {0: (2.0e9, 2.2e9), 1: (2.1e9, 2.4e9), 2: (2.3e9, 2.6e9)}
    shuffled = {0: (2.3e9, 2.6e9), 1: (2.0e9, 2.2e9), 2: (2.1e9, 2.4e9)}
    assert ring.figures(forward) == ring.figures(shuffled)


def test_figures_worst_in_either_order():
    first_bad = {0: (2.0e9, 2.05e9), 1: (2.1e9, 2.4e9), 2: (2.2e9, 2.5e9)}
    last_bad = {0: (2.0e9, 2.3e9), 1: (2.1e9, 2.15e9), 2: (2.2e9, 2.5e9)}
    assert ring.figures(first_bad)["overlap_pct"] == pytest.approx(100 * (2.05 - 2.1) / 2.1)
    assert ring.figures(last_bad)["overlap_pct"] == pytest.approx(100 * (2.15 - 2.2) / 2.2)
    assert ring.figures(first_bad)["fine_range_pct"] == pytest.approx(2.5)


def test_figures_gap_is_negative_overlap():
    values = ring.figures({0: (2.0e9, 2.1e9), 1: (2.5e9, 2.7e9)})
    assert values["overlap_pct"] < 0


def test_figures_reject_garbled_tables():
    with pytest.raises(MeasureError):
        ring.figures({0: (2.0e9, 2.1e9)})
    with pytest.raises(MeasureError):
        ring.figures({0: (2.0e9, 2.1e9), 1: (float("nan"), 2.3e9)})
    with pytest.raises(MeasureError):
        ring.figures({0: (2.0e9, 1.9e9), 1: (2.2e9, 2.3e9)})

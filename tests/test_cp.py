import numpy as np
import pytest

from benches import cp
from dawrim.measure import MeasureError


def test_mismatch_sign_and_size():
    assert cp.mismatch_pct(5.5e-6, 5.0e-6) == pytest.approx(100 * 0.5 / 5.25)
    assert cp.mismatch_pct(5.0e-6, 5.5e-6) == pytest.approx(-100 * 0.5 / 5.25)
    with pytest.raises(MeasureError):
        cp.mismatch_pct(5e-6, -5e-6)


def test_settle_time_of_an_exponential():
    t = np.linspace(0.0, 1e-6, 100001)
    tau, start = 50e-9, 10e-9
    v = np.where(t < start, 0.0, 0.45 * (1 - np.exp(-(t - start) / tau)))
    expected = tau * np.log(0.45 / 0.005)
    assert cp.settle_time(t, v, 0.45, 0.005, start) == pytest.approx(expected, rel=1e-3)


def test_settle_time_from_above():
    t = np.linspace(0.0, 1e-6, 10001)
    v = 0.25 + 0.2 * np.exp(-t / 100e-9)
    assert cp.settle_time(t, v, 0.25, 0.002, 0.0) == pytest.approx(100e-9 * np.log(100), rel=1e-3)


def test_settle_time_fails_when_unsettled():
    t = np.linspace(0.0, 1e-6, 1001)
    v = 0.45 * (1 - np.exp(-t / 500e-9))
    with pytest.raises(MeasureError):
        cp.settle_time(t, v, 0.45, 0.005, 0.0)


def test_trim_ratio_of_ideal_codes():
    one = 5.3e-6
    code = {c: one * 2 ** ((2 * c - 15) / 15) for c in (0, 8, 15)}
    assert cp.trim_ratio(code[0], code[8]) == pytest.approx(0.5)
    assert cp.trim_ratio(code[15], code[8]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        cp.trim_ratio(code[0], 0.0)


def test_echoed_value_and_missing_name():
    log = "noise\niref 4.8e-06\nleak0 -9.1e-11\n"
    assert cp.echoed(log, "iref") == pytest.approx(4.8e-6)
    assert cp.echoed(log, "leak0") == pytest.approx(-9.1e-11)
    with pytest.raises(MeasureError):
        cp.echoed(log, "leak1")
    with pytest.raises(MeasureError):
        cp.echoed("iref garbled\n", "iref")


def test_pulse_pwl_and_its_complement():
    text = cp.pulse_pwl([1e-9, 5e-9], 60e-12, 20e-12, 0.7)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1e-9, 1.02e-9, 1.06e-9, 1.08e-9, 5e-9, 5.02e-9, 5.06e-9, 5.08e-9])
    assert levels == pytest.approx([0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7, 0])
    inverted = [float(x) for x in cp.pulse_pwl([1e-9], 60e-12, 20e-12, 0.7, inverted=True).split()[1::2]]
    assert inverted == pytest.approx([0.7, 0.7, 0, 0, 0.7])
    with pytest.raises(MeasureError):
        cp.pulse_pwl([5e-9, 1e-9], 60e-12, 20e-12, 0.7)

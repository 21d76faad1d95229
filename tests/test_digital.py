import numpy as np
import pytest

from benches import digital
from dawrim import stimulus
from dawrim.measure import MeasureError, edge_times

STEP = 0.1e-12


def pulse_train(intervals, stop, vdd=0.7):
    t = np.arange(0, stop, STEP)
    v = np.zeros_like(t)
    for rise, fall in intervals:
        v[(t >= rise) & (t < fall)] = vdd
    return t, v


def square(period, stop, delay=0.0, vdd=0.7):
    t = np.arange(0, stop, STEP)
    v = np.where(((t - delay) % period) < period / 2, vdd, 0.0)
    v[t < delay] = 0.0
    return t, v


def test_single_pulse_width_and_overlap():
    t, up = pulse_train([(100e-12, 155e-12)], 400e-12)
    _, dn = pulse_train([(110e-12, 150e-12)], 400e-12)
    first = digital.single_pulse(t, up, 0.35, 0, 399e-12)
    second = digital.single_pulse(t, dn, 0.35, 0, 399e-12)
    assert first[1] - first[0] == pytest.approx(55e-12, abs=0.2e-12)
    assert digital.overlap(first, second) == pytest.approx(40e-12, abs=0.2e-12)
    assert digital.overlap(second, first) == pytest.approx(40e-12, abs=0.2e-12)


def test_pulses_reject_cut_off_and_missing_pulses():
    t, v = pulse_train([(100e-12, 300e-12)], 400e-12)
    with pytest.raises(MeasureError):
        digital.pulses(t, v, 0.35, 0, 200e-12)
    with pytest.raises(MeasureError):
        digital.pulses(t, v, 0.35, 200e-12, 399e-12)
    with pytest.raises(MeasureError):
        digital.single_pulse(t, np.zeros_like(v), 0.35, 0, 399e-12)
    other = pulse_train([(350e-12, 380e-12)], 400e-12)[1]
    with pytest.raises(MeasureError):
        digital.overlap(digital.single_pulse(t, v, 0.35, 0, 320e-12),
                        digital.single_pulse(t, other, 0.35, 320e-12, 399e-12))


def test_division_counts_clock_edges():
    t, clk = square(100e-12, 4e-9, delay=10e-12)
    _, half = square(200e-12, 4e-9, delay=30e-12)
    _, eighth = square(800e-12, 4e-9, delay=30e-12)
    clock = edge_times(t, clk, 0.35)
    assert digital.division(clock, edge_times(t, half, 0.35), 2) == (2.0, 0)
    assert digital.division(clock, edge_times(t, eighth, 0.35), 8) == (8.0, 0)
    ratio, errors = digital.division(clock, edge_times(t, eighth, 0.35), 2)
    assert ratio == 8.0 and errors == 4


def test_checked_division_catches_a_divider_that_stops():
    t, clk = square(100e-12, 4e-9, delay=10e-12)
    _, half = square(200e-12, 4e-9, delay=30e-12)
    clock = edge_times(t, clk, 0.35)
    output = edge_times(t, half, 0.35)
    assert digital.checked_division(clock, output, 2, 0) == (2.0, 0)
    ratio, errors = digital.checked_division(clock, output[output < 2e-9], 2, 0)
    assert ratio == 2.0 and errors == 1
    assert digital.checked_division(clock, output[:2], 2, 0) == (0.0, clock.size // 2)
    with pytest.raises(MeasureError):
        digital.checked_division(clock[:3], output, 2, 0)


def test_skews_sign_and_pairing():
    first = np.array([100e-12, 300e-12, 500e-12])
    second = np.array([103e-12, 298e-12, 505e-12])
    skew = digital.skews(first, second)
    assert np.allclose(skew, [-3e-12, 2e-12, -5e-12])
    assert digital.worst(skew) == pytest.approx(-5e-12)
    assert digital.worst(-skew) == pytest.approx(5e-12)
    with pytest.raises(MeasureError):
        digital.skews(first, np.array([103e-12, 505e-12, 700e-12]))


def test_transition_times_of_a_ramp():
    t = np.arange(0, 200e-12, STEP)
    rise = np.clip((t - 50e-12) / 20e-12, 0, 1) * 0.7
    fall = 0.7 - np.clip((t - 50e-12) / 40e-12, 0, 1) * 0.7
    assert digital.transition_times(t, rise, 0.14, 0.56)[0] == pytest.approx(12e-12, abs=0.2e-12)
    assert digital.transition_times(t, fall, 0.14, 0.56, rising=False)[0] == pytest.approx(
        24e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        digital.transition_times(t, np.zeros_like(t), 0.14, 0.56)


def test_pulses_reject_garbled_input():
    t = np.linspace(0, 1e-9, 101)
    garbled = np.full_like(t, np.nan)
    with pytest.raises(MeasureError):
        digital.pulses(t, garbled, 0.35, 0, 1e-9)


def test_pwl_levels_and_inversion():
    text = stimulus.pwl([1e-9], 0.5e-9, 10e-12, 0.7)
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.0, 0.0, 0.7, 0.7, 0.0]
    assert times[2] == pytest.approx(1.01e-9) and times[4] == pytest.approx(1.51e-9)
    inverted = stimulus.pwl([1e-9], 0.5e-9, 10e-12, 0.7, invert=True)
    assert [float(x) for x in inverted[4:-1].split()][1::2] == [0.7, 0.7, 0.0, 0.0, 0.7]


def test_unknown_process_is_refused(tmp_path):
    corner = {"name": "nokit", "process": "nokit", "vdd": 0.7}
    with pytest.raises(MeasureError):
        digital.figures(tmp_path, "", corner)


def test_driver_delay_compares_loads_in_both_orders():
    t, middle = square(200e-12, 2e-9, delay=20e-12)
    heavy = 0.7 - square(200e-12, 2e-9, delay=27e-12)[1]
    light = 0.7 - square(200e-12, 2e-9, delay=23e-12)[1]
    heavy[t < 27e-12] = light[t < 23e-12] = 0.7
    wave = {"mid": middle, "heavy": heavy, "light": light}
    slow = digital.driver_delay(t, wave, "heavy", "mid", 0.35)
    fast = digital.driver_delay(t, wave, "light", "mid", 0.35)
    assert slow == pytest.approx(7e-12, abs=0.2e-12)
    assert slow - fast == pytest.approx(4e-12, abs=0.2e-12)
    assert fast - slow == pytest.approx(-4e-12, abs=0.2e-12)


def test_pwl_step_stays_high():
    text = stimulus.pwl([0.8e-9], None, 15e-12, 0.665)
    values = [float(x) for x in text[4:-1].split()]
    assert values[1::2] == [0.0, 0.0, 0.665]
    assert np.all(np.diff(values[0::2]) > 0)

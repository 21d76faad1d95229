from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from benches import digital
from dawrim import detector
from dawrim import stimulus
from dawrim.measure import MeasureError, edge_times
from tools import ring_netlist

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
    first = detector.single_pulse(t, up, 0.35, 0, 399e-12)
    second = detector.single_pulse(t, dn, 0.35, 0, 399e-12)
    assert first[1] - first[0] == pytest.approx(55e-12, abs=0.2e-12)
    assert detector.overlap(first, second) == pytest.approx(40e-12, abs=0.2e-12)
    assert detector.overlap(second, first) == pytest.approx(40e-12, abs=0.2e-12)


def test_pulses_reject_cut_off_and_missing_pulses():
    t, v = pulse_train([(100e-12, 300e-12)], 400e-12)
    with pytest.raises(MeasureError):
        detector.pulses(t, v, 0.35, 0, 200e-12)
    with pytest.raises(MeasureError):
        detector.pulses(t, v, 0.35, 200e-12, 399e-12)
    with pytest.raises(MeasureError):
        detector.single_pulse(t, np.zeros_like(v), 0.35, 0, 399e-12)
    other = pulse_train([(350e-12, 380e-12)], 400e-12)[1]
    with pytest.raises(MeasureError):
        detector.overlap(detector.single_pulse(t, v, 0.35, 0, 320e-12),
                        detector.single_pulse(t, other, 0.35, 320e-12, 399e-12))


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
        detector.pulses(t, garbled, 0.35, 0, 1e-9)


def test_pwl_levels_and_inversion():
    text = stimulus.pwl([1e-9], 0.5e-9, 10e-12, 0.7)
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.0, 0.0, 0.7, 0.7, 0.0]
    assert times[2] == pytest.approx(1.01e-9) and times[4] == pytest.approx(1.51e-9)
    inverted = stimulus.pwl([1e-9], 0.5e-9, 10e-12, 0.7, invert=True)
    assert [float(x) for x in inverted[4:-1].split()][1::2] == [0.7, 0.7, 0.0, 0.0, 0.7]


def test_pwl_step_stays_high():
    text = stimulus.pwl([0.8e-9], None, 15e-12, 0.665)
    values = [float(x) for x in text[4:-1].split()]
    assert values[1::2] == [0.0, 0.0, 0.665]
    assert np.all(np.diff(values[0::2]) > 0)


# dead zone of the detector and pump

PS = 1e-12
SWEEP = np.array([-10, -5, -3, -2, -1, 0, 1, 2, 3, 5, 10]) * PS


def charge_curve(offsets, gain=11e-6, offset_charge=3e-18, flat=()):
    """Charge against phase error, with no gain inside the interval FLAT."""
    x = np.asarray(offsets, dtype=float)
    if flat:
        low, high = flat
        x = np.where(x > high, x - (high - low), np.where(x > low, low, x))
    return offset_charge + gain * x


def test_dead_zone_of_a_linear_pump_is_zero():
    assert detector.dead_zone(SWEEP, charge_curve(SWEEP)) == 0.0


def test_dead_zone_known_width():
    charges = charge_curve(SWEEP, flat=(-1 * PS, 1 * PS))
    assert detector.dead_zone(SWEEP, charges) == pytest.approx(2 * PS)
    charges = charge_curve(SWEEP, flat=(-2 * PS, 3 * PS))
    assert detector.dead_zone(SWEEP, charges) == pytest.approx(5 * PS)


def test_dead_zone_in_either_order():
    charges = charge_curve(SWEEP, flat=(-2 * PS, 1 * PS))
    order = np.random.default_rng(3).permutation(SWEEP.size)
    assert detector.dead_zone(SWEEP[order], charges[order]) == pytest.approx(3 * PS)
    assert detector.dead_zone(SWEEP[::-1], charges[::-1]) == pytest.approx(3 * PS)


def test_dead_zone_away_from_zero_is_not_counted():
    charges = charge_curve(SWEEP, flat=(3 * PS, 5 * PS))
    assert detector.dead_zone(SWEEP, charges) == 0.0


def test_dead_zone_with_offsets_measured_off_the_grid():
    offsets = SWEEP + 0.2 * PS
    charges = charge_curve(offsets, flat=(-1 * PS, 1 * PS))
    assert detector.dead_zone(offsets, charges) == pytest.approx(2 * PS, abs=0.5 * PS)


def test_dead_zone_refuses_a_reversed_or_broken_sweep():
    with pytest.raises(MeasureError):
        detector.dead_zone(SWEEP, -charge_curve(SWEEP))
    with pytest.raises(MeasureError):
        detector.dead_zone(SWEEP[SWEEP >= 0], charge_curve(SWEEP[SWEEP >= 0]))
    garbled = charge_curve(SWEEP)
    garbled[4] = np.nan
    with pytest.raises(MeasureError):
        detector.dead_zone(SWEEP, garbled)
    with pytest.raises(MeasureError):
        detector.dead_zone(SWEEP, charge_curve(SWEEP)[:-1])
    with pytest.raises(MeasureError):
        detector.dead_zone(np.append(SWEEP, 0.0), np.append(charge_curve(SWEEP), 0.0))


def test_event_charges_of_a_known_current():
    t = np.arange(0, 3e-9, STEP)
    current = np.where((t > 1.2e-9) & (t < 1.3e-9), 10e-6, 1e-9)
    charges = detector.event_charges(t, current, [0.0, 1e-9], 1e-9)
    assert charges[0] == pytest.approx(1e-18, rel=1e-3)
    assert charges[1] == pytest.approx(1e-18 + 1e-15, rel=1e-3)
    with pytest.raises(MeasureError):
        detector.event_charges(t, current, [2.5e-9], 1e-9)


# duty cycle

@pytest.mark.parametrize("high, expected", [(0.4, -10.0), (0.6, 10.0), (0.5, 0.0)])
def test_duty_error_known_answer_and_sign(high, expected):
    period = 200e-12
    starts = np.arange(10) * period + 50e-12
    t, v = pulse_train([(s, s + high * period) for s in starts], 2.2e-9)
    assert digital.duty_error_pct(t, v, 0.35, 0, 2.2e-9) == pytest.approx(expected, abs=0.1)


def test_duty_error_needs_whole_periods():
    t, v = pulse_train([(100e-12, 200e-12), (300e-12, 400e-12)], 1e-9)
    with pytest.raises(MeasureError):
        digital.duty_error_pct(t, v, 0.35, 0, 1e-9)
    with pytest.raises(MeasureError):
        digital.duty_error_pct(t, np.zeros_like(t), 0.35, 0, 1e-9)
    t, v = square(200e-12, 2e-9)
    v[5000] = np.nan
    with pytest.raises(MeasureError):
        digital.duty_error_pct(t, v, 0.35, 0, 2e-9)


# fastest band

def test_fastest_candidates_are_the_codes_of_tail_share_bits():
    assert digital.fastest_candidates() == [0, 8, 16, 24]
    gated = {int(line.split()[2].removeprefix("BAND")) for line in ring_netlist.netlist().splitlines()
             if line.startswith("Ntb")}
    assert gated == set(ring_netlist.SIZES["trim"])


def test_every_code_carries_the_band_capacitors_of_its_candidate():
    shares = sum(1 << bit for bit in ring_netlist.SIZES["trim"])
    for code in range(32):
        candidate = code & shares
        assert candidate in digital.fastest_candidates()
        on = {plate for plate, level in ring_netlist.plates(code, 0.7).items() if level == 0.0}
        kept = {plate for plate, level in ring_netlist.plates(candidate, 0.7).items() if level == 0.0}
        assert kept <= on


def test_fastest_band_in_either_order():
    assert digital.fastest({0: 6.0e9, 8: 6.3e9, 16: 5.1e9}) == 8
    assert digital.fastest({0: 6.3e9, 8: 6.0e9, 16: 5.1e9}) == 0
    assert digital.fastest({16: 5.1e9, 8: 6.0e9, 0: 6.3e9}) == 0


def test_fastest_band_refuses_missing_or_garbled_frequencies():
    with pytest.raises(MeasureError):
        digital.fastest({})
    with pytest.raises(MeasureError):
        digital.fastest({0: float("nan"), 8: 6.0e9})
    with pytest.raises(MeasureError):
        digital.fastest({0: 0.0, 8: 6.0e9})


def test_bench_ring_measures_every_candidate(monkeypatch):
    def measure(includes, band, vctrl, folder, vdd):
        assert vctrl == 0.5
        return {0: 6.0e9, 8: 6.2e9, 16: 5.0e9, 24: 4.0e9}[band], 1e-3

    monkeypatch.setattr(digital.ring, "measure", measure)
    with ThreadPoolExecutor(max_workers=2) as pool:
        assert digital.bench_ring("folder", "", 0.7, pool) == (8, 6.2e9)


# highest toggle rate

def search(limit, rounds=digital.TOGGLE_ROUNDS):
    tried = []

    def check(value):
        tried.append(value)
        return value <= limit

    return digital.highest_passing(check, 1.0, digital.TOGGLE_CEILING, rounds), tried


@pytest.mark.parametrize("limit", [1.07, 1.5, 2.23, 2.9, 3.95])
def test_search_finds_the_limit_from_below(limit):
    step = (digital.TOGGLE_CEILING - 1.0) / 3 ** digital.TOGGLE_ROUNDS
    (found, failing), tried = search(limit)
    assert limit - step - 1e-9 <= found <= limit < failing <= found + step + 1e-9
    assert len(tried) == 2 + 2 * digital.TOGGLE_ROUNDS


def test_search_refuses_a_ceiling_that_passes():
    with pytest.raises(digital.CeilingPassed):
        digital.highest_passing(lambda value: True, 1.0, 1.5, rounds=2)
    with pytest.raises(digital.CeilingPassed):
        search(digital.TOGGLE_CEILING)


def test_search_fails_when_the_lower_end_fails():
    with pytest.raises(MeasureError):
        digital.highest_passing(lambda value: value > 1.2, 1.0, 1.5, rounds=2)
    with pytest.raises(MeasureError):
        digital.highest_passing(lambda value: True, 1.5, 1.0, rounds=2)


def test_search_stops_below_the_lowest_failure():
    # a pass above a failure is not believed
    found, failing = digital.highest_passing(lambda value: value < 1.1 or 1.3 < value < 1.45, 1.0, 1.5,
                                             rounds=1)
    assert found < 1.1 < failing <= 1.5 - 0.5 / 3


def fake_prescalers(monkeypatch, limit):
    """bench_tspc that divides by two up to LIMIT (Hz), losing swing above it."""
    def bench_tspc(folder, includes, vdd, frequency, label):
        passed = frequency <= limit
        return {"errors": 0, "swing": 1.0 if passed else 0.7, "seconds": 10.0, "skew": 1e-12,
                "power": 2e-5}

    monkeypatch.setattr(digital, "bench_tspc", bench_tspc)


def test_margin_is_the_edge_above_the_fastest_band(monkeypatch):
    fast = 6.0e9
    fake_prescalers(monkeypatch, 2.3 * fast)
    out = dict(digital.prescaler_figures("folder", "", 0.7, fast))
    step = 100 * (digital.TOGGLE_CEILING - 1.0) / 3 ** digital.TOGGLE_ROUNDS
    assert 130 - step <= out["tspc_margin_pct"] <= 130
    assert out["tspc_max_ghz"] <= 13.8 < out["tspc_fail_ghz"]
    assert "tspc_ceiling_passed_ghz" not in out
    assert out["tspc_runs"] == 2 + 2 * digital.TOGGLE_ROUNDS


def test_a_ceiling_that_passes_prints_no_margin(monkeypatch):
    fast = 6.0e9
    fake_prescalers(monkeypatch, 100 * fast)
    out = dict(digital.prescaler_figures("folder", "", 0.7, fast))
    assert "tspc_margin_pct" not in out and "tspc_max_ghz" not in out
    assert out["tspc_ceiling_passed_ghz"] == pytest.approx(digital.TOGGLE_CEILING * 6.0)


def test_a_trial_that_cannot_be_measured_fails(monkeypatch):
    fast = 6.0e9

    def bench_tspc(folder, includes, vdd, frequency, label):
        if frequency > 2 * fast:
            raise MeasureError("too few clock edges")
        return {"errors": 0, "swing": 1.0, "seconds": 10.0, "skew": 1e-12, "power": 2e-5}

    monkeypatch.setattr(digital, "bench_tspc", bench_tspc)
    out = dict(digital.prescaler_figures("folder", "", 0.7, fast))
    assert out["tspc_margin_pct"] <= 100


def test_held_input_drives_the_inverted_level():
    high = stimulus.held("LOAD", 1)
    low = stimulus.held("LOAD", 0)
    assert "VLOAD_in LOAD_in 0 {0}" in high and "LOAD_in LOAD INVx1_tb" in high
    assert "VLOAD_in LOAD_in 0 {vdd}" in low

import numpy as np
import pytest

from dawrim.measure import MeasureError
from model import jitter
from model.linear import Loop

F0 = 4.8e9
FREQ = np.logspace(4, 8, 401)


def design_loop():
    return Loop(icp=10.5e-6, kvco=1.0e9, r1=12e3, c1=70e-12, c2=1.2e-12, r3=27e3, c3=0.3e-12, f_ref=250e6,
                ratio=19.2)


# integration

def test_flat_phase_noise_over_a_decade_has_its_closed_form():
    freq = np.logspace(6, 7, 11)
    density = jitter.time_density(np.full(freq.size, -100.0), F0)
    expected = np.sqrt(2e-10 * 9e6) / (2 * np.pi * F0)
    assert jitter.rms(freq, density, 1e6, 1e7) == pytest.approx(expected, rel=1e-9)
    # 3 dB less noise is a factor of sqrt(2) in jitter
    lower = jitter.time_density(np.full(freq.size, -103.0103), F0)
    assert jitter.rms(freq, lower, 1e6, 1e7) == pytest.approx(expected / np.sqrt(2), rel=1e-4)
    assert jitter.phase_noise_dbc(freq, density, F0) == pytest.approx(np.full(freq.size, -100.0))


def test_integration_follows_a_sloped_spectrum_between_points():
    # -20 dB a decade, S = A/f^2, integrates to A (1/f1 - 1/f2)
    freq = np.logspace(4, 8, 9)
    density = 1e-20 / freq ** 2
    assert jitter.rms(freq, density, 1e4, 1e8) == pytest.approx(np.sqrt(1e-20 * (1e-4 - 1e-8)), rel=1e-3)


def test_integration_rejects_a_short_or_garbled_spectrum():
    with pytest.raises(MeasureError):
        jitter.rms(np.logspace(5, 8, 10), np.ones(10), 1e4, 1e8)
    density = np.ones(FREQ.size)
    density[7] = np.nan
    with pytest.raises(MeasureError):
        jitter.rms(FREQ, density)
    with pytest.raises(MeasureError):
        jitter.rms(FREQ, -np.ones(FREQ.size))
    with pytest.raises(MeasureError):
        jitter.rms(FREQ[::-1], np.ones(FREQ.size))


# the loop's transfers

def corner_of(freq, gain, level):
    return freq[np.argmin(np.abs(np.log(gain / level)))]


def test_ring_noise_is_high_passed_at_the_loop_bandwidth():
    loop = design_loop()
    bandwidth = loop.bandwidth()[0]
    freq = np.logspace(3, 10, 701)
    gain = jitter.transfer(loop, "ring", freq)
    assert gain[0] < 1e-4
    assert gain[-1] == pytest.approx(1.0, rel=1e-3)
    assert bandwidth / 2 < corner_of(freq, gain, 0.5) < 2 * bandwidth


def test_pump_and_detector_noise_are_low_passed_at_the_loop_bandwidth():
    loop = design_loop()
    bandwidth = loop.bandwidth()[0]
    freq = np.logspace(3, 10, 701)
    pump = jitter.transfer(loop, "pump", freq)
    low = 1 / (loop.icp * loop.f_ref) ** 2
    assert pump[0] == pytest.approx(low, rel=1e-3)
    assert pump[-1] < 1e-6 * low
    assert bandwidth / 2 < corner_of(freq, pump, 0.5 * low) < 2 * bandwidth
    detector = jitter.transfer(loop, "detector", freq)
    assert detector[0] == pytest.approx(1.0, rel=1e-3)
    assert bandwidth / 2 < corner_of(freq, detector, 0.5) < 2 * bandwidth


def test_filter_resistors_match_the_linear_model():
    loop = design_loop()
    freq = np.logspace(4, 8, 4000)
    out = jitter.output_densities(loop, freq, np.zeros(freq.size), np.zeros(freq.size), 0.0, 300.0)
    r1, r3 = loop.resistor_jitter()
    assert jitter.rms(freq, out["r1"]) == pytest.approx(r1, rel=1e-3)
    assert jitter.rms(freq, out["r3"]) == pytest.approx(r3, rel=1e-3)
    assert jitter.rms(freq, out["total"]) == pytest.approx(np.hypot(r1, r3), rel=1e-3)


def test_sources_add_in_power():
    loop = design_loop()
    ring = jitter.time_density(-90 - 20 * np.log10(FREQ / 1e6), F0)
    pump = np.full(FREQ.size, 1e-24)
    out = jitter.output_densities(loop, FREQ, ring, pump, 1e-34, 298.15)
    parts = [jitter.rms(FREQ, out[name]) for name in jitter.SOURCES]
    assert jitter.rms(FREQ, out["total"]) == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-3)
    with pytest.raises(MeasureError):
        jitter.output_densities(loop, FREQ, ring, np.full(FREQ.size, np.nan), 0.0, 298.15)


# the ring's impulse sensitivity

def test_phase_noise_of_a_known_sensitivity():
    # one device from a node to ground, its current always leaving the node, so the
    # gain along its current is -h; h = h0 + h1 cos over 64 states
    states = np.arange(64) / 64
    h0, h1 = 2e12, 5e12
    h = h0 + h1 * np.cos(2 * np.pi * states)
    gains = jitter.along_current(h, np.zeros(64), np.full(64, 0.5), np.zeros(64))[None, :]
    assert gains[0, 0] == pytest.approx(-(h0 + h1))
    white, slow = 1e-22, 1e-16 / FREQ
    thermal = np.full((1, 64), white)
    flicker = np.broadcast_to(slow, (1, 64, FREQ.size))
    phase = jitter.ring_phase_density(FREQ, gains, thermal, flicker)
    expected = ((h0 ** 2 + h1 ** 2 / 2) * white + h0 ** 2 * slow) / (2 * np.pi * FREQ) ** 2
    assert phase == pytest.approx(expected, rel=1e-9)
    # a sensitivity without a mean turns no flicker into phase noise
    balanced = (h1 * np.cos(2 * np.pi * states))[None, :]
    only_white = jitter.ring_phase_density(FREQ, balanced, thermal, flicker)
    assert only_white == pytest.approx(h1 ** 2 / 2 * white / (2 * np.pi * FREQ) ** 2, rel=1e-9)


def test_gain_follows_the_current_between_two_nodes():
    assert jitter.along_current(1.0, 3.0, 0.7, 0.2) == pytest.approx(2.0)
    assert jitter.along_current(1.0, 3.0, 0.2, 0.7) == pytest.approx(-2.0)


def test_ring_densities_must_match_and_be_numbers():
    with pytest.raises(MeasureError):
        jitter.ring_phase_density(FREQ, np.ones((2, 4)), np.ones((2, 3)), np.ones((2, 4, FREQ.size)))
    flicker = np.ones((1, 4, FREQ.size))
    flicker[0, 1, 3] = np.nan
    with pytest.raises(MeasureError):
        jitter.ring_phase_density(FREQ, np.ones((1, 4)), np.ones((1, 4)), flicker)


def edge_train(period, kicks, steps, stop, delay=0.13e-12, drift=0.0, alternate=0.0):
    """Rise and fall times of two lines, whose phase moves by STEPS at KICKS.

    DRIFT is a time error that decays over 10 ns from the start, as after the
    ring's start-up kick on VCTRL, and ALTERNATE one that odd periods add.
    """
    kinds = []
    for offset in (0.0, 0.5, 0.5, 0.0):
        count = np.arange(int(stop / period))
        times = (count + offset) * period + delay
        phase = np.zeros(times.size)
        for at, step in zip(kicks, steps):
            phase[times > at] += step
        slow = drift * (1 - np.exp(-times / 10e-9)) + alternate * (count % 2)
        kinds.append(times - phase / (2 * np.pi) * period + slow)
    return kinds


def test_kick_steps_recover_known_phase_steps_and_their_sign():
    period = 1 / 4.8e9
    kicks = 2e-9 + 3 * period * np.arange(6) + 0.1 * period
    steps = np.array([0.02, -0.01, 0.005, 0.0, 0.03, -0.02])
    found, recovered, residual = jitter.kick_steps(edge_train(period, kicks, steps, 7e-9), kicks, period)
    assert found == pytest.approx(period, rel=1e-9)
    assert recovered == pytest.approx(steps, abs=1e-9)
    assert residual < 1e-18
    # edges that come later are a negative step
    _, delayed, _ = jitter.kick_steps(edge_train(period, kicks, -steps, 7e-9), kicks, period)
    assert delayed == pytest.approx(-steps, abs=1e-9)


def test_kick_steps_see_through_a_slow_drift_and_alternate_periods():
    period = 1 / 4.8e9
    kicks = 1e-9 + 3 * period * np.arange(40) + 0.37 * period
    steps = 0.02 * np.sin(np.arange(40))
    train = edge_train(period, kicks, steps, 27e-9, drift=3e-12, alternate=0.05e-12)
    _, recovered, residual = jitter.kick_steps(train, kicks, period)
    assert recovered == pytest.approx(steps, abs=5e-4)
    assert residual < 10e-15
    # a straight line alone leaves the drift in the steps
    _, straight, _ = jitter.kick_steps(train, kicks, period, drift=1)
    assert np.max(np.abs(straight - steps)) > 3e-3


def test_kick_steps_need_edges_around_every_kick():
    period = 1 / 4.8e9
    kicks = 2e-9 + 3 * period * np.arange(4)
    train = edge_train(period, kicks, [0.01] * 4, 3e-9)
    # the last kick comes after the run's last settled edge
    with pytest.raises(MeasureError):
        jitter.kick_steps(train, np.append(kicks, 2.99e-9), period)
    train[1][5] = np.nan
    with pytest.raises(MeasureError):
        jitter.kick_steps(train, kicks, period)


def test_cycle_position_and_periodic_interpolation():
    reference = np.arange(10) * 1.0
    assert jitter.cycle_position([2.25, 3.75], reference, 1.0) == pytest.approx([0.25, 0.75])
    with pytest.raises(MeasureError):
        jitter.cycle_position([-0.5], reference, 1.0)
    known = np.array([0.125, 0.375, 0.625, 0.875])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    assert jitter.periodic([0.25, 1.25, 0.0], known, values) == pytest.approx([1.5, 1.5, 2.5])


# pump and logic

def test_gated_pump_keeps_duty_of_white_and_its_square_of_flicker():
    assert jitter.gated_density(1e-24, 4e-22, 0.0125) == pytest.approx(1.25e-26 + 6.25e-26)
    with pytest.raises(MeasureError):
        jitter.gated_density(1e-24, 0.0, 0.0)


def test_edge_noise_density():
    assert jitter.edge_density(1e-13, 250e6) == pytest.approx(2e-26 / 250e6)
    with pytest.raises(MeasureError):
        jitter.edge_density(np.nan, 250e6)

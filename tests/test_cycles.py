import numpy as np
import pytest

from benches import cycles
from dawrim import core, spice
from dawrim import ebrm as ebrm_check
from dawrim.measure import MeasureError
from model.pulses import pulse_positions

PERIOD = 1 / 2.4e9


def test_edges_join_across_the_seam():
    early = np.arange(10) * PERIOD
    late = np.arange(5) * PERIOD + 0.3 * PERIOD
    joined = cycles.joined(early, late, 6.5 * PERIOD, PERIOD)
    assert joined.size == 7 + 5
    assert np.allclose(np.diff(joined), PERIOD)
    # the early run's edges after the seam are the late run's to give
    assert joined[6] == pytest.approx(6 * PERIOD)
    assert joined[7] == pytest.approx(6.8 * PERIOD)


def test_an_edge_seen_twice_or_never_at_the_seam_fails():
    early = np.arange(10) * PERIOD
    seam = 6.01 * PERIOD
    # edge 6 seen again just after the seam, then edge 7 missed
    with pytest.raises(MeasureError):
        cycles.joined(early, np.array([0.001, 0.99, 1.99]) * PERIOD, seam, PERIOD)
    with pytest.raises(MeasureError):
        cycles.joined(early, np.array([1.99, 2.99]) * PERIOD, seam, PERIOD)
    with pytest.raises(MeasureError):
        cycles.joined(early, np.array([]), seam, PERIOD)
    # without a period the seam is not judged
    assert cycles.joined(early, np.array([1.99]) * PERIOD, seam).size == 8


def test_release_taken_on_the_next_edge():
    clk = np.arange(20) * PERIOD
    assert cycles.capture_edge(clk, 5.5 * PERIOD, []) == 6
    assert cycles.capture_edge(clk, 5.2 * PERIOD, []) == 6
    assert cycles.capture_edge(clk, 5.8 * PERIOD, []) == 6
    with pytest.raises(MeasureError):
        cycles.capture_edge(clk, 25 * PERIOD, [])
    with pytest.raises(MeasureError):
        cycles.capture_edge(clk, np.nan, [])


def test_release_near_an_edge_named_by_the_synchroniser():
    clk = np.arange(20) * PERIOD
    close = 6 * PERIOD - 10e-12
    # released rises after the edge that follows the capture
    assert cycles.capture_edge(clk, close, [7.3 * PERIOD]) == 6
    assert cycles.capture_edge(clk, close, [8.3 * PERIOD]) == 7
    late = 6 * PERIOD + 10e-12
    assert cycles.capture_edge(clk, late, [7.3 * PERIOD]) == 6
    assert cycles.capture_edge(clk, late, [8.3 * PERIOD]) == 7
    for wrong in ([9.3 * PERIOD], [5.3 * PERIOD], []):
        with pytest.raises(MeasureError):
            cycles.capture_edge(clk, close, wrong)


def transistor_train(rtl, period=PERIOD, offset=0.37e-9, drop=None, slip=0):
    """Transistor-like edges built from the RTL's: scaled, shifted, FB 40 ps late, the release at
    mid-cycle SLIP cycles after the RTL's."""
    clk = rtl["clk"] * period + offset
    clkb = rtl["clkb"] * period + offset
    fb = rtl["fb"] * period + offset + 40e-12
    if drop is not None:
        fb = np.delete(fb, drop)
    release = (cycles.RTL_RELEASE + 0.5 + slip) * period + offset
    return clk, clkb, fb, release


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    return cycles.rtl_train(tmp_path_factory.mktemp("rtl"), 120)


def test_rtl_train_follows_the_word(rtl):
    fb = rtl["fb"]
    # first pass on the third CK edge after the release, then S pulses every S - R cycles
    assert fb[0] == pytest.approx(cycles.RTL_RELEASE + 3)
    phase = fb - fb[0]
    expected = pulse_positions(5, cycles.R_WORD, fb.size) - pulse_positions(5, cycles.R_WORD, 1)[0]
    assert np.allclose(phase, expected)
    assert np.count_nonzero(phase < 48) == 5


def test_a_matching_train_has_no_errors(rtl):
    clk, clkb, fb, release = transistor_train(rtl)
    capture = cycles.capture_edge(clk, release, [])
    errors, measured, expected = cycles.compare_train(clk, clkb, fb, capture, rtl)
    assert errors == 0
    assert measured.size == clk.size - capture
    assert np.count_nonzero(measured) == fb.size
    # both phases occur at R = -43
    assert {ebrm_check.CLK_PHASE, ebrm_check.CLKB_PHASE} <= set(measured.tolist())


def test_a_missing_pulse_or_a_late_release_is_counted(rtl):
    clk, clkb, fb, release = transistor_train(rtl, drop=3)
    errors, _, _ = cycles.compare_train(clk, clkb, fb, cycles.capture_edge(clk, release, []), rtl)
    assert errors == 1
    clk, clkb, fb, release = transistor_train(rtl, slip=1)
    errors, _, _ = cycles.compare_train(clk, clkb, fb, cycles.capture_edge(clk, release, []), rtl)
    assert errors >= 5


def test_filter_charge_from_capacitor_voltages():
    t = np.linspace(0, 10e-9, 1001)
    ramp = 0.3 + 1e6 * t
    nodes = {"c1": ramp, "icp": np.full(t.size, 0.3), "vctrl": 0.3 + 2e6 * t}
    capacitance = {"c1": 70e-12, "icp": 1.2e-12, "vctrl": 0.3e-12}
    charge = cycles.filter_charge(t, nodes, capacitance, 2e-9, 8e-9, window=1e-9)
    # 6 mV on C1 and 12 mV on C3
    assert charge == pytest.approx(70e-12 * 6e-3 + 0.3e-12 * 12e-3, rel=1e-6)
    assert cycles.filter_charge(t, nodes, capacitance, 8e-9, 2e-9, window=1e-9) == pytest.approx(-charge)
    with pytest.raises(MeasureError):
        cycles.filter_charge(t, {"c1": ramp}, capacitance, 2e-9, 8e-9)
    with pytest.raises(MeasureError):
        cycles.filter_charge(t, nodes, capacitance, 0.1e-9, 8e-9, window=1e-9)


ICP = 10e-6
# 100 ps falling to 82 ps, 910 ps in all, so 9.1 fC at 10 uA
ERRORS = np.linspace(100e-12, 82e-12, 10)


def test_expected_charge_of_a_linear_pump():
    assert cycles.expected_charge(ERRORS, ICP) == pytest.approx(9.1e-15)
    assert cycles.expected_charge(-ERRORS, ICP) == pytest.approx(-9.1e-15)
    # errors of both signs count by their sum
    assert cycles.expected_charge([150e-12, -50e-12], 2 * ICP) == pytest.approx(2e-15)


def test_a_healthy_correction_reads_1():
    assert cycles.correction_sign(ERRORS, ICP, 9.0e-15, 2e-3) == 1
    assert cycles.correction_sign(-ERRORS, ICP, -9.0e-15, -2e-3) == 1
    # FB earlier than REF needs negative charge
    assert cycles.correction_sign(-ERRORS, ICP, 9.0e-15, 2e-3) == -1


def test_a_dead_pump_reads_0():
    for share in (0.03, -0.03, 0.05, -0.05):
        for move in (0.2e-3, -0.2e-3):
            assert cycles.correction_sign(ERRORS, ICP, share * 9.1e-15, move) == 0
            assert cycles.correction_sign(-ERRORS, ICP, -share * 9.1e-15, move) == 0


def test_the_charge_must_reach_half_the_expected():
    assert cycles.correction_sign(ERRORS, ICP, 9.1e-15 / 3, 2e-3) == 0
    assert cycles.correction_sign(ERRORS, ICP, 0.45 * 9.1e-15, 2e-3) == 0
    assert cycles.correction_sign(ERRORS, ICP, 0.55 * 9.1e-15, 2e-3) == 1
    # the same charge against twice the current, or half the errors
    assert cycles.correction_sign(ERRORS, 2 * ICP, 9.2e-15, 2e-3) == 1
    assert cycles.correction_sign(ERRORS, 2.5 * ICP, 9.1e-15, 2e-3) == 0
    assert cycles.correction_sign(2.5 * ERRORS, ICP, 9.1e-15, 2e-3) == 0


def test_a_wrong_correction_reads_minus_1():
    assert cycles.correction_sign(ERRORS, ICP, -9.0e-15, -2e-3) == -1
    assert cycles.correction_sign(-ERRORS, ICP, 9.0e-15, 2e-3) == -1
    assert cycles.correction_sign(ERRORS, ICP, -9.1e-15 / 3, -2e-3) == 0


def test_charge_and_vctrl_must_agree():
    assert cycles.correction_sign(ERRORS, ICP, 9.0e-15, -2e-3) == 0
    assert cycles.correction_sign(ERRORS, ICP, -9.0e-15, 2e-3) == 0
    assert cycles.correction_sign(ERRORS, ICP, 9.0e-15, 0.0) == 0
    assert cycles.correction_sign(ERRORS, ICP, 0.0, 2e-3) == 0


def test_every_cycle_counts_in_either_order():
    # 900 ps in all, but 1500 ps if the first five stood for the run
    early = np.array([150e-12] * 5 + [30e-12] * 5)
    for errors in (early, early[::-1]):
        assert cycles.correction_sign(errors, ICP, 6e-15, 2e-3) == 1
        assert cycles.correction_sign(errors, ICP, 4e-15, 2e-3) == 0


def test_a_correction_that_cannot_be_judged_fails():
    bad = ((ERRORS, ICP, np.nan, 2e-3), (ERRORS, ICP, 9e-15, np.nan), (ERRORS, ICP, None, 2e-3),
           (np.append(ERRORS, np.nan), ICP, 9e-15, 2e-3), ([], ICP, 9e-15, 2e-3),
           (np.zeros(10), ICP, 9e-15, 2e-3), ([50e-12, -50e-12], ICP, 9e-15, 2e-3),
           (ERRORS, 0.0, 9e-15, 2e-3), (ERRORS, -ICP, 9e-15, 2e-3), (ERRORS, np.nan, 9e-15, 2e-3),
           (ERRORS, None, 9e-15, 2e-3))
    for case in bad:
        with pytest.raises(MeasureError):
            cycles.correction_sign(*case)


def synthetic_run(charges, drift=0.0, vdd=0.7):
    """REF edges from 1 ns every 4 ns, FB late by ERRORS, and the three filter nodes at one voltage
    that steps by each of CHARGES at its FB edge and drifts by DRIFT volts a second."""
    t = np.arange(0, 41.0e-9, 1e-12)
    ref = 1e-9 + np.arange(cycles.CYCLES) * 4e-9
    fb = ref + ERRORS
    lf = {"c1": 70e-12, "c2": 1.2e-12, "c3": 0.3e-12}

    def pulses(edges):
        rise = np.clip((t[:, None] - edges) / 20e-12 + 0.5, 0, 1)
        fall = np.clip((t[:, None] - edges - 2e-9) / 20e-12 + 0.5, 0, 1)
        return vdd * np.sum(rise - fall, axis=1)

    stored = np.sum(np.asarray(charges) * (t[:, None] >= fb), axis=1)
    v = 0.3 + stored / sum(lf.values()) + drift * t
    wave = {"time": t, "ref": pulses(ref), "fb": pulses(fb), "c1": v, "icp": v, "vctrl": v,
            "supply": np.full(t.size, -4e-3)}
    return wave, ref[0] - 0.25e-9


def loop_run(charges, drift=0.0):
    netlist = (spice.ROOT / "blocks/lf.sp").read_text()
    corner = {"rscale": 1.0, "cscale": 1.0, "cwire": 0.1e-15}
    wave, release = synthetic_run(charges, drift)
    return cycles.loop_figures({"vdd": 0.7, "icp": ICP}, wave, release, netlist, corner)


def test_loop_figures_of_a_healthy_and_a_dead_run():
    healthy = loop_run(ICP * ERRORS)
    assert healthy["correction_sign"] == 1
    assert healthy["charge_expected_fc"] == pytest.approx(9.1, rel=1e-4)
    assert healthy["charge_ratio"] == pytest.approx(1.0, rel=1e-2)
    assert healthy["preset_error_ps"] == pytest.approx(96.0, abs=0.01)
    assert healthy["power_mw"] == pytest.approx(2.8)

    # leakage of about 0.3 fC over the run, either way
    for drift in (0.3e-15 / 71.5e-12 / 40e-9, -0.3e-15 / 71.5e-12 / 40e-9):
        dead = loop_run(np.zeros(cycles.CYCLES), drift)
        assert dead["correction_sign"] == 0
        assert abs(dead["charge_ratio"]) < 0.1

    assert loop_run(ICP * ERRORS / 3)["correction_sign"] == 0
    assert loop_run(-ICP * ERRORS)["correction_sign"] == -1


def test_supply_power():
    t = np.linspace(0, 10e-9, 101)
    current = np.where(t < 5e-9, -10e-3, -20e-3)
    assert cycles.supply_power(t, current, 0.7, 0, 10e-9) == pytest.approx(0.7 * 15e-3, rel=1e-2)
    assert cycles.supply_power(t, current, 0.7, 6e-9, 10e-9) == pytest.approx(0.7 * 20e-3)
    assert cycles.supply_power(t, -current, 0.7, 6e-9, 10e-9) == pytest.approx(-0.7 * 20e-3)
    with pytest.raises(MeasureError):
        cycles.supply_power(t, current, 0.7, 6e-9, 12e-9)


def test_the_word_and_the_core_supply_reach_the_deck():
    nets, _ = core.tie_nets(5, 7, cycles.R_WORD)
    # R = -43 is 1010101 in seven bits
    assert [nets[f"r{i}"] for i in range(6, -1, -1)] == ["word_hi", "word_lo"] * 3 + ["word_hi"]
    setup = {"vdd": 0.7, "band": 5, "trim": 7, "r": cycles.R_WORD}
    shared = core.core_deck("", "", setup, 1e-9, 3e-12, preset=0.35, analog={})
    own = core.core_deck("", "", setup, 1e-9, 3e-12, preset=0.35, analog={}, supply=True)
    assert "vdd_core" not in shared
    assert "Vdd_core vdd_core 0 0.7" in own and " clkout cntclk vdd_core vss pll_core" in own
    assert "i(vdd_core)" in own.split("save", 1)[1].splitlines()[0]

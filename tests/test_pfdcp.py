import numpy as np
import pytest

from benches import pfdcp
from dawrim import setting, spice
from dawrim.measure import MeasureError

UP, DOWN, RESET = 10e-6, 9e-6, 50e-12


def pump_charge(offset, skew=0.0, leak=0.0, up=UP, down=DOWN):
    """Net charge of a cycle: UP widens when FB lags, DN when it leads."""
    late = offset - skew
    return up * (max(late, 0) + RESET) - down * (max(-late, 0) + RESET) + leak * pfdcp.PERIOD


@pytest.mark.parametrize("leak", [0.0, 2e-9, -3e-9])
def test_zero_offset_of_a_known_curve(leak):
    offsets = np.array([-20e-12, 0.0, 20e-12])
    charges = [pump_charge(x, leak=leak) for x in offsets]
    # UP 10% above DN: FB must lead by RESET/9 and the leak's own share, on the DN slope
    expected = -(UP - DOWN) * RESET / DOWN - leak * pfdcp.PERIOD / DOWN
    if expected > 0:
        expected = -(UP - DOWN) * RESET / UP - leak * pfdcp.PERIOD / UP
    assert pfdcp.zero_offset(offsets, charges) == pytest.approx(expected, rel=1e-9)


def test_zero_offset_of_both_signs_and_any_order():
    offsets = [20e-12, -20e-12, 0.0]
    lagging = [pump_charge(x, up=DOWN, down=UP) for x in offsets]
    leading = [pump_charge(x) for x in offsets]
    assert pfdcp.zero_offset(offsets, lagging) == pytest.approx((UP - DOWN) * RESET / DOWN)
    assert pfdcp.zero_offset(offsets, leading) == pytest.approx(-(UP - DOWN) * RESET / DOWN)


def test_zero_offset_outside_the_points_follows_the_pump_on_that_side():
    offsets = np.array([-20e-12, 0.0, 20e-12])
    # DN a sixth of UP puts the crossing five reset pulses early
    charges = [pump_charge(x, down=UP / 6) for x in offsets]
    assert pfdcp.zero_offset(offsets, charges) == pytest.approx(-5 * RESET)
    charges = [pump_charge(x, up=DOWN / 6) for x in offsets]
    assert pfdcp.zero_offset(offsets, charges) == pytest.approx(5 * RESET)


def test_zero_offset_of_a_skewed_detector():
    offsets = np.array([-20e-12, 0.0, 20e-12])
    charges = [pump_charge(x, skew=4e-12, up=DOWN, down=DOWN) for x in offsets]
    assert pfdcp.zero_offset(offsets, charges) == pytest.approx(4e-12)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0], [1e-15]),
    ([0.0, 1e-11], [1e-15]),
    ([0.0, 1e-11], [1e-15, np.nan]),
    ([0.0, 0.0], [-1e-15, 1e-15]),
    ([-1e-11, 1e-11], [1e-15, -1e-15]),
    ([[-1e-11, 1e-11]], [[-1e-15, 1e-15]]),
])
def test_zero_offset_of_garbled_curves_fails(offsets, charges):
    with pytest.raises(MeasureError):
        pfdcp.zero_offset(offsets, charges)


def test_net_charge_of_known_pulses():
    t = np.linspace(0.0, 2e-9, 20001)
    leak = 1e-9
    current = np.full(t.size, leak)
    current[(t >= 0.2e-9) & (t < 0.25e-9)] += 10e-6
    current[(t >= 1.2e-9) & (t < 1.3e-9)] -= 5e-6
    charges, idle = pfdcp.net_charges(t, current, [(0.0, 1e-9), (1e-9, 2e-9)])
    assert idle == leak
    assert charges == pytest.approx([500e-18 + leak * pfdcp.PERIOD, -500e-18 + leak * pfdcp.PERIOD],
                                    rel=1e-3)


def test_net_charge_ignores_trap_ringing():
    # a held capacitor's current alternates in sign after its first step, each step's trapezoid zero
    t = np.cumsum([0.0] + list(np.random.default_rng(1).uniform(5e-12, 50e-12, 60)))
    ringing = np.zeros(t.size)
    ringing[5:] = 2e-6 * (-1.0) ** np.arange(t.size - 5)
    onset = 0.5 * 2e-6 * (t[5] - t[4])
    pulse = np.where((t > t[20]) & (t <= t[22]), 4e-6, 0.0)
    middle = 0.5 * (t[30] + t[31])
    charges, idle = pfdcp.net_charges(t, ringing + pulse, [(t[3], middle), (middle, t[-1])])
    assert idle == 0.0
    assert charges[0] == pytest.approx(onset + np.trapezoid(pulse, t), rel=1e-9)
    assert charges[1] == pytest.approx(0.0, abs=1e-24)


def test_net_charge_needs_the_operating_point():
    t = np.linspace(1e-12, 2e-9, 101)
    with pytest.raises(MeasureError):
        pfdcp.net_charges(t, np.zeros(t.size), [(0.1e-9, 1e-9)])
    t = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(MeasureError):
        pfdcp.net_charges(t, np.zeros(t.size), [(0.5e-9, 1.5e-9)])
    with pytest.raises(MeasureError):
        pfdcp.net_charges(t, np.where(t > 0.5e-9, np.nan, 0.0), [(0.1e-9, 0.9e-9)])


def test_slopes_of_a_curve_and_a_crossing_from_one_point():
    offsets = np.array([-50e-12, 0.0, 50e-12])
    charges = [pump_charge(x, up=UP, down=DOWN) for x in offsets]
    lower, upper = pfdcp.side_slopes(offsets, charges)
    assert (lower, upper) == (pytest.approx(DOWN), pytest.approx(UP))
    # one point near zero and the slopes give the curve's own crossing, on the DN side here
    exact = pfdcp.zero_offset(offsets, charges)
    assert pfdcp.zero_from_point(0.0, pump_charge(0.0), (lower, upper)) == pytest.approx(exact, abs=1e-15)
    # a point past the kink steps across it on the wrong slope for its first picosecond
    assert pfdcp.zero_from_point(1e-12, pump_charge(1e-12), (lower, upper)) == pytest.approx(exact, abs=0.2e-12)
    # with UP short the crossing is on the UP side
    charges = [pump_charge(x, up=DOWN, down=UP) for x in offsets]
    slopes = pfdcp.side_slopes(offsets, charges)
    assert pfdcp.zero_from_point(0.0, pump_charge(0.0, up=DOWN, down=UP), slopes) == pytest.approx(
        (UP - DOWN) * RESET / DOWN)
    with pytest.raises(MeasureError):
        pfdcp.side_slopes(offsets[:2], charges[:2])
    with pytest.raises(MeasureError):
        pfdcp.zero_from_point(0.0, 1e-16, (-1e-6, 1e-6))
    with pytest.raises(MeasureError):
        pfdcp.zero_from_point(0.0, np.nan, (1e-6, 1e-6))


def ramp(t, at, vdd=0.7, edge=20e-12):
    return vdd * np.clip((t - at) / edge + 0.5, 0.0, 1.0)


def test_input_offsets_sign_and_size():
    t = np.linspace(0.0, 2e-9, 4001)
    ref = ramp(t, 0.3e-9) - ramp(t, 0.6e-9) + ramp(t, 1.3e-9)
    fb = ramp(t, 0.32e-9) - ramp(t, 0.6e-9) + ramp(t, 1.29e-9)
    found = pfdcp.input_offsets(t, ref, fb, 0.7, [(0.0, 1e-9), (1e-9, 2e-9)])
    assert found == pytest.approx([20e-12, -10e-12], abs=1e-14)


def test_input_offsets_need_one_edge_of_each():
    t = np.linspace(0.0, 2e-9, 4001)
    ref = ramp(t, 0.3e-9)
    with pytest.raises(MeasureError):
        pfdcp.input_offsets(t, ref, np.zeros(t.size), 0.7, [(0.0, 1e-9)])
    fb = ramp(t, 0.3e-9) - ramp(t, 0.5e-9) + ramp(t, 0.7e-9)
    with pytest.raises(MeasureError):
        pfdcp.input_offsets(t, ref, fb, 0.7, [(0.0, 1e-9)])


def test_idle_catches_a_pulse_that_is_not_whole():
    t = np.linspace(0.0, 2e-9, 2001)
    low = np.zeros(t.size)
    pfdcp.idle(t, ramp(t, 0.3e-9) - ramp(t, 0.35e-9), low, 0.7, [(0.0, 1e-9)])
    with pytest.raises(MeasureError):
        pfdcp.idle(t, low, ramp(t, 0.9e-9), 0.7, [(0.0, 1e-9)])


def test_worst_case_in_both_orders():
    errors = {(1, 0.2, 0): 5e-12, (2, 0.5, 15): -7e-12, (3, 0.35, 8): 6e-12}
    assert pfdcp.worst_case(errors) == ((2, 0.5, 15), -7e-12)
    assert pfdcp.worst_case(dict(reversed(list(errors.items())))) == ((2, 0.5, 15), -7e-12)
    errors[(2, 0.5, 15)] = 7e-12
    errors[(3, 0.35, 8)] = -8e-12
    assert pfdcp.worst_case(errors) == ((3, 0.35, 8), -8e-12)
    with pytest.raises(MeasureError):
        pfdcp.worst_case({})
    with pytest.raises(MeasureError):
        pfdcp.worst_case({(1, 0.2, 0): np.nan})


def test_event_deck_runs_every_voltage_code_and_offset_from_its_own_state():
    keys = pfdcp.combos([0, 7, 15])
    states = {key: {"icp": key[0], "xcp.nbias": 0.3 + 0.001 * key[1]} for key in keys}
    text = pfdcp.event_deck("t", ".include h\n", 0.7, states, keys, pfdcp.CURVE, True, snapshot=True)
    count = len(pfdcp.LEVELS) * 3 * len(pfdcp.CURVE)
    assert text.count("\ntran ") == count and text.count("wrdata event") == count
    assert text.count("\nreset\n") == count - 1 and text.count("write state") == len(keys)
    assert ".nodeset v(xcp.nbias)={ns1}" in text and "alterparam ns1=0.315\n" in text
    assert "alter vicp dc=0.5" in text and "echo DECK_DONE" in text
    # code 7 sets bits 0 to 2, through inverters that invert their sources
    assert "alter vtrim3_in dc=0.7\n" in text and "alter vtrim0_in dc=0.0\n" in text
    # FB 50 ps late, then REF 50 ps late
    late = f"{pfdcp.EVENT + 50e-12:.6e}"
    assert f"alterparam tref={late}" in text and f"alterparam tfb={late}" in text
    assert "Vref ref_src 0 PWL(0 0 {tref} 0 {tref+2.000e-11} 0.7)" in text
    assert "Vrst rst_src 0 PWL(" in text
    held = pfdcp.event_deck("t", ".include h\n", 0.7, states, keys, (0.0,), False)
    assert "Vrst rst_src 0 dc 0.7" in held and "write state" not in held
    assert held.count("\ntran ") == len(keys)
    with pytest.raises(ValueError):
        pfdcp.event_deck("t", ".include h\n", 0.7, states, keys, (-50e-12, 0.0), False)


NETLIST = """.subckt inv VSS VDD A Y
NM0 Y A VSS VSS nmos_slvt l=20n nfin=1
NM1 Y A VDD VDD pmos_slvt l=20n nfin=2
.ends
.subckt top A Y VDD VSS
X1 VSS VDD A M inv
X2 VSS VDD M Y inv
Nload Y Y VSS VSS nmos_slvt l=20n nfin=4
.ends top
"""


def test_unshared_gives_each_instance_its_own_offsets():
    text, copies = spice.unshared(NETLIST, "top")
    assert copies == ["inv_X1", "inv_X2"]
    assert "X1 VSS VDD A M inv_X1" in text and "X2 VSS VDD M Y inv_X2" in text
    assert ".subckt inv VSS VDD A Y" in text
    mismatched = spice.mismatched(text, ("top", *copies), 0.015, 7)
    offsets = [line.split("delvtrand=")[1] for line in mismatched.splitlines() if "delvtrand" in line]
    assert len(offsets) == 5 and len(set(offsets)) == 5


def test_unshared_fails_on_a_missing_cell_or_nested_instances():
    with pytest.raises(spice.SimulationError):
        spice.unshared(NETLIST, "nocell")
    nested = NETLIST + ".subckt outer A Y VDD VSS\nX9 A Y VDD VSS top\n.ends\n"
    with pytest.raises(spice.SimulationError):
        spice.unshared(nested, "outer")


def ring(band, vctrl):
    # 5.7 GHz at band 0 and 0.35 V, 3.7% a band, 1 GHz/V at 2.4 GHz
    return 5.7e9 * 0.963 ** band * (1 + 1e9 / 2.4e9 * (vctrl - 0.35))


def test_logic_setting_of_a_known_ring():
    taps = (0.25, 0.35, 0.45)
    runs = []

    def measure(points):
        runs.extend(points)
        return [ring(band, vctrl) for band, vctrl in points]

    ratio = setting.total_ratio(-19)
    assert ratio == pytest.approx(9.6)
    band, gain, code = setting.choose(measure, ratio, taps, 1)
    assert band == int(np.argmin([abs(ring(b, 0.35) - 2.4e9) for b in range(32)]))
    assert gain == pytest.approx(ring(band, 0.35) / 2.4e9 * 1e9 / 9.6)
    offset = setting.predicted_offset(setting.F_REF * ratio, ring(band, 0.35), gain, ratio)
    assert code == setting.trim_code(gain, offset, 1)
    assert setting.trim_code(gain, offset, 0) != setting.trim_code(gain, offset, 2)
    assert (band, 0.25) in runs and (band, 0.45) in runs
    assert {vctrl for _, vctrl in runs} == set(taps)


def test_logic_setting_fails_without_a_ring():
    with pytest.raises(MeasureError):
        setting.choose(lambda points: [np.nan] * len(points), 9.6, (0.25, 0.35, 0.45), 1)
    flat = lambda points: [ring(band, 0.35) for band, _ in points]
    with pytest.raises(MeasureError):
        setting.choose(flat, 9.6, (0.25, 0.35, 0.45), 1)


def test_event_charges_fail_without_their_waveforms(tmp_path):
    with pytest.raises(spice.SimulationError):
        pfdcp.event_charges(tmp_path, [(0.35, 8)], 0.7, (0.0,))
    (tmp_path / "event0_0.txt").write_text("0 1e-9 0 0\n1e-12 1e-9 1e-12\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        pfdcp.event_charges(tmp_path, [(0.35, 8)], 0.7, (0.0,))

import numpy as np
import pytest

from benches import ebrm as ebrm_bench
from benches import loop as bench
from dawrim import core
from dawrim import ebrm as ebrm_check
from dawrim import filter as lf_values
from dawrim import measure, spice
from dawrim.measure import MeasureError
from model import fit
from model.linear import Loop, phase_step
from model.pulses import ideal_error, pattern, pulse_positions

NOMINAL = dict(icp=5.3e-6, kvco=720e6, r1=30e3, c1=28e-12, c2=0.47e-12, r3=60e3, c3=0.28e-12)

FILTER = """
.subckt lf ICP PRESET VCTRL VSS
C2 ICP VSS {0.47p*cscale}
R1 ICP c1 {30k*rscale}
C1 c1 VSS {28p*cscale}
R3 ICP VCTRL {60k*rscale}
C3 VCTRL VSS {0.28p*cscale}
Rpreset PRESET c1 {10*rscale}
Cw_c1 c1 VSS {cwire}
.ends
"""


def test_spice_numbers():
    assert lf_values.spice_number("30k") == pytest.approx(3e4)
    assert lf_values.spice_number("0.47p") == pytest.approx(0.47e-12)
    assert lf_values.spice_number("1meg") == pytest.approx(1e6)
    assert lf_values.spice_number("2.5") == pytest.approx(2.5)
    with pytest.raises(spice.SimulationError):
        lf_values.spice_number("3x")


def test_filter_values_follow_the_corner_spread():
    corner = {"rscale": 1.2, "cscale": 0.8, "cwire": 0.15e-15}
    values = fit.loop_filter(FILTER, corner)
    assert values["r1"] == pytest.approx(36e3)
    assert values["r3"] == pytest.approx(72e3)
    assert values["c1"] == pytest.approx(22.4e-12)
    assert values["c2"] == pytest.approx(0.376e-12)
    assert values["c3"] == pytest.approx(0.224e-12)


def test_filter_values_missing_element_fails():
    corner = {"rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15}
    with pytest.raises(spice.SimulationError):
        fit.loop_filter(FILTER.replace("R3 ICP VCTRL {60k*rscale}\n", ""), corner)
    with pytest.raises(spice.SimulationError):
        fit.loop_filter("* nothing here\n", corner)


def test_aligned_reference_has_zero_mean_error():
    first, f_vco = 3.9e-9, 2.4e9
    ref = bench.aligned_ref(first, f_vco, 10)
    fb = first + (pulse_positions(5, -19, 10) - pulse_positions(5, -19, 1)[0]) * 2 / f_vco
    assert np.mean(fb[:5] - ref[:5]) == pytest.approx(0, abs=1e-15)
    assert np.allclose(np.diff(ref), 4e-9)


def test_aligned_reference_follows_the_pattern_from_a_later_pulse():
    first, f_vco = 1.3e-9, 2.4e9
    positions = pulse_positions(5, -19, 12)
    for pulse in (1, 3):
        ref = bench.aligned_ref(first, f_vco, 8, first=pulse)
        fb = first + (positions[pulse:pulse + 8] - positions[pulse]) * 2 / f_vco
        assert np.mean(fb[:5] - ref[:5]) == pytest.approx(0, abs=1e-15)
    # the pattern is not symmetric, so a pulse off by one moves the reference
    assert abs(bench.aligned_ref(first, f_vco, 8, 1)[0] - bench.aligned_ref(first, f_vco, 8, 2)[0]) > 10e-12


def test_control_ports_reach_the_core_through_inverters():
    nets, text = core.tie_nets(19, 2)
    assert nets["band4"] == "band_hi" and nets["band0"] == "band_hi" and nets["band2"] == "band_lo"
    assert nets["trim1"] == "trim_hi" and nets["trim0"] == "trim_lo"
    # S = 5 and R = -19 in seven bits
    assert [nets[f"s{i}"] for i in (2, 1, 0)] == ["word_hi", "word_lo", "word_hi"]
    assert [nets[f"r{i}"] for i in range(6, -1, -1)] == ["word_hi", "word_hi", "word_lo", "word_hi",
                                                         "word_hi", "word_lo", "word_hi"]
    assert nets["preset_en"] == "mode_lo" and nets["bias_en"] == "mode_hi"
    for net in set(nets.values()):
        assert f" {net} INVx1_tb" in text
    assert "V" + "band_hi_in band_hi_in 0 {0}" in text


def test_ebrm_pattern_counts_and_range():
    for r in range(-19, -44, -1):
        passes, early, acc = pattern(5, r, 4 * (5 - r))
        assert passes.sum() == 20
        assert acc.min() >= r and acc.max() <= 4
        assert not np.any(early & ~passes)


def test_ebrm_pattern_error_within_half_a_period():
    for r in (-19, -24, -43):
        error = ideal_error(5, r, 40)
        assert np.ptp(error) < 0.5
    # an integer ratio has no pattern
    assert np.ptp(ideal_error(5, -20, 20)) == pytest.approx(0, abs=1e-12)


def test_model_crossover_and_bandwidth():
    loop = Loop(**NOMINAL)
    assert 1.6e6 < loop.crossover() < 2.0e6
    bandwidth, peaking = loop.bandwidth()
    assert 2.6e6 < bandwidth < 3.3e6
    assert 0 < peaking < 1.5
    # half the pump current moves the crossover by about half
    assert Loop(**dict(NOMINAL, icp=2.65e-6)).crossover() < 0.65 * loop.crossover()


def test_model_phase_step_sign_and_decay():
    loop = Loop(**NOMINAL)
    times = np.array([0.0, 90e-9, 130e-9, 2e-6])
    error = phase_step(loop, [0.35, 0.35, 0.35, 0.0], 0.35, 100e-12, times)
    # a delayed reference leaves FB early: the error starts at minus the step
    assert error[0] == pytest.approx(-100e-12)
    assert -50e-12 < error[1] < -35e-12
    assert -25e-12 < error[2] < -10e-12
    assert abs(error[3]) < 5e-12


def test_model_rest_state_stays_put():
    loop = Loop(**NOMINAL)
    out = loop.response([0.3, 0.3, 0.3, 0.0], 0.3, np.array([0.0, 1e-6]))
    assert np.allclose(out[-1], [0.3, 0.3, 0.3, 0.0], atol=1e-12)


PRESENT = dict(icp=10.5e-6, kvco=1.03e9, r1=12e3, c1=70e-12, c2=1.2e-12, r3=27e3, c3=0.3e-12)
FIRST_FB = 1.4e-9


class Fitted:
    """The few fitted values that the preset reads."""

    def __init__(self, icp, r1, c1, c2, c3, **unused):
        self.current, self.r1, self.c1, self.c2, self.c3 = icp, r1, c1, c2, c3

    def icp(self, trim, vctrl):
        return self.current


def schedule(values=PRESENT, offset=bench.OFFSET, step=bench.STEP, fitted=None):
    """The bench's preset and REF edges for a loop of VALUES, placed by the FITTED values."""
    preset = bench.offset_preset(Fitted(**(fitted or values)), 8, 0.0, values["kvco"], offset)
    return preset, bench.reference_edges(FIRST_FB, 1, bench.STOP, preset["lead"], step)


def linear_run(loop, preset, ref, step=bench.STEP):
    """FB and CLKOUT edges of a linear loop from the bench's preset at time zero."""
    state = [preset["delta"], 0.0, 0.0, -preset["lead"]]
    error = bench.linear_errors(loop, state, 0.0, 0.0, ref, step)

    # the ring's phase follows FB against the undelayed reference, which the step does not move
    t = np.linspace(0, bench.STOP, 2001)
    step_time = ref[bench.STEP_EDGE]
    early = t < step_time
    at_step = loop.response(state, 0.0, [step_time])[0]
    drift = np.concatenate((loop.response(state, 0.0, t[early])[:, 3],
                            phase_step(loop, at_step, 0.0, step, t[~early] - step_time) + step))
    return ref + error, measure.phase_edges(t, bench.F_TARGET * (t - drift))


def test_offset_preset_holds_the_ring_on_target_with_the_pump_carrying_c1():
    preset, _ = schedule()
    c1, icp, vctrl = preset["levels"]
    # 0.15% of 2.4 GHz over 1.03 GHz/V, and that through 12 kOhm against 10.5 uA at 250 MHz
    assert c1 == pytest.approx(3.4951e-3, rel=1e-4) and icp == 0.0 and vctrl == 0.0
    assert preset["lead"] == pytest.approx(110.96e-12, rel=1e-4)
    assert preset["kept_pct"] == pytest.approx(0.15 * 70 / 71.5, rel=1e-6)
    doubled, _ = schedule(fitted=dict(PRESENT, icp=21e-6))
    assert doubled["lead"] == pytest.approx(preset["lead"] / 2) and doubled["delta"] == preset["delta"]
    steep, _ = schedule(dict(PRESENT, kvco=2.06e9))
    assert steep["delta"] == pytest.approx(preset["delta"] / 2)


def test_reference_follows_fb_by_the_lead_and_steps_at_the_sixth_edge():
    preset, ref = schedule()
    aligned = bench.aligned_ref(FIRST_FB, bench.F_TARGET, ref.size, 1)
    late = ref - aligned
    assert np.allclose(late[:5], preset["lead"], rtol=0, atol=1e-16)
    assert np.allclose(late[5:], preset["lead"] + bench.STEP, rtol=0, atol=1e-16)
    assert ref[-1] < bench.STOP - bench.PERIOD / 4 and ref.size == 25


def test_a_three_level_preset_sets_each_filter_node():
    setup = {"vdd": 0.7, "band": 27, "trim": 8, "r": -19}
    deck = core.core_deck("", "", setup, 9e-9, 3e-12, preset=(0.3685, 0.365, 0.364), state={"xcore.p": 0.1})
    assert ".ic v(xcore.xlf.c1)=0.3685\n" in deck and ".ic v(xcore.icp)=0.365\n" in deck
    assert ".ic v(xcore.vctrl)=0.364\n" in deck
    single = core.core_deck("", "", setup, 9e-9, 3e-12, preset=0.365, state={"xcore.p": 0.1})
    for node in core.FILTER:
        assert f".ic v({node})=0.365\n" in single
    with pytest.raises(ValueError):
        core.core_deck("", "", setup, 9e-9, 3e-12, preset=(0.36, 0.36), state={"xcore.p": 0.1})


def test_judge_fails_a_loop_that_holds_the_preset_offset():
    preset, ref = schedule()
    dead = Loop(**dict(PRESENT, icp=0.0))
    fb, out = linear_run(dead, preset, ref)
    figures = bench.lock_window(ref, fb, out, bench.HOLD, bench.STOP)
    # C2 and C3 take C1's level within the first 60 ns, so the hold window keeps the offset
    assert figures["freq_error_pct"] == pytest.approx(preset["kept_pct"], rel=0.05)
    assert figures["freq_error_pct"] > 0.13
    assert bench.removed_pct(figures["freq_error_pct"], preset["kept_pct"]) < 5


def test_judge_passes_a_healthy_linear_loop_with_margin():
    preset, ref = schedule()
    fb, out = linear_run(Loop(**PRESENT), preset, ref)
    figures = bench.lock_window(ref, fb, out, bench.HOLD, bench.STOP)
    assert -0.07 < figures["freq_error_pct"] < -0.04
    assert 5 < figures["phase_error_ps"] < 20
    # the frequency from CLKOUT agrees with the FB edges' own reading
    assert figures["freq_error_pct"] == pytest.approx(
        bench.healthy_lock(Loop(**PRESENT), ref, preset, bench.STEP, bench.HOLD, bench.STOP)["freq_error_pct"],
        abs=2e-3)


def test_healthy_lock_adds_the_offset_and_the_step():
    preset, ref = schedule()
    loop = Loop(**PRESENT)
    both = bench.healthy_lock(loop, ref, preset, bench.STEP, bench.HOLD, bench.STOP)
    offset = bench.healthy_lock(loop, ref, preset, 0.0, bench.HOLD, bench.STOP)
    flat = dict(preset, delta=0.0, lead=0.0)
    step = bench.healthy_lock(loop, ref, flat, bench.STEP, bench.HOLD, bench.STOP)
    late = bench.healthy_lock(loop, ref, flat, -bench.STEP, bench.HOLD, bench.STOP)
    assert both["freq_error_pct"] == pytest.approx(offset["freq_error_pct"] + step["freq_error_pct"], rel=1e-3)
    assert late["freq_error_pct"] == pytest.approx(-step["freq_error_pct"], rel=1e-3)
    # a delayed reference leaves FB early and the loop slows the ring, and C1 discharges the same way
    assert step["freq_error_pct"] < -0.03 and offset["freq_error_pct"] < -0.005
    # from rest, with no step, nothing moves
    rest = bench.healthy_lock(loop, ref, flat, 0.0, bench.HOLD, bench.STOP)
    assert abs(rest["freq_error_pct"]) < 1e-9 and rest["phase_error_ps"] < 1e-6


def model_against(factor, part):
    """step_error_pct of a linear model with PART (icp or kvco) scaled by FACTOR against the nominal
    loop, the model started from the loop's state as the bench starts it and the REF placed from the
    model's own values, as the bench places it from the fit."""
    fitted = dict(PRESENT, **{part: PRESENT[part] * factor})
    preset, ref = schedule(fitted=fitted)
    run = Loop(**PRESENT)
    state = [preset["delta"], 0.0, 0.0, -preset["lead"]]
    measured = bench.linear_errors(run, state, 0.0, 0.0, ref, bench.STEP)
    origin = ref[0] - bench.MODEL_LEAD
    modelled = bench.linear_errors(Loop(**fitted), run.response(state, 0.0, [origin])[0], 0.0, origin, ref,
                                   bench.STEP)
    after = slice(bench.STEP_EDGE, None)
    step_at = ref[bench.STEP_EDGE] - bench.PERIOD / 2
    return measure.step_error_pct(ref[after], measured[after], modelled[after], bench.STEP, step_at, bench.STOP)


@pytest.mark.parametrize("part", ["icp", "kvco"])
def test_model_comparison_fails_half_and_one_and_a_half_times_the_gain(part):
    for factor in (0.5, 1.5):
        assert model_against(factor, part) > 30


def test_model_comparison_passes_a_model_within_a_few_percent():
    assert model_against(1.0, "icp") < 1e-6
    # the offset's lead follows I_CP R1, so the pump current weighs more than the ring's gain
    for factor in (0.97, 1.03):
        assert 3 < model_against(factor, "icp") < 15
    for factor in (0.95, 1.05):
        assert 1 < model_against(factor, "kvco") < 10


@pytest.mark.parametrize("r_word", [-19, -24, -43])
def test_pulse_pattern_matches_the_rtl(tmp_path, r_word):
    period = 5 - r_word
    seq = ebrm_bench.rtl_sequence(tmp_path, ebrm_check.steady_schedule(r_word), 5, 3 * period + 12)
    index = np.nonzero(seq)[0]
    rtl = index + np.where(seq[index] == ebrm_check.CLKB_PHASE, 0.5, 0.0)
    model = pulse_positions(5, r_word, rtl.size + 5)
    # the two start counting at different cycles: compare the spacings at some offset
    gaps_rtl = np.diff(rtl)
    gaps_model = np.diff(model)
    n = gaps_rtl.size
    assert n >= 10
    assert any(np.allclose(gaps_rtl, gaps_model[k:k + n]) for k in range(5)), (gaps_rtl, gaps_model)


RAW = """Title: snapshot
Date: today
Plotname: Transient Analysis (linearized)
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(xcore.fb)\tvoltage
\t2\tv(n.xcore.xring.nm1#di)\tvoltage
\t3\tv(ref)\tvoltage
Values:
 0\t0.000000000000000e+00
\t0.0
\t0.1
\t0.0
 1\t2.500000000000000e-10
\t0.7
\t0.2
\t0.0
 2\t5.000000000000000e-10
\t0.35
\t0.3
\t0.7
"""


def test_raw_file_read_and_a_state_taken(tmp_path):
    path = tmp_path / "snapshot.raw"
    path.write_text(RAW)
    raw = spice.read_raw(path)
    assert raw["time"] == pytest.approx([0.0, 0.25e-9, 0.5e-9])
    assert raw["v(ref)"] == pytest.approx([0.0, 0.0, 0.7])
    # inner device nodes and nodes outside the prefix are left out
    assert spice.node_state(raw, 0.25e-9, "xcore.") == {"xcore.fb": pytest.approx(0.7)}
    assert spice.node_state(raw, 0.5e-9, "xcore.") == {"xcore.fb": pytest.approx(0.35)}
    with pytest.raises(spice.SimulationError):
        spice.node_state(raw, 0.3e-9, "xcore.")
    with pytest.raises(spice.SimulationError):
        spice.node_state(raw, 0.25e-9, "xother.")


def test_garbled_raw_files_fail(tmp_path):
    path = tmp_path / "snapshot.raw"
    cases = {"short": RAW.rsplit("\t0.7", 1)[0],
             "count": RAW.replace("No. Points: 3", "No. Points: 4"),
             "word": RAW.replace("\t0.35", "\tvolts"),
             "order": RAW.replace(" 2\t5.0", " 7\t5.0"),
             "complex": RAW.replace("Flags: real", "Flags: complex"),
             "values": RAW.split("Values:")[0]}
    for name, text in cases.items():
        path.write_text(text)
        with pytest.raises(spice.SimulationError):
            spice.read_raw(path)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "missing.raw")


def test_a_start_from_zero_gives_the_supplies_their_initial_values():
    setup = {"vdd": 0.7, "band": 27, "trim": 8, "r": -19}
    deck = core.core_deck("", "", setup, 9e-9, 3e-12, preset=0.36, analog={"xcp.pbias": 0.47}, supply=True)
    assert ".ic v(vdd)=0.7\n" in deck and ".ic v(vdd_core)=0.7\n" in deck
    assert ".ic v(xcore.xcp.pbias)=0.47\n" in deck and " uic\n" in deck
    carried = core.core_deck("", "", setup, 9e-9, 3e-12, preset=0.36, state={"xcore.p": 0.1})
    assert "v(vdd)" not in carried and " uic" not in carried


def test_a_run_too_short_for_its_step_and_window_fails_as_a_measurement(tmp_path):
    t = np.arange(0, 20e-9, 1e-12)
    square = 0.7 * ((t % bench.PERIOD) < bench.PERIOD / 2)
    wave = {"time": t, "ref": square, "fb": square, "out": square,
            "planned": np.arange(4) * bench.PERIOD}
    with pytest.raises(MeasureError, match="too few"):
        bench.judge(tmp_path, {"vdd": 0.7}, None, None, wave, None, None, 20e-9, 50e-12, 40e-9)


def test_no_preset_offset_fails_its_share():
    with pytest.raises(MeasureError):
        bench.removed_pct(0.01, 0.0)

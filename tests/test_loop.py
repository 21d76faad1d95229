import numpy as np
import pytest

from benches import ebrm as ebrm_bench
from benches import loop as bench
from dawrim import core
from dawrim import ebrm as ebrm_check
from dawrim import filter as lf_values
from dawrim import spice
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


PRESENT = dict(icp=11e-6, kvco=0.96e9, r1=12e3, c1=70e-12, c2=1.2e-12, r3=27e3, c3=0.3e-12)


def healthy(step, stop=110e-9):
    loop = Loop(**PRESENT)
    ref = 1.5e-9 + np.arange(28) * 4e-9
    step_at = ref[5] - 2e-9
    return bench.healthy_lock(loop, ref, step, step_at, stop - 40e-9, stop), loop, ref


def test_healthy_lock_reads_the_step_tail():
    figures, loop, ref = healthy(50e-12)
    # a later reference makes FB lead, and the loop slows the ring while the lead decays
    after = ref[5:] - ref[5]
    error = phase_step(loop, [0.0] * 4, 0.0, 50e-12, after)
    hold = ref[5:] >= 70e-9
    first, last = np.flatnonzero(hold)[[0, -1]]
    slope = (error[last] - error[first]) / (after[last] - after[first])
    assert figures["freq_error_pct"] == pytest.approx(-100 * slope, rel=1e-3)
    assert figures["freq_error_pct"] < 0
    assert figures["phase_error_ps"] == pytest.approx(-1e12 * error[hold][:5].mean(), rel=1e-3)
    assert 10 < figures["phase_error_ps"] < 50


def test_healthy_lock_scales_with_the_step_and_its_sign():
    small, _, _ = healthy(25e-12)
    large, _, _ = healthy(50e-12)
    late, _, _ = healthy(-50e-12)
    assert large["freq_error_pct"] == pytest.approx(2 * small["freq_error_pct"], rel=1e-3)
    assert late["freq_error_pct"] == pytest.approx(-large["freq_error_pct"], rel=1e-3)
    assert large["phase_error_ps"] == pytest.approx(2 * small["phase_error_ps"], rel=1e-3)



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
    from dawrim.measure import MeasureError
    t = np.arange(0, 20e-9, 1e-12)
    square = 0.7 * ((t % bench.PERIOD) < bench.PERIOD / 2)
    wave = {"time": t, "ref": square, "fb": square, "out": square,
            "planned": np.arange(4) * bench.PERIOD}
    with pytest.raises(MeasureError, match="too few"):
        bench.judge(tmp_path, {"vdd": 0.7}, None, wave, None, None, 20e-9, 50e-12, 40e-9)

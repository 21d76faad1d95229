import numpy as np
import pytest

from benches import settle
from dawrim import spice
from dawrim.measure import MeasureError, edge_times
from dawrim.stimulus import tied
from model.params import tuning_frequency
from model.pulses import pulse_positions

CORE = (spice.ROOT / "blocks/pll_core.sp").read_text()
RING = (spice.ROOT / "blocks/ring.sp").read_text()


def accumulator_rises(s, r, pulses):
    """Rising positions in output cycles, from the EBRM's rule written out again."""
    acc, cycle, rises = 0, 0, []
    while len(rises) < pulses:
        if acc >= 0:
            rises.append(2 * (cycle + 1) - (1 if 2 * acc >= s else 0))
            acc += r
        else:
            acc += s
        cycle += 1
    return np.array(rises, dtype=float)


def fb_level(phase, width=0.03):
    """FB as a fraction of VDD against the output phase, from the bench's own expression text."""
    period, rises = settle.fb_pattern(settle.S_WORD, settle.R_WORD)
    text = settle.fb_shape(rises, period, width).replace("\n+", "")
    return eval(text, {"cos": np.cos, "tanh": np.tanh, "x": phase})


def fb_times(frequency, offset, stop, step=0.05e-12):
    """Mid-rail rises of FB drawn with the ring held at FREQUENCY."""
    t = np.arange(0, stop, step)
    return edge_times(t, fb_level(frequency * t + offset), 0.5)


def test_fb_pattern_follows_the_accumulator():
    period, rises = settle.fb_pattern(5, -31)
    assert period == 72
    assert np.array_equal(rises, accumulator_rises(5, -31, 5))
    assert np.array_equal(rises, [2, 17, 31, 46, 60])
    period, rises = settle.fb_pattern(5, -20)
    assert period == 50 and np.allclose(np.diff(rises), 10)


def test_fb_shape_crosses_mid_rail_at_the_pulse_positions():
    phase = np.arange(-80, 150, 0.0005)
    level = fb_level(phase)
    assert level.min() > -1e-6 and level.max() < 1 + 1e-6
    rising = edge_times(phase, level, 0.5)
    falling = edge_times(phase, level, 0.5, rising=False)
    expected = np.concatenate([np.array([2, 17, 31, 46, 60]) + 72 * k for k in (-1, 0, 1, 2)])
    expected = expected[(expected > phase[0]) & (expected < phase[-1] - 1)]
    assert np.allclose(rising, expected, atol=1e-3)
    # one output cycle high, and low half-way between pulses
    assert np.allclose(falling[falling > rising[0]][:rising.size] - rising, 1.0, atol=1e-3)
    assert np.all(fb_level(np.array([9.5, 24.0, 38.5, 53.0, 66.0])) < 1e-6)
    # 10 to 90% within the width the bench asks for
    edge = phase[(level > 0.1) & (level < 0.9) & (np.abs(phase - 17) < 0.5)]
    assert edge.max() - edge.min() == pytest.approx(2.2 * 0.03, rel=0.05)


def test_generated_fb_times_follow_the_pattern():
    frequency = 3.53e9
    offset = settle.start_offset(frequency)
    edges = fb_times(frequency, offset, 60e-9)
    period, rises = settle.fb_pattern(settle.S_WORD, settle.R_WORD)
    delays = settle.pattern_residuals(edges, frequency, offset, rises, period)
    assert delays.size == edges.size > 12
    assert np.max(np.abs(delays)) < 0.1e-12
    # against the model's own positions, and a whole pattern period apart
    expected = (2 * pulse_positions(5, -31, 15) - offset) / frequency
    inside = expected[(expected > edges[0] - 1e-9) & (expected < edges[-1] + 1e-9)]
    assert np.allclose(edges, inside, atol=0.1e-12)
    assert np.allclose(edges[5:] - edges[:-5], 72 / frequency, atol=0.1e-12)


def test_start_offset_puts_fb_a_nanosecond_after_ref():
    frequency = 3.61e9
    offset = settle.start_offset(frequency)
    period, rises = settle.fb_pattern(settle.S_WORD, settle.R_WORD)
    fb = (rises - offset) / frequency
    ref = settle.FIRST_REF + settle.PERIOD * np.arange(5)
    assert np.mean(fb - ref) == pytest.approx(1e-9, abs=1e-15)
    early = settle.start_offset(frequency, error=-0.5e-9)
    assert np.mean((rises - early) / frequency - ref) == pytest.approx(-0.5e-9, abs=1e-15)


def test_pattern_residuals_known_delay_either_sign():
    frequency, offset = 3.6e9, -3.2
    period, rises = settle.fb_pattern(5, -31)
    positions = np.concatenate([rises + period * k for k in range(4)])
    ideal = (positions - offset) / frequency
    assert np.allclose(settle.pattern_residuals(ideal + 12e-12, frequency, offset, rises, period), 12e-12)
    assert np.allclose(settle.pattern_residuals(ideal - 8e-12, frequency, offset, rises, period), -8e-12)


def test_pattern_residuals_show_a_wrong_frequency():
    period, rises = settle.fb_pattern(5, -31)
    positions = np.concatenate([rises + period * k for k in range(4)])
    # a ring 0.1% fast gains 0.1% of the elapsed time
    edges = positions / 3.6036e9
    delays = settle.pattern_residuals(edges, 3.6e9, 0.0, rises, period)
    elapsed = edges - edges[0]
    assert np.allclose(delays - delays[0], -elapsed * 0.001, atol=1e-15)
    assert np.ptp(delays) == pytest.approx(0.001 * elapsed[-1], rel=1e-6)


def test_pattern_residuals_refuse_a_missing_extra_or_garbled_edge():
    frequency = 3.6e9
    period, rises = settle.fb_pattern(5, -31)
    positions = np.concatenate([rises + period * k for k in range(3)])
    edges = positions / frequency
    with pytest.raises(MeasureError):
        settle.pattern_residuals(np.delete(edges, 4), frequency, 0.0, rises, period)
    with pytest.raises(MeasureError):
        settle.pattern_residuals(np.sort(np.append(edges, edges[3] + 1e-9)), frequency, 0.0, rises, period)
    garbled = edges.copy()
    garbled[2] = np.nan
    with pytest.raises(MeasureError):
        settle.pattern_residuals(garbled, frequency, 0.0, rises, period)
    with pytest.raises(MeasureError):
        settle.pattern_residuals(edges[::-1], frequency, 0.0, rises, period)
    with pytest.raises(MeasureError):
        settle.pattern_residuals(edges[:1], frequency, 0.0, rises, period)
    with pytest.raises(MeasureError):
        settle.pattern_residuals(edges, 0.0, 0.0, rises, period)


def test_tuning_table_follows_the_fit_and_holds_its_ends():
    grid = (0.2, 0.3, 0.35, 0.4, 0.5)
    row = np.array([3.40, 3.52, 3.58, 3.63, 3.72]) * 1e9
    table = settle.tuning_table(grid, row, 0.7)
    volts, hertz = np.array(table).T
    assert volts[0] == 0 and volts[-1] == 0.7 and np.all(np.diff(volts) > 0)
    assert hertz[0] == pytest.approx(row[0]) and hertz[-1] == pytest.approx(row[-1])
    for v, f in table:
        assert f == pytest.approx(tuning_frequency(grid, row, v))
    # linear pieces 5 mV apart stay within a few kHz of the quadratics
    between = 0.3425
    assert np.interp(between, volts, hertz) == pytest.approx(tuning_frequency(grid, row, between), rel=1e-5)
    assert hertz[np.argmin(np.abs(volts - 0.35))] == pytest.approx(3.58e9)


def test_analog_core_keeps_detector_pump_bias_and_filter():
    text, ports = settle.analog_core(CORE)
    instances = [line.split()[0].lower() for line in text.splitlines() if line.lower().startswith("x")]
    assert instances == ["xpfd", "xcp", "xbias", "xlf"]
    assert ports[-2:] == ["FB", "VCTRL"]
    assert {"REF", "RSTB_PFD", "TRIM0", "BIAS_EN", "PRESET_SEL1", "VDD", "VSS"} <= set(ports)
    assert not {"BAND0", "S0", "R0", "LOAD", "CLKOUT", "CNTCLK", "RSTB_EBRM"} & set(ports)
    loads = {line.split()[1].upper() for line in text.splitlines() if line.lower().startswith("cw_")}
    assert {"FB", "UP", "DNB", "IREF", "ICP", "PRESET", "VCTRL"} <= loads
    assert not {"P", "N", "CK", "CKB", "CKC"} & loads
    assert text.startswith(".subckt settle_core ") and text.rstrip().endswith(".ends settle_core")


def test_analog_core_carries_a_change_of_the_core_netlist():
    # the open pump output of the planted fault reaches the bench's deck
    cut = CORE.replace("xcp UP UPB DN DNB TRIM3 TRIM2 TRIM1 TRIM0 IREF ICP VDD VSS cp",
                       "xcp UP UPB DN DNB TRIM3 TRIM2 TRIM1 TRIM0 IREF ICP_OPEN VDD VSS cp\n"
                       "Cw_open ICP_OPEN VSS {cwire}")
    assert cut != CORE
    text, _ = settle.analog_core(cut)
    assert "IREF ICP_OPEN VDD VSS cp" in text and "Cw_open ICP_OPEN VSS {cwire}" in text
    assert "Cw_icp ICP VSS {cwire}" in text


def test_analog_core_refuses_what_it_cannot_place():
    with pytest.raises(spice.SimulationError):
        settle.analog_core(CORE.replace("Cw_fb FB VSS {cwire}", "Rstray FB VSS 1k"))
    with pytest.raises(spice.SimulationError):
        settle.analog_core(CORE.replace(".subckt pll_core", ".subckt other_core"))
    with pytest.raises(spice.SimulationError):
        settle.analog_core(CORE.replace(".ends pll_core", ""))
    with pytest.raises(spice.SimulationError):
        settle.analog_core(CORE.replace("xlf ICP PRESET VCTRL VSS lf", "xlf ICP PRESET VC VSS lf"))


def test_ring_gates_load_vctrl_with_the_ring_devices():
    loads = settle.ring_gates(RING).splitlines()
    assert len(loads) >= 1
    for line in loads:
        words = line.split()
        assert words[0].lower().startswith("n") and words[1:5] == ["VSS", "VCTRL", "VSS", "VSS"]
        assert "l=20n" in line and "nfin=" in line
    with pytest.raises(spice.SimulationError):
        settle.ring_gates(RING.replace("VCTRL", "VC"))
    with pytest.raises(spice.SimulationError):
        settle.ring_gates("* no ring\n")


def test_control_nets_tie_every_core_port():
    _, ports = settle.analog_core(CORE)
    nets, text = settle.control_nets(ports, 6)
    named = dict(zip(ports, nets))
    assert named["TRIM2"] == named["TRIM1"] == "trim_hi" and named["TRIM3"] == named["TRIM0"] == "trim_lo"
    assert named["BIAS_EN"] == "mode_hi" and named["PRESET_EN"] == "mode_lo"
    assert named["PRESET_SEL0"] == "mode_hi" and named["FB"] == "fb" and named["VCTRL"] == "vctrl"
    assert text.count("INVx1_tb") == 4
    with pytest.raises(spice.SimulationError):
        settle.control_nets(ports + ["BAND0"], 6)


def test_tied_groups_share_one_inverter_a_level():
    nets, text = tied({"word": {"a": 1, "b": 0, "c": 1}, "mode": {"d": 0}})
    assert nets == {"a": "word_hi", "b": "word_lo", "c": "word_hi", "d": "mode_lo"}
    assert text.count("INVx1_tb") == 3


def test_behavioural_deck_text():
    table = [(0.0, 3.5e9), (0.7, 3.7e9)]
    text = settle.behavioural(table, -12.5, 0.7)
    assert "(3.6e+09*time + v(advance) - 12.5)" in text and "floor(" not in text
    assert "Cadvance advance 0 1n" in text and "fb_src" in text and text.count("INVx1_tb") == 2
    assert text.count("pwl(") == 1 and text.count("tanh(") == 5
    assert "v(advance) + 3.25)" in settle.behavioural(table, 3.25, 0.7)


def collapsing(monkeypatch, collapses):
    """spice.run stand-in whose first COLLAPSES runs stop with a collapsed step; it records the decks."""
    from dawrim import spice as spice_module
    calls = []

    def run(name, deck, folder):
        calls.append(deck)
        if len(calls) <= collapses:
            raise spice_module.SimulationError("doAnalyses: TRAN:  Timestep too small; trouble with node x")
        return "log"

    monkeypatch.setattr(spice_module, "run", run)
    return calls


@pytest.mark.parametrize("start, collapses, used", [(5e-12, 1, 4e-12), (5e-12, 2, 3e-12), (4e-12, 1, 3e-12),
                                                    (5e-12, 0, 5e-12)])
def test_a_collapsed_step_is_run_again_at_the_finer_steps_and_kept(monkeypatch, tmp_path, start, collapses,
                                                                   used):
    calls = collapsing(monkeypatch, collapses)
    log, step = settle.run_stepped("check", lambda tmax: f"tmax {tmax}", tmp_path, start)
    assert (log, step) == ("log", used)
    steps = [start] + [s for s in settle.TMAX_RETRIES if s < start]
    assert calls == [f"tmax {s}" for s in steps[:collapses + 1]]


def test_other_errors_and_a_collapse_at_the_finest_step_are_not_retried(monkeypatch, tmp_path):
    from dawrim import spice as spice_module

    def run(name, deck, folder):
        raise spice_module.SimulationError(deck)

    monkeypatch.setattr(spice_module, "run", run)
    with pytest.raises(spice_module.SimulationError):
        settle.run_stepped("check", lambda tmax: "no such model", tmp_path, settle.TMAX)
    with pytest.raises(spice_module.SimulationError):
        settle.run_stepped("check", lambda tmax: "timestep too small", tmp_path, settle.TMAX_RETRIES[-1])
    calls = collapsing(monkeypatch, 3)
    with pytest.raises(spice_module.SimulationError):
        settle.run_stepped("check", lambda tmax: f"tmax {tmax}", tmp_path, settle.TMAX)
    assert len(calls) == 3

import re

import numpy as np
import pytest

from benches import ring
from dawrim import ring as ring_runs
from dawrim.measure import MeasureError
from tools import ring_netlist

VDD = 0.7


def square(f, stop=8e-9, step=1e-12, phase=0.0, swing=VDD):
    t = np.arange(0, stop, step)
    v = swing * (np.sin(2 * np.pi * f * t + phase) > 0)
    return t, v


def chirp(f0, f1, stop, step=1e-12):
    """Rail-to-rail sine whose frequency moves linearly from F0 to F1."""
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * (f0 * t + 0.5 * (f1 - f0) * t ** 2 / stop)
    return t, 0.5 * VDD * (1 + np.sin(phase))


# frequency and its checks

def test_frequency_of_known_square():
    t, v = square(2.5e9)
    assert ring_runs.frequency(t, v, VDD) == pytest.approx(2.5e9, rel=1e-3)


def test_frequency_tells_apart_double():
    t, v = square(5e9)
    assert ring_runs.frequency(t, v, VDD) == pytest.approx(5e9, rel=1e-3)


def test_frequency_ignores_start_up():
    t, v = square(3e9)
    slow = t < 1e-9
    v[slow] = VDD * (np.sin(2 * np.pi * 1e9 * t[slow]) > 0)
    assert ring_runs.frequency(t, v, VDD) == pytest.approx(3e9, rel=1e-3)


def test_frequency_rejects_small_swing():
    t, v = square(3e9, swing=0.5)
    with pytest.raises(MeasureError):
        ring_runs.frequency(t, v + 0.1, VDD)


def test_frequency_rejects_too_few_periods():
    t, v = square(0.8e9, stop=6e-9)
    with pytest.raises(MeasureError):
        ring_runs.frequency(t, v, VDD)


def test_frequency_rejects_irregular_period():
    t, v = square(3e9)
    late = t > 4e-9
    v[late] = VDD * (np.sin(2 * np.pi * 4e9 * t[late]) > 0)
    with pytest.raises(MeasureError):
        ring_runs.frequency(t, v, VDD)


def test_frequency_rejects_missing_wave():
    with pytest.raises(MeasureError):
        ring_runs.frequency([], [], VDD)


def test_settling_reads_a_slow_rise_with_its_sign():
    t, v = chirp(2.0e9, 2.2e9, 10e-9)
    rising = ring_runs.settling(t, v, VDD)
    t, v = chirp(2.2e9, 2.0e9, 10e-9)
    falling = ring_runs.settling(t, v, VDD)
    # the halves of the window after START sit about 3.75 ns apart
    assert 0.03 < rising < 0.05
    assert -0.05 < falling < -0.03


def test_settling_of_steady_wave_is_zero():
    t, v = square(3e9)
    assert abs(ring_runs.settling(t, v, VDD)) < 2e-3


def test_settling_needs_edges():
    t, v = square(0.5e9, stop=4e-9)
    with pytest.raises(MeasureError):
        ring_runs.settling(t, v, VDD)


# differential start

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


def ring_of(f, delays, stop=8e-9):
    """Waveforms of five inverting stages; stage k falls DELAYS[k] periods after stage k-1 rises."""
    t = np.arange(0, stop, 1e-12)
    offsets = np.cumsum([0.0] + [d - 0.5 for d in delays[1:]])
    return t, [0.5 * VDD * (1 + np.sin(2 * np.pi * (f * t - o))) for o in offsets]


def test_ring_delay_of_even_and_uneven_fundamental():
    t, stages = ring_of(3e9, [0.1] * 5)
    assert ring_runs.ring_delay(t, stages, VDD) == pytest.approx(0.5, abs=0.01)
    t, stages = ring_of(3e9, [0.1, 0.22, 0.05, 0.05, 0.08])
    assert ring_runs.ring_delay(t, stages, VDD) == pytest.approx(0.5, abs=0.01)


def test_ring_delay_uses_each_stage_swing():
    t, stages = ring_of(3e9, [0.1] * 5)
    lifted = [0.3 + 0.57 * v for v in stages]
    assert ring_runs.ring_delay(t, lifted, VDD) == pytest.approx(0.5, abs=0.01)


def test_ring_delay_rejects_third_mode():
    t, stages = ring_of(3e9, [0.3] * 5)
    with pytest.raises(MeasureError):
        ring_runs.ring_delay(t, stages, VDD)


def test_ring_delay_needs_edges():
    t, v = square(3e9)
    with pytest.raises(MeasureError):
        ring_runs.ring_delay(t, [v, np.zeros_like(v), v], VDD)
    with pytest.raises(MeasureError):
        ring_runs.ring_delay(t, [v, v], VDD)


def test_start_of_covers_both_starts_at_both_ends():
    starts = {(b % 2, v): ring.start_of(b, v) for b in (0, 1) for v in (ring.VCTRL_LOW, ring.VCTRL_HIGH)}
    assert set(starts.values()) == {"zero", "common"}
    assert starts[(0, ring.VCTRL_LOW)] != starts[(0, ring.VCTRL_HIGH)]
    assert starts[(0, ring.VCTRL_LOW)] != starts[(1, ring.VCTRL_LOW)]


def test_start_plan_runs_both_starts_at_both_ends_of_every_band():
    plan = ring.start_plan()
    runs = [(band, vctrl, start) for band, vctrl, start, _ in plan]
    assert len(runs) == len(set(runs)) == 4 * len(ring.BANDS)
    assert set(runs) == {(b, v, s) for b in ring.BANDS for v in (ring.VCTRL_LOW, ring.VCTRL_HIGH)
                         for s in ("zero", "common")}
    swept = [(band, vctrl, start) for band, vctrl, start, in_sweep in plan if in_sweep]
    assert sorted((b, v) for b, v, _ in swept) == sorted((b, v) for b in ring.BANDS
                                                         for v in (ring.VCTRL_LOW, ring.VCTRL_HIGH))
    assert all(start == ring.start_of(band, vctrl) for band, vctrl, start in swept)


def ring_wave(f, delays=(0.1,) * 5, stop=8e-9, phase=0.0, decay=None):
    """A run's waveforms: stages p0 to p4 from ring_of, P from the last stage and N its inverse.

    PHASE shifts every wave by that share of a period; DECAY (s) shrinks the swing about VDD/2.
    """
    t, stages = ring_of(f, delays, stop + 1 / f)
    shift = int(round(phase / f / 1e-12))
    stages = [v[shift:shift + t.size - int(round(1 / f / 1e-12))] for v in stages]
    t = t[:stages[0].size]
    if decay:
        stages = [0.5 * VDD + (v - 0.5 * VDD) * np.exp(-t / decay) for v in stages]
    wave = {"time": t, "p": stages[-1], "n": VDD - stages[-1]}
    wave.update({f"p{k}": v for k, v in enumerate(stages)})
    return wave


@pytest.mark.parametrize("phase", [0.0, 0.3, 0.55, 0.8])
def test_start_check_of_a_clean_start_in_a_run_of_its_length(phase):
    f = 2.1e9
    wave = ring_wave(f, stop=ring.check_length(f), phase=phase)
    assert ring.differential(wave, VDD) == pytest.approx(f, rel=2e-3)
    wave = ring_wave(5.5e9, (0.1, 0.22, 0.05, 0.05, 0.08), stop=ring.check_length(5.5e9), phase=phase)
    assert ring.differential(wave, VDD) == pytest.approx(5.5e9, rel=2e-3)


def test_start_check_fails_common_mode_dying_and_third_mode_starts():
    f = 3e9
    stop = ring.check_length(f)
    common = ring_wave(f, stop=stop)
    common["n"] = common["p"]
    with pytest.raises(MeasureError):
        ring.differential(common, VDD)
    with pytest.raises(MeasureError):
        ring.differential(ring_wave(f, stop=stop, decay=0.8e-9), VDD)
    with pytest.raises(MeasureError):
        ring.differential(ring_wave(f, (0.3,) * 5, stop=stop), VDD)


def test_start_check_fails_a_short_or_missing_run():
    f = 3e9
    with pytest.raises(MeasureError):
        ring.differential(ring_wave(f, stop=ring.check_length(f) - 1.5 / f), VDD)
    wave = ring_wave(f, stop=ring.check_length(f))
    wave["p"] = np.zeros_like(wave["p"])
    with pytest.raises(MeasureError):
        ring.differential(wave, VDD)
    with pytest.raises(MeasureError):
        ring.differential({"time": np.array([]), "p": np.array([]), "n": np.array([])}, VDD)


def test_start_job_sizes_its_run_and_reports_a_common_mode_start(monkeypatch):
    runs = []

    def simulate(includes, band, vctrl, folder, vdd, start, stop=None, f_guess=None, tag=""):
        runs.append((band, vctrl, start, stop, f_guess))
        wave = ring_wave(3e9, stop=stop)
        if start == "common":
            wave["n"] = wave["p"]
        return wave

    monkeypatch.setattr(ring, "simulate", simulate)
    assert ring._start_job(("", 4, 0.2, "folder", VDD, "zero", 3e9))[:4] == (4, 0.2, "zero", None)
    band, vctrl, start, error, _ = ring._start_job(("", 5, 0.5, "folder", VDD, "common", 3e9))
    assert (band, vctrl, start) == (5, 0.5, "common") and "complementary" in error
    assert runs[0] == (4, 0.2, "zero", ring.check_length(3e9), 3e9)


def test_check_length_known_value_and_garbled_frequency():
    assert ring.check_length(2e9) == pytest.approx(ring.CHECK_START + 5.5 * 0.5e-9)
    for f in (0.0, -2e9, float("nan")):
        with pytest.raises(MeasureError):
            ring.check_length(f)


def test_ring_nodes_of_each_start():
    assert ring_runs.ring_nodes("zero", VDD) == {}
    common = ring_runs.ring_nodes("common", VDD)
    assert len(common) == 10
    assert all(common[f"p{k}"] == common[f"n{k}"] for k in range(5))
    assert {common["p0"], common["p1"]} == {0.0, VDD}
    with pytest.raises(ValueError):
        ring_runs.ring_nodes("sideways", VDD)


# drift

def test_drift_of_known_change_both_signs():
    t, v = chirp(2.4e9, 2.4e9 * 1.002, 100.5e-9)
    up = ring.drift(t, v, VDD)
    t, v = chirp(2.4e9 * 1.002, 2.4e9, 100.5e-9)
    down = ring.drift(t, v, VDD)
    # window centres sit at 7.5 and 97.5 ns of a 100.5 ns linear sweep
    assert up == pytest.approx(0.2 * 90 / 100.5, rel=0.02)
    assert down == pytest.approx(-0.2 * 90 / 100.5, rel=0.02)


def test_drift_of_steady_wave_is_zero():
    t, v = square(2.4e9, stop=100.5e-9)
    assert abs(ring.drift(t, v, VDD)) < 2e-3


def test_drift_needs_the_late_window():
    t, v = square(2.4e9, stop=60e-9)
    with pytest.raises(MeasureError):
        ring.drift(t, v, VDD)


def test_kick_of_known_lift_both_signs():
    t = np.linspace(0, 2e-9, 401)
    decay = np.exp(-t / 15e-9)
    assert ring.kick(t, 0.35 + 2e-3 * decay, 0.35) == pytest.approx(2e-3 * np.exp(-1e-9 / 15e-9), rel=1e-3)
    assert ring.kick(t, 0.35 - 1e-3 * decay, 0.35) == pytest.approx(-1e-3 * np.exp(-1e-9 / 15e-9), rel=1e-3)


def test_kick_needs_its_window():
    t = np.linspace(0, 1e-9, 201)
    with pytest.raises(MeasureError):
        ring.kick(t, np.full(t.size, 0.35), 0.35)


# band figures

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
    assert ring.figures(last_bad)["fine_range_pct"] == pytest.approx(100 * (2.15 / 2.1 - 1))
    big_first = {0: (2.0e9, 2.3e9), 1: (2.2e9, 2.5e9), 2: (2.3e9, 2.6e9)}
    big_last = {0: (2.0e9, 2.3e9), 1: (2.1e9, 2.4e9), 2: (2.3e9, 2.6e9)}
    assert ring.figures(big_first)["max_step_pct"] == pytest.approx(10.0)
    assert ring.figures(big_last)["max_step_pct"] == pytest.approx(100 * (2.3 / 2.1 - 1))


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


def test_gain_over_n_known_value():
    # 4 GHz, 160 MHz over 20 mV is 8 GHz/V, and N = 16
    gain = ring.gain_over_n(3.92e9, 4.08e9, 0.02)
    assert gain == pytest.approx(8e9 / 16, rel=1e-9)
    assert ring.gain_over_n(1.96e9, 2.04e9, 0.02) == pytest.approx(gain)


def test_gain_over_n_rejects_falling_or_garbled_input():
    with pytest.raises(MeasureError):
        ring.gain_over_n(4.08e9, 3.92e9, 0.02)
    with pytest.raises(MeasureError):
        ring.gain_over_n(3.92e9, 4.08e9, 0.0)
    with pytest.raises(MeasureError):
        ring.gain_over_n(0.0, 4.08e9, 0.02)


def test_nearest_band_either_side():
    assert ring.nearest({3: 2.3e9, 4: 2.45e9, 5: 2.6e9}, 2.4e9) == 4
    assert ring.nearest({3: 2.35e9, 4: 2.5e9}, 2.4e9) == 3
    with pytest.raises(MeasureError):
        ring.nearest({}, 2.4e9)


# generator

def netlist_lines():
    return ring_netlist.netlist().splitlines()


def test_netlist_matches_committed_block():
    committed = (ring_netlist.ROOT / "blocks/ring.sp").read_text()
    assert committed == ring_netlist.netlist()


def test_netlist_ports_and_wire_loads():
    lines = netlist_lines()
    assert lines[0].startswith("* generated by tools/ring_netlist.py")
    assert lines[1] == ".subckt ring VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 P N VDD VSS"
    devices = [line for line in lines if line.startswith("N")]
    ports = {"VCTRL", "BAND4", "BAND3", "BAND2", "BAND1", "BAND0", "P", "N", "VDD", "VSS"}
    nets = {net for line in devices for net in line.split()[1:5]} - ports
    wired = set(re.findall(r"^Cw_\S+ (\S+) VSS \{cwire\}", "\n".join(lines), re.M))
    assert nets == wired


def test_netlist_gates_are_20nm_and_devices_are_few():
    devices = [line for line in netlist_lines() if line.startswith("N")]
    assert all(" l=20n " in line and re.search(r"nfin=\d+$", line) for line in devices)
    assert len(devices) <= 160


def test_netlist_every_plate_has_switch_and_keeper():
    devices = [line.split() for line in netlist_lines() if line.startswith("N")]
    plates = {fields[1] for fields in devices if fields[0].startswith("Nc")}
    assert plates
    for plate in plates:
        switch = [f for f in devices if f[0].startswith("Ns") and f[1] == plate]
        keeper = [f for f in devices if f[0].startswith("Nk") and f[1] == plate]
        assert len(switch) == 1 and len(keeper) == 1
        # the keeper is on while the switch is off, and holds the plate to its own node
        assert switch[0][2] == keeper[0][2] and keeper[0][5].startswith("pmos")
        assert keeper[0][3] == plate.split("t")[0]


def test_netlist_breaks_symmetry_in_one_latch_only():
    latches = [line.split() for line in netlist_lines() if line.startswith("Nln")]
    fins = [int(fields[7].removeprefix("nfin=")) for fields in latches]
    base, skew = ring_netlist.SIZES["latch_n"], ring_netlist.SIZES["skew"]
    assert skew > 0
    assert sorted(fins) == [base] * 9 + [base + skew]


def test_netlist_refuses_a_term_without_parent():
    bank = [{"bits": (0, 4), "fins": 100, "stages": (1,)}]
    with pytest.raises(ValueError):
        ring_netlist.netlist(bank=bank)
    bank = [{"bits": (4,), "fins": 100, "stages": (0,)}, {"bits": (0, 4), "fins": 100, "stages": (1,)}]
    with pytest.raises(ValueError):
        ring_netlist.netlist(bank=bank)


def test_plates_of_all_off_and_all_on_codes():
    off = ring_netlist.plates(0, VDD)
    on = ring_netlist.plates(31, VDD)
    assert set(off) == set(on)
    assert set(off.values()) == {VDD / 2}
    assert set(on.values()) == {0.0}


def test_plates_of_a_product_term_need_both_bits():
    only_low = ring_netlist.plates(0b00001, VDD)
    both = ring_netlist.plates(0b10001, VDD)
    assert only_low["p1t04"] == VDD / 2 and both["p1t04"] == 0.0
    assert only_low["p2t0"] == 0.0


def _staircase_run(monkeypatch, collapse_at):
    """ring_row with ngspice replaced: decks at a step in COLLAPSE_AT fail as a collapsed step,
    the others give a 3.5 GHz square wave; returns the steps tried."""
    tried = []

    def run(name, deck, folder=None):
        step = re.search(r"\.tran 1p \S+ 0 (\S+) uic", deck).group(1)
        tried.append(step)
        if step in collapse_at:
            raise ring_runs.spice.SimulationError("doAnalyses: TRAN:  Timestep too small")
        return ""

    def read(path, columns):
        t = np.arange(0, 12e-9, 0.5e-12)
        return {"time": t, "p": np.where(np.sin(2 * np.pi * 3.5e9 * t) > 0, 0.7, 0.0)}

    monkeypatch.setattr(ring_runs.spice, "run", run)
    monkeypatch.setattr(ring_runs.spice, "read_wrdata", read)
    monkeypatch.setattr(ring_runs.spice, "note", lambda text: None)
    return tried


def test_ring_table_runs_finer_only_after_a_collapsed_step(monkeypatch, tmp_path):
    tried = _staircase_run(monkeypatch, set())
    row = ring_runs.ring_row("", 3, 0.7, tmp_path, 3.5e9)
    assert tried == ["2p"]
    assert np.allclose(row, 3.5e9, rtol=2e-3)

    tried = _staircase_run(monkeypatch, {"2p"})
    ring_runs.ring_row("", 3, 0.7, tmp_path, 3.5e9)
    assert tried == ["2p", "1p"]


def test_ring_table_fails_when_every_step_collapses(monkeypatch, tmp_path):
    tried = _staircase_run(monkeypatch, {"2p", "1p"})
    with pytest.raises(ring_runs.spice.SimulationError):
        ring_runs.ring_row("", 3, 0.7, tmp_path, 3.5e9)
    assert tried == ["2p", "1p"]

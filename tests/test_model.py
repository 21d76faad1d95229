from dataclasses import replace

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from benches import model as model_bench
from dawrim.measure import MeasureError
from model import figures, sim
from model.linear import phase_step
from model.params import ModelParameters, ParameterError, tuning_frequency, tuning_slope

F_REF = 250e6
PERIOD = 1 / F_REF


def synthetic_parameters():
    """Loop numbers of the design, with a ring of 4.5% band steps and a 0.4/V gain."""
    ring_vctrl = np.array([0.2, 0.35, 0.5])
    centre = 5.2e9 * 0.955 ** np.arange(32)
    offset = ring_vctrl - 0.35
    ring = centre[:, None] * (1 + 0.4 * offset - 0.2 * offset**2)[None, :]
    pump_vctrl = np.array([0.1, 0.2, 0.35, 0.5, 0.6])
    one_x = 10.5e-6 * 2 ** ((2 * np.arange(16) - 15) / 15)
    up = one_x[:, None] * (1 - 0.02 * (pump_vctrl - 0.35))[None, :]
    down = one_x[:, None] * (1 + 0.02 * (pump_vctrl - 0.35))[None, :]
    return ModelParameters(vdd=0.7, pfd_reset=48.7e-12, r1=12e3, c1=70e-12, c2=1.2e-12, r3=27e3,
                           c3=0.3e-12, preset_tap=[0.25, 0.35, 0.45, 0.45],
                           preset_resistance=[1.9e3, 2.6e3, 3.4e3, 3.4e3], ring_vctrl=ring_vctrl,
                           ring=ring, pump_vctrl=pump_vctrl, pump_up=up, pump_dn=down)


FIT_GRID = (0.2, 0.3, 0.35, 0.4, 0.5)
BETWEEN = (0.23, 0.27, 0.32, 0.37, 0.43, 0.47)


def spline_parameters(grid=FIT_GRID):
    """The synthetic set on GRID, each band bending like a logarithm so that no cubic passes
    through its points."""
    params = synthetic_parameters()
    ring_vctrl = np.array(grid)
    ring = params.ring[:, 1:2] * (1 + 0.4 * np.log(ring_vctrl / 0.35))[None, :]
    return replace(params, ring_vctrl=ring_vctrl, ring=ring)


def modulated_edges(f_out, phase_peak, spur=50e6, stop=400e-9, extra=None):
    """Edges of a clock whose phase moves by PHASE_PEAK (rad) at SPUR."""
    ideal = np.arange(int(stop * f_out)) / f_out
    phase = phase_peak * np.sin(2 * np.pi * spur * ideal + 0.3)
    if extra:
        phase += extra[1] * np.sin(2 * np.pi * extra[0] * ideal)
    return ideal + phase / (2 * np.pi * f_out)


# spur

def test_spur_of_a_known_phase_modulation():
    edges = modulated_edges(2.4e9, 0.01)
    assert figures.spur_dbc(edges) == pytest.approx(20 * np.log10(0.005), abs=0.05)
    # twice the modulation is 6 dB more
    assert figures.spur_dbc(modulated_edges(2.4e9, 0.02)) == pytest.approx(-40.0, abs=0.05)


def test_spur_ignores_frequency_error_and_other_tones():
    edges = modulated_edges(4.8e9, 0.01, extra=(100e6, 0.05)) * (1 + 1e-4) + 3e-12
    assert figures.spur_dbc(edges) == pytest.approx(-46.02, abs=0.1)
    clean = np.arange(2000) / 2.4e9
    assert figures.spur_dbc(clean) < -150


def test_spur_rejects_garbled_edges():
    with pytest.raises(MeasureError):
        figures.spur_dbc(np.arange(20) / 2.4e9)
    edges = modulated_edges(2.4e9, 0.01)
    edges[10] = np.nan
    with pytest.raises(MeasureError):
        figures.spur_dbc(edges)
    with pytest.raises(MeasureError):
        figures.spur_dbc(modulated_edges(2.4e9, 0.01)[::-1])


def test_highest_and_lowest_in_either_order():
    assert figures.highest([-47.0, -33.0]) == -33.0
    assert figures.highest([-33.0, -47.0]) == -33.0
    assert figures.lowest([2.6e6, 4.1e6]) == figures.lowest([4.1e6, 2.6e6]) == 2.6e6
    for worst in (figures.highest, figures.lowest):
        with pytest.raises(MeasureError):
            worst([])
        with pytest.raises(MeasureError):
            worst([-40.0, np.nan])


# relock

def frequency_step(start, tau, step=0.02, f_target=3.0e9, stop=6e-6):
    ends = np.arange(1, int(stop / PERIOD)) * PERIOD
    frequency = f_target * (1 + np.where(ends > start, step * np.exp(-(ends - start) / tau), step))
    return ends, frequency, f_target


def test_relock_time_of_a_known_settling():
    ends, frequency, target = frequency_step(1e-6, 0.4e-6)
    expected = 0.4e-6 * np.log(0.02 / 1e-3)
    assert figures.relock_time(ends, frequency, target, 1e-6) == pytest.approx(expected, abs=PERIOD)
    # twice the time constant, twice the time
    ends, frequency, target = frequency_step(1e-6, 0.8e-6)
    assert figures.relock_time(ends, frequency, target, 1e-6) == pytest.approx(2 * expected, abs=PERIOD)


def test_relock_time_counts_from_the_write_and_either_sign():
    ends, frequency, target = frequency_step(2e-6, 0.4e-6, step=-0.02)
    assert figures.relock_time(ends, frequency, target, 2e-6) == pytest.approx(
        0.4e-6 * np.log(20), abs=PERIOD)


def test_relock_time_fails_when_the_run_ends_unsettled():
    ends, frequency, target = frequency_step(1e-6, 3e-6)
    with pytest.raises(MeasureError):
        figures.relock_time(ends, frequency, target, 1e-6)
    with pytest.raises(MeasureError):
        figures.relock_time(ends[:5], frequency[:4], target, 1e-6)
    frequency[100] = np.nan
    with pytest.raises(MeasureError):
        figures.relock_time(ends, frequency, target, 1e-6)


# linear figures of a setting

def test_loop_figures_follow_the_pump_current():
    params = synthetic_parameters()
    band = int(np.argmin(np.abs(params.ring[:, 1] - 2.4e9)))
    bandwidth, peaking = figures.loop_figures(params, band, 8, 5, -19)
    assert 2e6 < bandwidth < 5e6
    assert 0 < peaking < 1.5
    wider, _ = figures.loop_figures(params, band, 15, 5, -19)
    assert wider > 1.3 * bandwidth
    with pytest.raises(ParameterError):
        figures.loop_figures(params, 0, 8, 5, -19)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    params = synthetic_parameters()
    again = ModelParameters.read(params.write(tmp_path / "p.txt"))
    assert np.allclose(again.ring, params.ring, rtol=1e-8)
    assert np.allclose(again.pump_dn, params.pump_dn, rtol=1e-8)
    assert again.preset_resistance == pytest.approx(params.preset_resistance)
    assert again.ring_frequency(3, 0.27) == pytest.approx(params.ring_frequency(3, 0.27))


def test_parameter_file_garbled_fails(tmp_path):
    text = synthetic_parameters().write(tmp_path / "p.txt").read_text()
    cases = {
        "missing": "\n".join(line for line in text.splitlines() if not line.startswith("ring 7 ")),
        "unknown": text + "spare 0 1 1.0\n",
        "short": text.rsplit(" ", 1)[0],
        "word": text.replace("pfd_reset 0 1", "pfd_reset 0 1 x"),
    }
    for name, garbled in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(garbled)
        with pytest.raises(ParameterError):
            ModelParameters.read(path)


def test_committed_set_difference_finds_the_largest_entry_either_way():
    base = synthetic_parameters()
    assert base.largest_difference(synthetic_parameters()) == (0.0, "vdd")

    ring = base.ring.copy()
    ring[7, 2] *= 1.02
    faster = replace(base, ring=ring, pfd_reset=base.pfd_reset * 1.01)
    difference, record = faster.largest_difference(base)
    assert record == "ring" and difference == pytest.approx(0.02, rel=1e-9)
    difference, record = base.largest_difference(faster)
    assert record == "ring" and difference == pytest.approx(1 - 1 / 1.02, rel=1e-9)

    # a detector whose reset pulse halved is seen at its full size
    difference, record = replace(base, pfd_reset=base.pfd_reset / 2).largest_difference(base)
    assert record == "pfd_reset" and difference == pytest.approx(0.5)


def test_committed_set_difference_needs_the_same_grids():
    base = synthetic_parameters()
    other = replace(base, ring_vctrl=base.ring_vctrl + 0.01)
    with pytest.raises(ParameterError):
        base.largest_difference(other)


def test_ring_table_interpolates_through_its_points():
    params = synthetic_parameters()
    for k, vctrl in enumerate(params.ring_vctrl):
        assert params.ring_frequency(5, vctrl) == pytest.approx(params.ring[5, k])
    # beyond the grid the ring holds its end frequencies
    assert params.ring_frequency(5, 0.6) == pytest.approx(params.ring[5, -1])
    assert params.ring_frequency(5, 0.1) == pytest.approx(params.ring[5, 0])
    assert params.ring_gain(5, 0.55) == 0.0


def test_ring_spline_reproduces_a_cubic():
    # not-a-knot ends leave a cubic through the points unchanged, slope included
    grid = np.array(FIT_GRID)
    coefficients = (2.1e9, 4.3e9, -5.5e9, 3.2e9)
    row = np.polynomial.polynomial.polyval(grid, coefficients)
    slope = np.polynomial.polynomial.polyder(coefficients)
    for vctrl in (*BETWEEN, *FIT_GRID):
        assert tuning_frequency(grid, row, vctrl) == pytest.approx(
            np.polynomial.polynomial.polyval(vctrl, coefficients), rel=1e-9)
        assert tuning_slope(grid, row, vctrl) == pytest.approx(
            np.polynomial.polynomial.polyval(vctrl, slope), rel=1e-9)

    # the ends are held outside the grid
    for outside, end in ((0.1, 0), (0.15, 0), (0.55, -1), (0.69, -1)):
        assert tuning_frequency(grid, row, outside) == pytest.approx(row[end], rel=1e-12)
        assert tuning_slope(grid, row, outside) == 0.0


def test_ring_spline_of_three_points_is_their_parabola():
    grid = np.array([0.2, 0.3, 0.5])
    coefficients = (3.1e9, 2.2e9, -1.7e9)
    row = np.polynomial.polynomial.polyval(grid, coefficients)
    slope = np.polynomial.polynomial.polyder(coefficients)
    for vctrl in (0.22, 0.29, 0.31, 0.46):
        assert tuning_frequency(grid, row, vctrl) == pytest.approx(
            np.polynomial.polynomial.polyval(vctrl, coefficients), rel=1e-9)
        assert tuning_slope(grid, row, vctrl) == pytest.approx(
            np.polynomial.polynomial.polyval(vctrl, slope), rel=1e-9)


@pytest.mark.parametrize("points", range(3, 9))
def test_ring_spline_is_scipys_not_a_knot_spline(points):
    generator = np.random.default_rng(points)
    grid = np.sort(generator.uniform(0.15, 0.55, points))
    row = np.sort(generator.uniform(2.0e9, 5.0e9, points))
    reference = CubicSpline(grid, row, bc_type="not-a-knot")
    for vctrl in generator.uniform(grid[0], grid[-1], 20):
        assert tuning_frequency(grid, row, vctrl) == pytest.approx(reference(vctrl), rel=1e-12)
        assert tuning_slope(grid, row, vctrl) == pytest.approx(reference(vctrl, 1), rel=1e-9,
                                                               abs=1e-12 * np.ptp(row) / np.ptp(grid))


def test_ring_gain_is_the_spline_slope():
    params = spline_parameters()
    reference = CubicSpline(params.ring_vctrl, params.ring[9], bc_type="not-a-knot")
    for vctrl in BETWEEN:
        assert params.ring_gain(9, vctrl) == pytest.approx(reference(vctrl, 1), rel=1e-9)
    assert params.ring_gain(9, 0.19) == params.ring_gain(9, 0.51) == 0.0


# the model in Verilator

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    sim.build()
    folder = tmp_path_factory.mktemp("model")
    params = synthetic_parameters()
    return params, params.write(folder / "params.txt"), folder


def test_ring_model_runs_at_its_table(model):
    params, path, folder = model
    for vctrl in (0.15, 0.27, 0.35, 0.44, 0.55):
        run = sim.run_loop(path, folder / f"ring_{vctrl}", 16, 8, vctrl, 100e-9, edges=(0, 100e-9))
        measured = (run.edges.size - 1) / (run.edges[-1] - run.edges[0])
        assert measured == pytest.approx(params.ring_frequency(16, vctrl), rel=1e-7)


@pytest.mark.parametrize("grid", [(0.2, 0.3, 0.4, 0.5), FIT_GRID,
                                  (0.2, 0.25, 0.3, 0.33, 0.36, 0.4, 0.45, 0.5)], ids=len)
def test_ring_model_runs_on_the_spline_between_points(model, grid):
    _, _, folder = model
    params = spline_parameters(grid)
    path = params.write(folder / f"spline_{len(grid)}.txt")
    for vctrl in BETWEEN:
        expected = params.ring_frequency(16, vctrl)
        # far enough from a straight line between the points to tell the curves apart
        assert abs(expected / np.interp(vctrl, params.ring_vctrl, params.ring[16]) - 1) > 1e-4
        run = sim.run_loop(path, folder / f"spline_{len(grid)}_{vctrl}", 16, 8, vctrl, 100e-9,
                           edges=(0, 100e-9))
        measured = (run.edges.size - 1) / (run.edges[-1] - run.edges[0])
        assert measured == pytest.approx(expected, rel=1e-7)


def test_ring_scale_and_ceiling(model):
    params, path, folder = model
    run = sim.run_loop(path, folder / "scale", 16, 8, 0.35, 50e-9, edges=(0, 50e-9), scale=0.92)
    measured = (run.edges.size - 1) / (run.edges[-1] - run.edges[0])
    assert measured == pytest.approx(0.92 * params.ring_frequency(16, 0.35), rel=1e-7)
    run = sim.run_loop(path, folder / "ceiling", 16, 8, 0.45, 50e-9, edges=(0, 50e-9), ceiling=2.4e9)
    measured = (run.edges.size - 1) / (run.edges[-1] - run.edges[0])
    assert measured == pytest.approx(2.4e9, rel=1e-7)


@pytest.mark.parametrize("r_word", [-19, -24, -43])
def test_divide_ratios(model, r_word):
    params, path, folder = model
    run = sim.run_loop(path, folder / f"ratio_{r_word}", 16, 8, 0.35, 400e-9, r=r_word,
                       edges=(0, 400e-9))
    p, ck, fb, count = (run.summary[k] for k in ("p_rises", "ck_rises", "fb_rises", "cntclk_falls"))
    # within one edge of the window's ends
    assert abs(ck - p / 2) <= 1
    assert abs(fb - ck * 5 / (5 - r_word)) <= 1
    assert abs(count - p / 16) <= 1


def locked_run(model, r_word, step, stop, tag):
    params, path, folder = model
    band, trim = 16, 8
    f_target = figures.target_frequency(5, r_word)
    rest = params.rest_voltage(band, f_target)
    ref = np.arange(int(stop * F_REF) + 1) * PERIOD + step
    run = sim.run_loop(path, folder / tag, band, trim, rest, stop, r=r_word, ref=ref, edges=(0, 1e-9))
    loop = figures.setting_loop(params, band, trim, 5, r_word)
    times = run.error_ref - run.error_ref[0]
    linear = phase_step(loop, [rest, rest, rest, 0.0], rest, step, times)
    return run, linear


def test_detector_reset_pulse_and_rest(model):
    params, _, _ = model
    run, _ = locked_run(model, -20, 0.0, 400e-9, "rest")
    assert run.summary["resets"] >= 99
    assert run.summary["reset_min"] * 1e-12 == pytest.approx(params.pfd_reset, abs=1e-15)
    assert run.summary["reset_max"] * 1e-12 == pytest.approx(params.pfd_reset, abs=1e-15)
    # a loop started at rest stays there, within the pump's own mismatch
    assert np.max(np.abs(run.error)) < 0.5e-12
    assert run.summary["assertion_failures"] == 0


@pytest.mark.parametrize("r_word, allowed", [(-20, 0.03), (-19, 0.07)])
def test_phase_step_agrees_with_the_linear_model(model, r_word, allowed):
    step = 100e-12
    run, linear = locked_run(model, r_word, step, 1.2e-6, f"step_{r_word}")
    kernel = np.ones(5) / 5
    difference = np.convolve(run.error, kernel, "valid") - np.convolve(linear, kernel, "valid")
    assert np.max(np.abs(difference)) < allowed * step
    # the delayed reference leaves FB early, and the loop pulls it back
    assert np.mean(run.error[:5]) < -0.9 * step
    assert abs(np.mean(run.error[-25:])) < 0.05 * step


def test_garbled_parameter_file_stops_the_model(model):
    _, path, folder = model
    bad = folder / "bad.txt"
    bad.write_text(path.read_text().replace("ring 7 3", "ring 7 2"))
    with pytest.raises(sim.ModelError):
        sim.run_loop(bad, folder / "bad", 16, 8, 0.35, 20e-9)


def test_preset_pulls_the_filter_through_its_source_resistance(model):
    params, path, folder = model
    sel, start, band = 2, 0.2, 16
    run = sim.run_loop(path, folder / "preset", band, 8, start, 400e-9, edges=(0, 400e-9), preset=sel)
    edges = run.edges + run.origin

    # the filter's own equations with the tap behind its resistance on C1
    g1, g3, gs = 1 / params.r1, 1 / params.r3, 1 / params.preset_resistance[sel]
    conductance = np.array([[g1 + gs, -g1, 0], [-g1, g1 + g3, -g3], [0, -g3, g3]])
    capacitance = np.array([params.c1, params.c2, params.c3])
    rate = -conductance / capacitance[:, None]
    drive = np.array([gs * params.preset_tap[sel] / params.c1, 0, 0])
    final = np.linalg.solve(rate, -drive)
    values, vectors = np.linalg.eig(rate)
    weights = np.linalg.solve(vectors, np.full(3, start) - final)

    def vctrl(t):
        return final[2] + np.real(vectors[2] @ (weights * np.exp(values * t)))

    for t in (60e-9, 150e-9, 350e-9):
        near = edges[(edges > t - 2e-9) & (edges < t + 2e-9)]
        measured = (near.size - 1) / (near[-1] - near[0])
        assert measured == pytest.approx(params.ring_frequency(band, vctrl(t)), rel=2e-4)
    assert vctrl(350e-9) - start > 0.5 * (params.preset_tap[sel] - start)


def test_testbench_results_garbled_fail(tmp_path):
    summary = tmp_path / "loop.summary"
    summary.write_text("origin 35600.0\nresets 12\n")
    with pytest.raises(sim.ModelError):
        sim.read_summary(summary)
    summary.write_text("origin 35600.0\nresets twelve\ndone 1\n")
    with pytest.raises(sim.ModelError):
        sim.read_summary(summary)
    with pytest.raises(sim.ModelError):
        sim.read_summary(tmp_path / "missing.summary")
    summary.write_text("origin 35600.0\ndone 1\n")
    assert sim.read_summary(summary)["origin"] == 35600.0


# the sweep through the logic's registers

def settling_trace(f_target, step, tau, stop=12e-6, pattern=0.0):
    """Output phase at each REF edge after a write, the frequency settling from F_TARGET*(1+STEP).

    PATTERN (cycles) adds an EBRM-like phase pattern that repeats every five edges.
    """
    times = np.arange(1, int(stop / PERIOD)) * PERIOD
    excess = step * tau * (1 - np.exp(-times / tau))
    phases = f_target * (times + excess) + pattern * np.tile([0, 0.3, -0.2, 0.1, -0.2], times.size)[:times.size]
    return times, phases


def setting(r, band, trim, vctrl=0.35, locked=True, reopened=False, band_before=None, index=0, last_open=None):
    if reopened and last_open is None:
        last_open = 3e-6
    return {"index": index, "r": r, "band_before": band if band_before is None else band_before,
            "band": band, "trim": trim, "status": 0x803, "locked": int(locked), "reopened": int(reopened),
            "write_time": 0.0, "lock_time": 102e-6 if locked else None, "last_open": last_open, "vctrl": vctrl}


def test_pattern_frequency_of_a_known_clock():
    times, phases = settling_trace(3.0e9, 0.0, 1e-6, stop=1e-6, pattern=0.4)
    ends, frequency = figures.pattern_frequency(times, phases)
    assert ends.size == times.size - 5
    assert np.allclose(frequency, 3.0e9, rtol=1e-12)
    _, doubled = figures.pattern_frequency(times, 2 * phases)
    assert np.allclose(doubled, 6.0e9, rtol=1e-12)


def test_pattern_frequency_rejects_garbled_traces():
    times, phases = settling_trace(3.0e9, 0.0, 1e-6, stop=1e-6)
    with pytest.raises(MeasureError):
        figures.pattern_frequency(times[:5], phases[:5])
    with pytest.raises(MeasureError):
        figures.pattern_frequency(times[::-1], phases)
    phases[7] = np.nan
    with pytest.raises(MeasureError):
        figures.pattern_frequency(times, phases)


def test_write_relock_of_a_known_settling():
    target = figures.target_frequency(5, -30)
    trace = settling_trace(target, 0.02, 0.4e-6, pattern=0.4)
    expected = 0.4e-6 * np.log(0.02 / 1e-3)
    assert figures.write_relock(setting(-30, 3, 8), trace, 100e-6) == pytest.approx(expected, abs=0.1e-6)
    slower = settling_trace(target, -0.02, 0.8e-6)
    assert figures.write_relock(setting(-30, 3, 8), slower, 100e-6) == pytest.approx(2 * expected, abs=0.1e-6)


def test_write_relock_gives_the_lock_time_after_a_late_recovery():
    target = figures.target_frequency(5, -29)
    # railed 0.033% off, inside 0.1% over the whole record, then reopened at 61 us
    times = np.arange(1, 3000) * PERIOD
    railed = times, target * 1.00033 * times
    late = setting(-29, 15, 7, reopened=True, last_open=61e-6)
    late["lock_time"] = 167e-6
    assert figures.write_relock(late, railed, 330e-6) == 167e-6
    # a loop reopened inside the record keeps the settling seen there
    trace = settling_trace(target, 0.02, 0.4e-6)
    early = setting(-29, 17, 7, reopened=True, last_open=2.5e-6)
    early["lock_time"] = 160e-6
    assert figures.write_relock(early, trace, 330e-6) == pytest.approx(0.4e-6 * np.log(20), abs=0.1e-6)


def test_write_relock_gives_the_time_allowed_without_lock():
    target = figures.target_frequency(5, -30)
    settled = settling_trace(target, 0.02, 0.4e-6)
    assert figures.write_relock(setting(-30, 3, 8, locked=False), settled, 100e-6) == 100e-6
    never = settling_trace(target, 0.02, 20e-6)
    assert figures.write_relock(setting(-30, 3, 8), never, 100e-6) == 100e-6
    with pytest.raises(MeasureError):
        figures.write_relock(setting(-30, 3, 8), None, 100e-6)


def reaching(points):
    """The synthetic set with band B reaching F (Hz) at V (volts), 40% a volt, for each (B, F, V) of POINTS."""
    params = synthetic_parameters()
    ring = params.ring.copy()
    for band, frequency, vctrl in points:
        ring[band] = frequency * (1 + 0.4 * (params.ring_vctrl - vctrl))
    return replace(params, ring=ring)


# bands in use before each write, and where each reaches that write's target
JUDGED_TABLE = [(3, 3.1e9, 0.45), (4, 3.2e9, 0.47), (5, 3.1e9, 0.30), (6, 3.0e9, 0.47), (7, 2.9e9, 0.27),
                (11, 3.2e9, 0.35), (12, 3.0e9, 0.35), (13, 2.9e9, 0.35), (14, 2.7e9, 0.35)]


def test_judged_writes_of_a_known_table_up_and_down():
    params = reaching(JUDGED_TABLE)
    # the band after each write would give the opposite answer
    settings = [setting(-25, 3, 8),
                setting(-26, 20, 8, band_before=3),
                setting(-27, 11, 8, band_before=4),
                setting(-26, 20, 8, band_before=5),
                setting(-25, 12, 8, band_before=6),
                setting(-24, 13, 8, band_before=7),
                setting(-22, 14, 8, band_before=14),
                setting(-22, 14, 8, band_before=14),
                setting(-43, 3, 8, band_before=14)]
    assert figures.judged_band_writes(params, settings) == [1, 3]
    assert figures.judged_band_writes(params, settings[:1]) == []
    assert figures.full_range_writes(settings) == []

    # down writes first, then up
    settings = [setting(-27, 11, 8),
                setting(-26, 20, 8, band_before=5),
                setting(-25, 12, 8, band_before=6),
                setting(-26, 20, 8, band_before=3),
                setting(-27, 11, 8, band_before=4)]
    assert figures.judged_band_writes(params, settings) == [1, 3]


def test_judged_writes_refuse_a_garbled_table():
    settings = [setting(-25, 3, 8), setting(-26, 3, 8, band_before=3)]
    params = reaching(JUDGED_TABLE)
    falling = params.ring.copy()
    falling[3] = falling[3, ::-1]
    with pytest.raises(MeasureError):
        figures.judged_band_writes(replace(params, ring=falling), settings)
    with pytest.raises(MeasureError):
        figures.judged_band_writes(None, settings)
    with pytest.raises(MeasureError):
        figures.judged_band_writes(params, [setting(-25, 3, 8), setting(-26, 3, 8, band_before=32)])


def test_keep_window_moves_with_the_taps():
    from dawrim import setting as logic

    # every band c (1 + 0.4 o - 0.2 o^2), o = VCTRL - 0.35 V: the secant over taps at 0.25 and 0.45 V
    # is 0.4 c a volt, so a linear prediction x lies at o = 1 - sqrt(1 - 2 x); the synthetic set
    # takes the typical curve, whose keep bins are -18 and 26 of 5 mV
    params = synthetic_parameters()
    assert logic.curve_of(params) == 1
    assert logic.keep_bins()[1] == (-18, 26)
    expected = tuple(0.35 + 1 - np.sqrt(1 - 2 * 0.005 * k) for k in (-18, 26))
    assert figures.keep_window(params, 3) == pytest.approx(expected, abs=1e-6)
    assert figures.judged_window(params, 3) == pytest.approx((expected[0] + 0.02, expected[1] - 0.02), abs=1e-6)

    # taps of a 0.665 V supply are 0.19 V apart, which the logic takes as 0.2 V
    low = replace(params, preset_tap=[0.2375, 0.3325, 0.4275, 0.4275])

    def shape(v):
        o = v - 0.35
        return 1 + 0.4 * o - 0.2 * o ** 2

    secant = (shape(0.4275) - shape(0.2375)) / 0.2
    bins = logic.keep_bins()[logic.curve_of(low)]
    for v, k in zip(figures.keep_window(low, 3), bins):
        assert (shape(v) - shape(0.3325)) / secant == pytest.approx(0.005 * k, abs=1e-6)
    assert figures.keep_window(low, 3)[0] < expected[0]

    # a band that does not reach its window is refused
    with pytest.raises(MeasureError):
        figures.keep_window(params, 3, (-18, 200))


def test_judged_writes_follow_the_taps():
    # band 3 reaches the write's target at 0.45 V and band 7 at 0.27 V: band 3 is judged at nominal
    # taps (0.28 to 0.46 V) and not at taps of a 0.665 V supply (0.2375 to 0.4275 V, judged from
    # about 0.262 to 0.442 V), band 7 the other way round
    params = reaching(JUDGED_TABLE)
    settings = [setting(-25, 3, 8), setting(-26, 20, 8, band_before=3), setting(-43, 7, 8, band_before=20),
                setting(-25, 7, 8, band_before=7), setting(-24, 13, 8, band_before=7)]
    assert figures.judged_band_writes(params, settings) == [1]
    low = replace(params, preset_tap=[0.2375, 0.3325, 0.4275, 0.4275])
    assert figures.judged_band_writes(low, settings) == [4]


def test_full_range_writes_both_ways():
    settings = [setting(-19, 20, 8), setting(-43, 3, 8, band_before=20), setting(-42, 3, 8),
                setting(-43, 3, 8), setting(-19, 20, 8, band_before=3)]
    assert figures.full_range_writes(settings) == [1, 4]


def sweep_run(settings, traces=None, edges=None):
    return sim.SweepRun(settings=settings, traces=traces or {}, edges=edges or {}, summary={"done": 1})


def test_relock_figure_takes_the_worst_in_either_order():
    def trace(r, tau):
        return settling_trace(figures.target_frequency(5, r), 0.02, tau)

    settings = [setting(-19, 20, 8), setting(-20, 20, 8), setting(-21, 20, 8)]
    forward = figures.relock_figure(sweep_run(settings, {1: trace(-20, 0.2e-6), 2: trace(-21, 0.5e-6)}),
                                    [1, 2], 100e-6, "writes")
    backward = figures.relock_figure(sweep_run(settings, {1: trace(-20, 0.5e-6), 2: trace(-21, 0.2e-6)}),
                                     [1, 2], 100e-6, "writes")
    assert forward == pytest.approx(0.5e-6 * np.log(20), abs=0.1e-6)
    assert backward == forward
    with pytest.raises(MeasureError):
        figures.relock_figure(sweep_run(settings), [], 100e-6, "writes")


def test_bandwidth_figures_in_either_order():
    params = synthetic_parameters()
    band = int(np.argmin(np.abs(params.ring[:, 1] - 2.4e9)))
    vctrl = params.rest_voltage(band, 2.4e9)
    low = setting(-19, band, 2, vctrl)
    high = setting(-19, band, 15, vctrl)
    narrow, _ = figures.loop_figures(params, band, 2, 5, -19, vctrl)
    wide, peaking = figures.loop_figures(params, band, 15, 5, -19, vctrl)
    assert figures.bandwidth_figures(params, [low, high])[:2] == (narrow, wide)
    assert figures.bandwidth_figures(params, [high, low])[:2] == (narrow, wide)
    assert figures.bandwidth_figures(params, [high, low])[2] >= peaking
    with pytest.raises(MeasureError):
        figures.bandwidth_figures(params, [])


def test_spur_figure_over_fractional_settings_only():
    settings = [setting(-19, 20, 8), setting(-20, 20, 8), setting(-21, 18, 8)]
    strong, weak = modulated_edges(2.4e9, 0.02), modulated_edges(2.4e9, 0.002)
    loud_integer = {0: weak, 1: modulated_edges(2.5e9, 0.2), 2: strong}
    assert figures.spur_figure(sweep_run(settings, edges=loud_integer)) == pytest.approx(-40.0, abs=0.05)
    swapped = {0: strong, 1: weak, 2: weak}
    assert figures.spur_figure(sweep_run(settings, edges=swapped)) == pytest.approx(-40.0, abs=0.05)
    with pytest.raises(MeasureError):
        figures.spur_figure(sweep_run(settings, edges={0: weak, 1: weak}))
    with pytest.raises(MeasureError):
        figures.spur_figure(sweep_run(settings[1:2], edges={0: weak}))


def test_bench_prints_the_judged_count_and_keeps_reopened_writes(tmp_path, capsys):
    path = reaching(JUDGED_TABLE).write(tmp_path / "params.txt")

    def trace(r, tau):
        return settling_trace(figures.target_frequency(5, r), 0.02, tau)

    settings = [setting(-25, 3, 8),
                setting(-26, 3, 8, band_before=3),
                setting(-27, 11, 8, band_before=4, reopened=True),
                setting(-26, 20, 8, band_before=5, reopened=True)]
    # the judged write that reopened its loop is the slow one, and it sets the row
    traces = {1: trace(-26, 0.3e-6), 2: trace(-27, 2e-6), 3: trace(-26, 1e-6)}
    model_bench.band_relock(sweep_run(settings, traces), path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["relock_band_writes"] == "2"
    assert float(printed["relock_band_us"]) == pytest.approx(1e-6 * np.log(20) * 1e6, abs=0.1)

    # none judged: the count is printed and the row fails
    with pytest.raises(MeasureError, match="no 100 MHz write"):
        model_bench.band_relock(sweep_run(settings[1:3], traces), path)
    assert capsys.readouterr().out.strip() == "relock_band_writes = 0"


def test_bench_fails_without_a_readable_table(tmp_path, capsys):
    settings = [setting(-25, 3, 8), setting(-26, 3, 8, band_before=3)]
    run = sweep_run(settings, {1: settling_trace(figures.target_frequency(5, -26), 0.02, 0.3e-6)})
    with pytest.raises(MeasureError):
        model_bench.band_relock(run, tmp_path / "missing.txt")
    path = reaching(JUDGED_TABLE).write(tmp_path / "params.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("ring 3 ")))
    with pytest.raises(MeasureError):
        model_bench.band_relock(run, garbled)
    assert "relock_band" not in capsys.readouterr().out


def write_sweep(prefix, settings_text, summary="calibrated 573900000.0\nassertion_failures 0\ndone 1\n"):
    prefix.with_suffix(".settings").write_text(settings_text)
    prefix.with_suffix(".trace").write_text("1 4000.0 9.6\n1 8000.0 19.2\n")
    prefix.with_suffix(".edges").write_text("0 0.0\n0 416.6667\n1 0.0\n")
    prefix.with_suffix(".summary").write_text(summary)


def test_sweep_files_read_and_garbled_fail(tmp_path):
    prefix = tmp_path / "sweep"
    rows = ("0 -19 0 24 5 2051 1 0 40302.0 595000000.0 -1.0 0.3687\n"
            "1 -20 24 23 5 2051 1 1 600000000.0 105570000.0 2700000.0 0.40\n")
    write_sweep(prefix, rows)
    run = sim.read_sweep(prefix, 2)
    assert run.settings[1]["r"] == -20 and run.settings[1]["band"] == 23
    assert run.settings[1]["lock_time"] == pytest.approx(105.57e-6)
    assert run.settings[1]["last_open"] == pytest.approx(2.7e-6)
    assert run.settings[0]["last_open"] is None
    assert run.traces[1][0] == pytest.approx([4e-9, 8e-9])
    assert run.edges[0] == pytest.approx([0.0, 416.6667e-12])
    with pytest.raises(sim.ModelError):
        sim.read_sweep(prefix, 3)
    write_sweep(prefix, rows.replace(" 0.40\n", "\n"))
    with pytest.raises(sim.ModelError):
        sim.read_sweep(prefix, 2)
    write_sweep(prefix, rows, summary="assertion_failures 0\n")
    with pytest.raises(sim.ModelError):
        sim.read_sweep(prefix, 2)

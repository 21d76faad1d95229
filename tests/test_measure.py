import numpy as np
import pytest

from dawrim import measure
from dawrim.measure import MeasureError
from tools import compare_runs


def square(freq, stop, phase=0.0, step=1e-12, vdd=0.7):
    t = np.arange(0, stop, step)
    v = np.where(((t - phase) * freq) % 1.0 < 0.5, vdd, 0.0)
    return t, v


def test_edge_times_known_frequency():
    t, v = square(2.4e9, 5e-9, phase=0.1e-9)
    rising = measure.edge_times(t, v, 0.35)
    falling = measure.edge_times(t, v, 0.35, rising=False)
    assert np.allclose(np.diff(rising), 1 / 2.4e9, atol=1.5e-12)
    # falling edges sit half a period after rising ones
    assert falling[0] - rising[0] == pytest.approx(0.5 / 2.4e9, abs=2e-12)
    assert abs(measure.mean_frequency(rising, 0, 5e-9) / 2.4e9 - 1) < 1e-3


def test_edge_interpolation_is_linear():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.0, 1.0])
    assert measure.edge_times(t, v, 0.25)[0] == pytest.approx(1.25)
    assert measure.edge_times(t, 1 - v, 0.25, rising=False)[0] == pytest.approx(1.75)
    assert measure.edge_times(t, 1 - v, 0.25).size == 0


def test_mean_frequency_needs_two_edges():
    with pytest.raises(MeasureError):
        measure.mean_frequency([1e-9], 0, 2e-9)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        measure.edge_times([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.edge_times([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.edge_times([], [], 0.5)
    with pytest.raises(MeasureError):
        measure.edge_times([0, 1, 2], [0, 1], 0.5)


def test_pair_errors_sign_and_slip():
    ref = np.arange(10) * 4e-9
    fb = ref + 30e-12
    assert np.allclose(measure.pair_errors(ref, fb), 30e-12)
    assert np.allclose(measure.pair_errors(ref, ref - 20e-12), -20e-12)
    # a missing feedback edge leaves a reference edge 4 ns from the nearest one
    with pytest.raises(MeasureError):
        measure.pair_errors(ref, np.delete(fb, 5)[:3])


def lock_case(step, settle_tau, offset=0.0, f_out=2.4e9, pattern=None):
    ref = np.arange(0, 150e-9, 4e-9)
    error = np.full(ref.size, offset)
    after = ref >= 20e-9
    error[after] += -step * np.exp(-(ref[after] - 20e-9) / settle_tau)
    if pattern is not None:
        error += np.resize(pattern, ref.size)
    fb = ref + error
    out = np.arange(0, 150e-9, 1 / f_out)
    return measure.lock_figures(ref, fb, out, 2.4e9, 20e-9, 110e-9, 150e-9)


def test_lock_figures_settled_loop_passes():
    figures = lock_case(100e-12, 10e-9, pattern=[0, 80e-12, 160e-12, 240e-12, 320e-12])
    assert abs(figures["freq_error_pct"]) < 1e-6
    assert figures["phase_error_ps"] < 1.0


def test_lock_figures_with_a_step_judge_the_hold_window_alone():
    # no pump: the step stays whole and the hold window is flat, which is left to the frequency row
    figures = lock_case(100e-12, 1.0)
    assert figures["phase_error_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["error"].size == 38 and figures["error"][-1] == pytest.approx(-100e-12, rel=1e-6)


def test_lock_figures_slow_loop_spread():
    # tau 100 ns from 20 ns: the two blocks of the window 110 to 150 ns, edges 112 to 148 ns
    figures = lock_case(100e-12, 100e-9)
    times = np.arange(112e-9, 150e-9, 4e-9)
    means = (-100 * np.exp(-(times - 20e-9) / 100e-9)).reshape(2, 5).mean(axis=1)
    assert figures["phase_error_ps"] == pytest.approx(means[1] - means[0], rel=1e-9)
    assert 6 < figures["phase_error_ps"] < 7.5


def test_lock_figures_frequency_error_sign():
    high = lock_case(0, 1.0, f_out=2.4024e9)
    low = lock_case(0, 1.0, f_out=2.3976e9)
    assert high["freq_error_pct"] == pytest.approx(0.1, rel=0.01)
    assert low["freq_error_pct"] == pytest.approx(-0.1, rel=0.01)


def test_lock_figures_with_a_step_fail_a_slip_before_the_hold_window():
    ref = np.arange(0, 150e-9, 4e-9)
    out = np.arange(0, 150e-9, 1 / 2.4e9)
    fb = ref + 30e-12
    fb[5:12] = ref[5:12] + np.linspace(0.5e-9, 3.5e-9, 7)
    fb = np.delete(fb, 9)
    with pytest.raises(MeasureError):
        measure.lock_figures(ref, fb, out, 2.4e9, 10e-9, 110e-9, 150e-9)
    # the same run judged without a step pairs the hold window's edges alone
    assert measure.lock_figures(ref, fb, out, 2.4e9, None, 110e-9, 150e-9)["phase_error_ps"] < 1e-6


def settling_case(hold_means, f_out=3.6e9, slip=True):
    """A run without a step: FB slips a cycle early on, then each five-cycle block of the last 40
    REF edges carries one of HOLD_MEANS on top of a pattern."""
    ref = np.arange(0, 400e-9, 4e-9)
    fb = ref + 80e-12 + np.resize([0, 70e-12, -40e-12, 110e-12, -140e-12], ref.size)
    fb[-40:] += np.repeat(hold_means, 5)
    if slip:
        fb[:20] = ref[:20] + np.linspace(0, 3.9e-9, 20)
    out = np.arange(0, 400e-9, 1 / f_out)
    return measure.lock_figures(ref, fb, out, 3.6e9, None, ref[-40] - 2e-9, 400e-9)


def test_lock_figures_without_a_step_judge_the_hold_window_alone():
    means = np.array([0, 10, -6, 3, 0, 2, 0, 1]) * 1e-12
    figures = settling_case(means)
    assert figures["phase_error_ps"] == pytest.approx(16, abs=1e-6)
    assert figures["ref"].size == 40 and figures["error"].size == 40
    assert abs(figures["freq_error_pct"]) < 1e-6
    # the spread, whichever way round the blocks come
    assert settling_case(means[::-1])["phase_error_ps"] == pytest.approx(16, abs=1e-6)
    assert settling_case(-means)["phase_error_ps"] == pytest.approx(16, abs=1e-6)


def test_lock_figures_without_a_step_keep_the_frequency_sign():
    high = settling_case(np.zeros(8), f_out=3.6036e9)
    low = settling_case(np.zeros(8), f_out=3.5964e9)
    assert high["freq_error_pct"] == pytest.approx(0.1, rel=0.01)
    assert low["freq_error_pct"] == pytest.approx(-0.1, rel=0.01)


def test_lock_figures_without_a_step_fail_a_slip_in_the_hold_window():
    ref = np.arange(0, 400e-9, 4e-9)
    fb = ref + 30e-12
    fb[-10:] = ref[-10:] + np.linspace(0, 3.9e-9, 10)
    out = np.arange(0, 400e-9, 1 / 3.6e9)
    with pytest.raises(MeasureError):
        measure.lock_figures(ref, fb, out, 3.6e9, None, ref[-40] - 2e-9, 400e-9)
    with pytest.raises(MeasureError):
        measure.lock_figures(ref, ref, out, 3.6e9, None, ref[-8] - 2e-9, 400e-9)
    garbled = ref + 30e-12
    garbled[-3] = np.nan
    with pytest.raises(MeasureError):
        measure.lock_figures(ref, garbled, out, 3.6e9, None, ref[-40] - 2e-9, 400e-9)


def test_phase_edges_of_a_known_phase():
    t = np.linspace(0, 10e-9, 1001)
    edges = measure.phase_edges(t, 3.6e9 * t - 0.25)
    assert edges[0] == pytest.approx(0.25 / 3.6e9)
    assert np.allclose(np.diff(edges), 1 / 3.6e9)
    assert edges.size == 36
    # a phase that bends: twice the frequency in the second half
    phase = np.where(t < 5e-9, 1e9 * t, 5 + 2e9 * (t - 5e-9))
    edges = measure.phase_edges(t, phase)
    assert np.allclose(np.diff(edges[:5]), 1e-9) and np.allclose(np.diff(edges[-5:]), 0.5e-9)


def test_phase_edges_refuse_a_garbled_phase():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.phase_edges(t, -3.6e9 * t)
    with pytest.raises(MeasureError):
        measure.phase_edges(t, np.where(t > 0.5e-9, np.nan, t * 1e9))
    with pytest.raises(MeasureError):
        measure.phase_edges(t[:5], t * 1e9)
    with pytest.raises(MeasureError):
        measure.phase_edges(t, np.zeros(t.size))


def test_phase_edges_pass_over_a_repeated_point():
    t = np.array([0.0, 1.0, 1.0, 2.0, 3.0]) * 1e-9
    edges = measure.phase_edges(t, np.array([0.2, 1.2, 1.2, 2.2, 3.2]))
    assert np.allclose(edges, np.array([0.8, 1.8, 2.8]) * 1e-9)


def test_block_means_drop_partial_block():
    assert np.allclose(measure.block_means([1, 2, 3, 4, 5, 6, 7], 3), [2, 5])


def step_case(run_means, model_means):
    """Traces whose five-cycle sliding means from the step at edge 5 follow RUN_MEANS and
    MODEL_MEANS, one value a block, with flat blocks so that every sliding mean is known."""
    ref = np.arange(5 + 5 * len(run_means)) * 4e-9
    pattern = np.resize([0, 30e-12, -20e-12, 10e-12, -20e-12], ref.size)
    run = pattern + np.concatenate((np.zeros(5), np.repeat(run_means, 5)))
    model = pattern + np.concatenate((np.zeros(5), np.repeat(model_means, 5)))
    return ref, run, model


def test_step_error_is_relative_to_the_run_own_correction():
    # the run recovers 30 ps after the step; the model is 6 ps off at one block
    ref, run, model = step_case(np.array([-50, -40, -30, -20]) * 1e-12, np.array([-50, -34, -30, -20]) * 1e-12)
    step_at = ref[5] - 2e-9
    assert measure.step_correction(ref, run, step_at, 1) == pytest.approx(30e-12)
    assert measure.step_error_pct(ref, run, model, 50e-12, step_at, 1) == pytest.approx(20)
    assert measure.step_error_pct(ref, run, model, -50e-12, step_at, 1) == pytest.approx(20)
    # the same 6 ps against a run that corrects 60 ps
    ref, run, model = step_case(np.array([-80, -60, -40, -20]) * 1e-12, np.array([-80, -54, -40, -20]) * 1e-12)
    assert measure.step_error_pct(ref, run, model, 50e-12, step_at, 1) == pytest.approx(10)


def test_step_error_picks_the_worst_either_order():
    run = np.array([-50, -40, -30, -20, -25]) * 1e-12
    for late, early in ((6e-12, -3e-12), (-3e-12, 6e-12), (3e-12, -6e-12)):
        ref, run_trace, model = step_case(run, run + np.array([0, late, 0, early, 0]))
        assert measure.step_error_pct(ref, run_trace, model, 50e-12, ref[5] - 2e-9, 1) == pytest.approx(20)
        assert measure.step_error_pct(ref, model, model, 50e-12, ref[5] - 2e-9, 1) == 0


def test_step_correction_takes_the_largest_departure_either_way():
    _, up, _ = step_case(np.array([-50, -20, -65, -40]) * 1e-12, np.zeros(4))
    ref, down, _ = step_case(np.array([-50, -65, -20, -40]) * 1e-12, np.zeros(4))
    assert measure.step_correction(ref, up, ref[5] - 2e-9, 1) == pytest.approx(30e-12)
    assert measure.step_correction(ref, down, ref[5] - 2e-9, 1) == pytest.approx(30e-12)
    _, sinking, _ = step_case(np.array([-50, -60, -90, -70]) * 1e-12, np.zeros(4))
    assert measure.step_correction(ref, sinking, ref[5] - 2e-9, 1) == pytest.approx(-40e-12)


def test_step_error_fails_a_run_that_does_not_correct():
    # 4 ps of correction against a 50 ps step
    ref, run, model = step_case(np.array([-50, -48, -46, -47]) * 1e-12, np.array([-50, -30, -20, -10]) * 1e-12)
    with pytest.raises(MeasureError, match="tenth"):
        measure.step_error_pct(ref, run, model, 50e-12, ref[5] - 2e-9, 1)
    assert measure.step_error_pct(ref, run, model, 30e-12, ref[5] - 2e-9, 1) > 100


def test_step_error_rejects_bad_input():
    ref, run, model = step_case(np.array([-50, -40, -30, -20]) * 1e-12, np.array([-50, -34, -30, -20]) * 1e-12)
    step_at = ref[5] - 2e-9
    with pytest.raises(MeasureError):
        measure.step_error_pct(ref, run, model[:-1], 50e-12, step_at, 1)
    with pytest.raises(MeasureError):
        measure.step_error_pct(ref, run, model, 0.0, step_at, 1)
    with pytest.raises(MeasureError):
        measure.step_error_pct(ref, run, model, np.nan, step_at, 1)
    garbled = model.copy()
    garbled[12] = np.nan
    with pytest.raises(MeasureError):
        measure.step_error_pct(ref, run, garbled, 50e-12, step_at, 1)
    with pytest.raises(MeasureError):
        measure.step_correction(ref, garbled, step_at, 1)
    # too few edges after the step for one five-cycle mean
    with pytest.raises(MeasureError):
        measure.step_error_pct(ref, run, model, 50e-12, ref[-4], 1)


def test_compare_runs_known_difference():
    ref = np.arange(20) * 4e-9
    base = np.zeros(20)
    other = base.copy()
    other[10] = 10e-12  # one edge 10 ps off moves a five-cycle mean by 2 ps
    assert compare_runs.difference_ps((ref, base), (ref, other), 1.0) == pytest.approx(2.0)
    assert compare_runs.difference_ps((ref, other), (ref, base), 1.0) == pytest.approx(2.0)
    # a run cut short is compared up to the stop only
    assert compare_runs.difference_ps((ref, base), (ref[:15], other[:15]), 56e-9) == pytest.approx(2.0)


def test_compare_runs_rejects_other_edges():
    ref = np.arange(20) * 4e-9
    with pytest.raises(MeasureError):
        compare_runs.difference_ps((ref, np.zeros(20)), (ref + 1e-9, np.zeros(20)), 1.0)


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst([3.0, -2.0]) == 3.0
    assert measure.worst([-2.0, 3.0]) == 3.0
    with pytest.raises(MeasureError):
        measure.worst([])


def test_window_mean_of_a_ramp():
    t = np.linspace(0.0, 10e-9, 11)
    v = t * 1e9
    assert measure.window_mean(t, v, 2e-9, 6e-9) == pytest.approx(4.0)
    assert measure.window_mean(t, np.full_like(t, 2e-4), 0, 10e-9) == pytest.approx(2e-4)


def test_window_mean_weights_by_time():
    # uneven samples: a step from 1 to 3 at 1 ns, held to 4 ns
    t = np.array([0.0, 1e-9, 1.001e-9, 4e-9])
    v = np.array([1.0, 1.0, 3.0, 3.0])
    assert measure.window_mean(t, v, 0.0, 4e-9) == pytest.approx(2.5, rel=1e-3)


def test_window_mean_rejects_bad_input():
    t = np.linspace(0.0, 1e-9, 5)
    with pytest.raises(MeasureError):
        measure.window_mean(t, np.ones(4), 0.0, 1e-9)
    with pytest.raises(MeasureError):
        measure.window_mean(t, np.ones(5), 0.0, 2e-9)
    with pytest.raises(MeasureError):
        measure.window_mean(t, np.ones(5), 0.5e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.window_mean(t, np.array([1, 1, np.nan, 1, 1.0]), 0.0, 1e-9)


def test_cycle_means_take_frequency_and_level_over_the_same_cycles():
    edges = 1e-9 + np.arange(20) / 2.4e9
    t = np.linspace(0.0, 12e-9, 1201)
    ramp = 0.3 + 1e6 * t
    frequency, level = measure.cycle_means(t, ramp, edges, 2e-9, 6e-9)
    inside = edges[(edges >= 2e-9) & (edges <= 6e-9)]
    assert frequency == pytest.approx(2.4e9, rel=1e-9)
    # the ramp's mean over the cycles, not over the window asked for
    assert level == pytest.approx(0.3 + 1e6 * 0.5 * (inside[0] + inside[-1]), rel=1e-9)
    assert level != pytest.approx(0.3 + 1e6 * 4e-9, rel=1e-6)
    frequency, _ = measure.cycle_means(t, ramp, 1e-9 + np.arange(20) / 1.2e9, 2e-9, 10e-9)
    assert frequency == pytest.approx(1.2e9, rel=1e-9)


def test_cycle_means_reject_short_or_garbled_input():
    t = np.linspace(0.0, 12e-9, 1201)
    with pytest.raises(MeasureError):
        measure.cycle_means(t, np.zeros_like(t), [3e-9], 2e-9, 6e-9)
    with pytest.raises(MeasureError):
        measure.cycle_means(t, np.full_like(t, np.nan), [3e-9, 4e-9], 2e-9, 6e-9)
    with pytest.raises(MeasureError):
        measure.cycle_means(t, np.zeros_like(t), [3e-9, 14e-9, 15e-9], 2e-9, 16e-9)


def test_pattern_phase_finds_shift_and_offset():
    pattern = np.array([0.0, 80e-12, -120e-12, 40e-12, 0.0])
    index = np.arange(7)
    for shift in range(5):
        measured = pattern[(index + shift) % 5] + 12e-12
        found, offset, spread = measure.pattern_phase(measured, pattern)
        assert found == shift
        assert offset == pytest.approx(12e-12)
        assert spread == pytest.approx(0, abs=1e-18)
    # a sign error is not lined up by any shift
    _, _, spread = measure.pattern_phase(-pattern, pattern)
    assert spread > 100e-12


def test_pattern_phase_prefers_the_closer_shift_in_either_order():
    pattern = np.array([0.0, 100e-12, 0.0, 0.0, 0.0])
    near = np.array([0.0, 0.0, 90e-12, 0.0, 0.0])
    assert measure.pattern_phase(near, pattern)[0] == 4
    assert measure.pattern_phase(near[::-1], pattern[::-1])[0] == 1


def test_pattern_phase_rejects_short_or_garbled_input():
    with pytest.raises(MeasureError):
        measure.pattern_phase([1e-12, 2e-12], np.zeros(5))
    with pytest.raises(MeasureError):
        measure.pattern_phase([0, 0, np.nan, 0, 0], np.zeros(5))


def test_at_edges_takes_the_nearest_event():
    ref = np.arange(6) * 4e-9
    events = np.array([0.1e-9, 4.05e-9, 11.9e-9, 20.2e-9])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    found = measure.at_edges(ref, events, values, 1e-9)
    assert np.array_equal(np.isnan(found), [False, False, True, False, True, False])
    assert found[[0, 1, 3, 5]] == pytest.approx([1.0, 2.0, 3.0, 4.0])
    assert np.all(np.isnan(measure.at_edges(ref, [], [], 1e-9)))


def test_at_edges_rejects_garbled_events():
    ref = np.arange(6) * 4e-9
    with pytest.raises(MeasureError):
        measure.at_edges(ref, [4e-9, 0.0], [1.0, 2.0], 1e-9)
    with pytest.raises(MeasureError):
        measure.at_edges(ref, [0.0, 4e-9], [1.0], 1e-9)
    with pytest.raises(MeasureError):
        measure.at_edges(ref, [0.0, np.nan], [1.0, 2.0], 1e-9)

"""Edge times and lock figures from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time axis is not monotonic")
    return t, v


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasureError("no values to judge")
    return float(values[np.argmax(np.abs(values))])


def window_mean(t, v, start, stop):
    """Time-weighted mean of V over [start, stop], by the trapezoid rule."""
    t, v = _checked(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - start))


def edge_times(t, v, threshold, rising=True):
    """Interpolated times at which V crosses THRESHOLD in one direction."""
    t, v = _checked(t, v)
    above = v >= threshold
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    frac = (threshold - v0) / (v1 - v0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def mean_frequency(edges, start, stop):
    """Mean frequency of the edges inside [start, stop], from first to last."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two edges between {start:g} and {stop:g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def pair_errors(ref_edges, fb_edges):
    """Time error FB - REF for each REF edge, pairing every REF edge with the nearest FB edge.

    Positive means FB lags REF. A REF edge with no FB edge within half a
    reference period on either side is an error: the loop has slipped.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < 2 or fb.size < 1:
        raise MeasureError("too few edges to pair")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise MeasureError("edge times hold NaN")
    period = np.median(np.diff(ref))
    pos = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1) if fb.size > 1 else np.zeros(ref.size, int)
    left = fb[pos - 1] if fb.size > 1 else fb[pos]
    right = fb[pos] if fb.size > 1 else fb[pos]
    nearest = np.where(np.abs(left - ref) <= np.abs(right - ref), left, right)
    error = nearest - ref
    if np.any(np.abs(error) > period / 2):
        raise MeasureError("a reference edge has no feedback edge within half a period")
    return error


def block_means(values, size):
    """Means of consecutive, non-overlapping blocks of SIZE values (a partial block is dropped)."""
    values = np.asarray(values, dtype=float)
    count = values.size // size
    if count < 1:
        raise MeasureError(f"fewer than {size} values for one block")
    return values[: count * size].reshape(count, size).mean(axis=1)


def lock_figures(ref_edges, fb_edges, out_edges, f_target, step_time, hold_start, hold_stop,
                 pattern=5):
    """Frequency error, phase error and the phase-error trace of a loop run.

    freq_error_pct: mean output frequency over the hold window against F_TARGET.
    phase_error_ps: the peak-to-peak of the five-cycle means of the PFD time
    error inside the hold window. With a STEP_TIME every REF edge of the run is
    paired, so a slip anywhere fails, and the trace serves the comparison with
    a model. A run without a step (STEP_TIME None) pairs only the REF edges of
    the hold window, so a loop may slip cycles while it acquires.
    """
    ref = np.asarray(ref_edges, dtype=float)
    if step_time is None:
        ref = ref[(ref >= hold_start) & (ref <= hold_stop)]
    error = pair_errors(ref, fb_edges)

    f_out = mean_frequency(out_edges, hold_start, hold_stop)
    freq_error_pct = 100.0 * (f_out - f_target) / f_target

    hold = error[(ref >= hold_start) & (ref <= hold_stop)]
    if hold.size < 2 * pattern:
        raise MeasureError("hold window holds fewer than two pattern periods of reference edges")
    hold_means = block_means(hold, pattern)
    spread = hold_means.max() - hold_means.min()
    return {"freq_error_pct": freq_error_pct, "phase_error_ps": 1e12 * spread, "error": error, "ref": ref}


def phase_edges(t, cycles):
    """Times at which a phase CYCLES (in cycles, rising with T) passes each whole cycle."""
    t, cycles = _checked(t, cycles)
    step = np.diff(cycles)
    if np.any(step < 0) or cycles[-1] <= cycles[0]:
        raise MeasureError("phase does not rise through the run")
    # points that a short time step left at the printed phase of the one before are dropped
    keep = np.concatenate(([True], step > 0))
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles[keep], t[keep])


def sliding_means(values, size):
    """Means of every run of SIZE consecutive values."""
    values = np.asarray(values, dtype=float)
    if values.size < size:
        raise MeasureError(f"fewer than {size} values")
    kernel = np.ones(size) / size
    return np.convolve(values, kernel, mode="valid")


def _step_traces(ref_times, traces, step_time, stop, pattern):
    """Five-cycle sliding means of each of TRACES over the REF_TIMES from STEP_TIME to STOP."""
    ref = np.asarray(ref_times, dtype=float)
    traces = [np.asarray(trace, dtype=float) for trace in traces]
    if ref.ndim != 1 or any(trace.shape != ref.shape for trace in traces):
        raise MeasureError("traces differ in length")
    if not (np.all(np.isfinite(ref)) and all(np.all(np.isfinite(trace)) for trace in traces)):
        raise MeasureError("edge times or time errors hold NaN")
    keep = (ref >= step_time) & (ref <= stop)
    if keep.sum() < pattern:
        raise MeasureError("fewer than one pattern period after the step")
    return [sliding_means(trace[keep], pattern) for trace in traces]


def step_correction(ref_times, measured, step_time, stop, pattern=5):
    """Largest departure of MEASURED's five-cycle sliding means from STEP_TIME to STOP from the first
    of them, the one that starts at the step (s, signed)."""
    means, = _step_traces(ref_times, [measured], step_time, stop, pattern)
    return worst(means - means[0])


def step_error_pct(ref_times, measured, modelled, step, step_time, stop, pattern=5):
    """Largest difference of the five-cycle sliding means of two phase-error traces from STEP_TIME
    to STOP, relative to the measured loop's own correction over the same cycles (step_correction).

    MEASURED and MODELLED are time errors at the same reference edges REF_TIMES. STEP sets only
    the floor. A correction under a tenth of it fails, because the ratio would then judge the EBRM
    pattern's residue and the run's static error rather than the loop's response.
    """
    if not (np.isfinite(step) and step != 0):
        raise MeasureError("step is zero or not a number")
    run, model = _step_traces(ref_times, [measured, modelled], step_time, stop, pattern)
    correction = np.max(np.abs(run - run[0]))
    if not correction >= abs(step) / 10:
        raise MeasureError(f"the run corrects {correction * 1e12:.2f} ps after the step, under a tenth of "
                           f"the {abs(step) * 1e12:.0f} ps step")
    return 100.0 * np.max(np.abs(run - model)) / correction


def cycle_means(t, v, edges, start, stop):
    """Mean frequency of EDGES inside [start, stop], and the time mean of V over the same cycles.

    V is averaged from the first to the last of those edges, so a ripple or a
    drift reaches both figures alike.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    frequency = mean_frequency(inside, start, stop)
    return frequency, window_mean(t, v, inside[0], inside[-1])


def pattern_phase(measured, pattern):
    """Shift k that lines PATTERN[(i + k) % P] up best with MEASURED[i], P = len(PATTERN).

    Returns k, the mean offset MEASURED[i] - PATTERN[(i + k) % P] and the
    peak-to-peak of that difference, which is what the shift is chosen by.
    """
    measured = np.asarray(measured, dtype=float)
    pattern = np.asarray(pattern, dtype=float)
    if pattern.size < 1 or measured.size < pattern.size:
        raise MeasureError("fewer measured values than one pattern period")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(pattern))):
        raise MeasureError("pattern or measured values hold NaN")
    index = np.arange(measured.size)
    spreads = []
    for k in range(pattern.size):
        spreads.append(np.ptp(measured - pattern[(index + k) % pattern.size]))
    best = int(np.argmin(spreads))
    offset = float(np.mean(measured - pattern[(index + best) % pattern.size]))
    return best, offset, float(spreads[best])


def at_edges(ref_times, event_times, values, tolerance):
    """VALUES of the event nearest each of REF_TIMES, NaN where none lies within TOLERANCE."""
    ref = np.asarray(ref_times, dtype=float)
    events = np.asarray(event_times, dtype=float)
    values = np.asarray(values, dtype=float)
    if events.shape != values.shape or events.ndim != 1:
        raise MeasureError("event times and values differ in shape")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(events))):
        raise MeasureError("edge or event times hold NaN")
    if np.any(np.diff(events) <= 0) or np.any(np.diff(ref) <= 0):
        raise MeasureError("edge or event times are not rising")
    out = np.full(ref.size, np.nan)
    if events.size == 0:
        return out
    pos = np.clip(np.searchsorted(events, ref), 1, max(events.size - 1, 1))
    left = events[pos - 1]
    right = events[np.minimum(pos, events.size - 1)]
    pick = np.where(np.abs(left - ref) <= np.abs(right - ref), pos - 1, np.minimum(pos, events.size - 1))
    near = np.abs(events[pick] - ref) <= tolerance
    out[near] = values[pick[near]]
    return out

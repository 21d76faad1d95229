"""Relock time, fractional spur and loop figures of the model bench."""

import numpy as np

from dawrim.measure import MeasureError
from model.linear import Loop
from model.params import F_REF

SPUR = 50e6
LOCK_TOLERANCE = 1e-3


def target_frequency(s, r):
    return 2 * F_REF * (s + abs(r)) / s


def highest(values):
    """The greatest of VALUES, for a figure whose worst case is its largest value."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or a value that is not a number")
    return float(values.max())


def relock_time(ends, frequency, f_target, start, hold=10, tolerance=LOCK_TOLERANCE):
    """Time from START until the output frequency stays within TOLERANCE of F_TARGET.

    FREQUENCY holds the mean output frequency over each reference period,
    and ENDS the time at which each period ends. The loop is relocked at
    the end of the last period outside the band; at least HOLD periods
    inside it must follow.
    """
    ends = np.asarray(ends, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if ends.ndim != 1 or ends.shape != frequency.shape or ends.size < 2:
        raise MeasureError("relock needs matching period times and frequencies")
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(frequency))) or np.any(np.diff(ends) <= 0):
        raise MeasureError("period times must rise and every value be a number")
    after = ends > start
    if np.count_nonzero(after) < hold:
        raise MeasureError(f"fewer than {hold} periods after the write")
    outside = np.abs(frequency / f_target - 1) > tolerance
    late = np.nonzero(after & outside)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    if ends.size - 1 - last < hold:
        raise MeasureError("the run ends before the frequency has held in the band")
    return float(ends[last] - start)


def phase_deviation(edges):
    """Phase (rad) of each output edge against a uniform train fitted to the edges.

    The fit takes out the mean period and the start, so a constant frequency
    error does not leak into the spur.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be a rising list of at least three times")
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    return 2 * np.pi * (edges - (intercept + slope * index)) / slope


def spur_dbc(edges, spur=SPUR):
    """Level of the phase modulation at SPUR in dBc, from output edge times after lock.

    The edges are cut to a whole number of SPUR periods. For small
    modulation the spur is 20*log10(phi_peak/2).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a list of at least three times")
    periods = int(np.floor((edges[-1] - edges[0]) * spur))
    if periods < 1:
        raise MeasureError("edges span less than one spur period")
    edges = edges[edges < edges[0] + periods / spur]
    phase = phase_deviation(edges)
    component = 2 * np.mean(phase * np.exp(-2j * np.pi * spur * (edges - edges[0])))
    return float(20 * np.log10(max(np.abs(component), 1e-12) / 2))


def setting_loop(params, band, trim, s, r):
    """Linear loop of one setting, at the control voltage where the band meets the target."""
    f_target = target_frequency(s, r)
    vctrl = params.rest_voltage(band, f_target)
    return Loop(icp=params.icp(trim, vctrl), kvco=params.ring_gain(band, vctrl), r1=params.r1,
                c1=params.c1, c2=params.c2, r3=params.r3, c3=params.c3, f_ref=F_REF,
                ratio=f_target / F_REF)


def loop_figures(params, band, trim, s, r):
    """-3 dB bandwidth (Hz) and peaking (dB) of one setting."""
    return setting_loop(params, band, trim, s, r).bandwidth()

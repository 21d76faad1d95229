"""Relock time, fractional spur and loop figures of the model bench."""

import numpy as np

from dawrim import setting
from dawrim.measure import MeasureError
from model.linear import Loop
from model.params import F_REF, ParameterError

SPUR = 50e6
LOCK_TOLERANCE = 1e-3
PATTERN = 5
FULL_RANGE = 24
# The logic keeps a band while the secant between its outer taps puts the target within its curve's
# keep bins, and the writes are judged 0.02 V inside that window on the fitted ring table.
JUDGED_MARGIN = 0.02
KEEP_BIN = setting.SHAPE_BIN


class Unsettled(MeasureError):
    """The frequency had not settled when the record ended."""


def target_frequency(s, r):
    return 2 * F_REF * (s + abs(r)) / s


def highest(values):
    """The greatest of VALUES, for a figure whose worst case is its largest value."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or a value that is not a number")
    return float(values.max())


def lowest(values):
    """The least of VALUES, for a figure whose worst case is its smallest value."""
    return -highest(-np.asarray(list(values), dtype=float))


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
        raise Unsettled("the run ends before the frequency has held in the band")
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


def setting_loop(params, band, trim, s, r, vctrl=None):
    """Linear loop of one setting at VCTRL, by default where the band meets the target."""
    f_target = target_frequency(s, r)
    if vctrl is None:
        vctrl = params.rest_voltage(band, f_target)
    return Loop(icp=params.icp(trim, vctrl), kvco=params.ring_gain(band, vctrl), r1=params.r1,
                c1=params.c1, c2=params.c2, r3=params.r3, c3=params.c3, f_ref=F_REF,
                ratio=f_target / F_REF)


def loop_figures(params, band, trim, s, r, vctrl=None):
    """-3 dB bandwidth (Hz) and peaking (dB) of one setting."""
    return setting_loop(params, band, trim, s, r, vctrl).bandwidth()


# the sweep through the logic's registers

def pattern_frequency(times, phases, pattern=PATTERN):
    """Mean output frequency over each run of PATTERN reference periods, at the run's end.

    PHASES are output cycles at the reference edges TIMES. Five periods hold
    the whole EBRM pattern at S = 5, so the pattern itself does not show.
    """
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if times.ndim != 1 or times.shape != phases.shape or times.size <= pattern:
        raise MeasureError("the trace needs matching times and phases over more than one pattern")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(phases))) or np.any(np.diff(times) <= 0):
        raise MeasureError("trace times must rise and every value be a number")
    return times[pattern:], (phases[pattern:] - phases[:-pattern]) / (times[pattern:] - times[:-pattern])


def write_relock(setting, trace, allowed):
    """Relock time of one write (s), from the write.

    A write that never brought LOCKED, or whose frequency had not settled
    when its trace ended, is given ALLOWED, the time the sweep waited. A
    write whose loop was open again after the trace ended is given the time
    of its LOCKED.
    """
    if trace is None:
        raise MeasureError(f"no trace after the write of R = {setting['r']}")
    ends, frequency = pattern_frequency(*trace)
    try:
        settled = relock_time(ends, frequency, target_frequency(5, setting["r"]), 0.0)
    except Unsettled:
        return allowed
    if not setting["locked"]:
        return allowed

    # LOCKED comes at least 87 us after a write, so a late LOCKED alone does not void the settling
    # time. A loop railed in a band that falls short can hold within 0.1% over the whole record
    # and be recovered only later, so a loop opened after the record is given its LOCKED time.
    if setting["last_open"] is not None and setting["last_open"] > trace[0][-1]:
        return setting["lock_time"]
    return settled


def band_reach(params, band, low, high):
    """Frequencies (Hz) of BAND at LOW and HIGH on the fitted ring table, which must rise between them."""
    if params is None:
        raise MeasureError("no fitted ring table")
    if not 0 <= band < params.ring.shape[0]:
        raise MeasureError(f"band {band} is not in the fitted ring table")
    curve = np.array([params.ring_frequency(band, v) for v in np.linspace(low, high, 21)])
    if not np.all(np.isfinite(curve)) or np.any(np.diff(curve) <= 0):
        raise MeasureError(f"the fitted ring table of band {band} does not rise from {low} to {high} V")
    return curve[0], curve[-1]


def keep_window(params, band, bins=None):
    """Control voltages (V) between which the logic keeps BAND on the fitted ring table: where the
    secant between the corner's outer taps puts the target at the keep bins of the logic's curve."""
    if params is None:
        raise MeasureError("no fitted ring table")
    if not 0 <= band < params.ring.shape[0]:
        raise MeasureError(f"band {band} is not in the fitted ring table")
    if bins is None:
        bins = setting.keep_bins()[setting.curve_of(params)]
    f_middle, secant = setting.tap_secant(params, band)
    if not secant > 0:
        raise MeasureError(f"the fitted ring table of band {band} does not rise between the taps")
    window = []
    for k in bins:
        try:
            window.append(params.rest_voltage(band, f_middle + k * KEEP_BIN * secant))
        except ParameterError:
            raise MeasureError(f"band {band} does not reach its keep bin {k} on the fitted ring table") from None
    return tuple(window)


def judged_window(params, band, bins=None):
    """Control voltages (V) between which a write's target must be reached by BAND to be judged."""
    low, high = keep_window(params, band, bins)
    return low + JUDGED_MARGIN, high - JUDGED_MARGIN


def judged_band_writes(params, settings):
    """Indices of the 100 MHz writes, up and down, whose new target the band in use at the write
    reaches inside the judged window on the fitted ring table of PARAMS.

    The band is the one read before the write, so the logic's own choice to keep or change it has
    no say in which writes are judged.
    """
    if params is None:
        raise MeasureError("no fitted ring table")
    bins = setting.keep_bins()[setting.curve_of(params)]
    judged = []
    for k in range(1, len(settings)):
        if abs(settings[k]["r"] - settings[k - 1]["r"]) != 1:
            continue
        low, high = judged_window(params, settings[k]["band_before"], bins)
        slowest, fastest = band_reach(params, settings[k]["band_before"], low, high)
        if slowest <= target_frequency(5, settings[k]["r"]) <= fastest:
            judged.append(k)
    return judged


def full_range_writes(settings):
    """Indices of the writes from one end of the range to the other."""
    return [k for k in range(1, len(settings))
            if abs(settings[k]["r"] - settings[k - 1]["r"]) == FULL_RANGE]


def relock_figure(run, indices, allowed, what):
    """Worst relock time (s) over the writes INDICES of RUN; WHAT names them in an error."""
    if not indices:
        raise MeasureError(f"the sweep holds no {what}")
    return highest(write_relock(run.settings[k], run.traces.get(k), allowed) for k in indices)


def bandwidth_figures(params, settings):
    """Least and greatest -3 dB bandwidth (Hz) and the greatest peaking (dB) over SETTINGS."""
    if not settings:
        raise MeasureError("no settings")
    found = [loop_figures(params, x["band"], x["trim"], 5, x["r"], x["vctrl"]) for x in settings]
    bandwidths = [b for b, _ in found]
    return lowest(bandwidths), highest(bandwidths), highest(p for _, p in found)


def spur_figure(run):
    """Worst 50 MHz spur (dBc) over the fractional settings."""
    fractional = [k for k, x in enumerate(run.settings) if x["r"] % PATTERN != 0]
    if not fractional:
        raise MeasureError("the sweep holds no fractional setting")
    missing = [run.settings[k]["r"] for k in fractional if k not in run.edges]
    if missing:
        raise MeasureError(f"no output edges at R = {missing}")
    return highest(spur_dbc(run.edges[k]) for k in fractional)

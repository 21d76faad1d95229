"""The phase detector with the pump as its load: reset pulse, gain sign and dead zone."""

import numpy as np

from dawrim import spice
from dawrim.measure import MeasureError, edge_times, window_mean, worst
from dawrim.stimulus import bits, driven, held, pwl
from dawrim.transient import simulate

# pump trim for the detector's load
PUMP_CODE = 8

# phase errors (FB - REF) of the dead-zone sweep
DEAD_ZONE_OFFSETS_PS = (-10, -5, -3, -2, -1, 0, 1, 2, 3, 5, 10)


def pulses(t, v, threshold, start, stop):
    """(rise, fall) pairs of every high pulse that begins and ends inside [start, stop]."""
    rises = edge_times(t, v, threshold, rising=True)
    falls = edge_times(t, v, threshold, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    if falls.size and (not rises.size or falls[0] < rises[0]):
        raise MeasureError(f"signal is high at {start:g} s")
    if rises.size != falls.size:
        raise MeasureError(f"a pulse is cut off at {stop:g} s")
    return np.column_stack([rises, falls])


def single_pulse(t, v, threshold, start, stop):
    found = pulses(t, v, threshold, start, stop)
    if found.shape[0] != 1:
        raise MeasureError(f"{found.shape[0]} pulses between {start:g} and {stop:g} s, not one")
    return found[0]


def overlap(first, second):
    """Time during which two pulses are both high."""
    width = min(first[1], second[1]) - max(first[0], second[0])
    if width <= 0:
        raise MeasureError("pulses do not overlap")
    return width


def skews(first, second):
    """FIRST minus the nearest SECOND edge for every FIRST edge.

    Two edges are paired only when they lie within half the smallest edge
    spacing of SECOND, so a missing edge is an error and not a large skew.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size < 1 or second.size < 2:
        raise MeasureError("too few edges to pair")
    limit = 0.5 * np.min(np.diff(second))
    pos = np.clip(np.searchsorted(second, first), 1, second.size - 1)
    left, right = second[pos - 1], second[pos]
    nearest = np.where(np.abs(first - left) <= np.abs(right - first), left, right)
    difference = first - nearest
    if np.any(np.abs(difference) > limit):
        raise MeasureError("an edge has no partner within half a period")
    return difference


def event_charges(t, current, starts, length):
    """Charge of CURRENT over LENGTH from each of STARTS."""
    return np.array([length * window_mean(t, current, start, start + length) for start in starts])


def dead_zone(offsets, charges, fraction=0.5):
    """Width of the flat part of the pump's charge curve around zero phase error.

    The gain is the slope between the outermost offsets. A step between
    neighbouring offsets whose slope is under FRACTION of the gain is dead,
    and the answer is the width of the run of dead steps that holds or
    touches zero, 0 when there is none.
    """
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    if x.shape != q.shape or x.ndim != 1:
        raise MeasureError("offsets and charges differ in shape")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(q))):
        raise MeasureError("an offset or charge is not a number")
    if np.count_nonzero(x < 0) < 2 or np.count_nonzero(x > 0) < 2:
        raise MeasureError("the sweep needs two offsets on each side of zero")
    order = np.argsort(x)
    x, q = x[order], q[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("two events share an offset")
    gain = (q[-1] - q[0]) / (x[-1] - x[0])
    if gain <= 0:
        raise MeasureError("the pump's charge does not rise with the phase error")
    dead = np.diff(q) / np.diff(x) < fraction * gain

    touching = np.nonzero((x[:-1] <= 0) & (x[1:] >= 0) & dead)[0]
    if touching.size == 0:
        return 0.0
    first, last = touching.min(), touching.max()
    while first > 0 and dead[first - 1]:
        first -= 1
    while last < dead.size - 1 and dead[last + 1]:
        last += 1
    return float(x[last + 1] - x[first])


def bench_pfd(folder, includes, vdd):
    """Reset pulse, gain sign and dead zone, with the pump and bias as the detector's load.

    The pump's stacked mirrors at -40 C need the pump benches' 10 GOhm shunt for an
    operating point; 1 TOhm leaves it singular at ff.
    """
    figures = []
    spacing, high, rise = 1.0e-9, 0.4e-9, 15e-12
    # delay of FB after REF in each event; the first comes while RSTB is low
    lags = np.array([0.0, 0.0, 100e-12, -100e-12] + [1e-12 * d for d in DEAD_ZONE_OFFSETS_PS])
    starts = 0.3e-9 + spacing * np.arange(lags.size)
    ref = starts + 100e-12 + np.maximum(-lags, 0.0)
    fb = starts + 100e-12 + np.maximum(lags, 0.0)
    release = starts[1] - 0.5e-9
    trim = "".join(held(f"T{3 - k}", bit) for k, bit in enumerate(bits(PUMP_CODE, 4)))
    body = (driven("ref", pwl(ref, high, rise, vdd), "REF")
            + driven("fb", pwl(fb, high, rise, vdd), "FB")
            + driven("rst", pwl([release], None, rise, vdd), "RSTB")
            + "X1 REF FB RSTB UP UPB DN DNB VDD VSS pfd\n"
            + trim + held("EN", 1) + held("PE", 0) + held("PS1", 0) + held("PS0", 1)
            + "Xbias EN IREF PE PS1 PS0 PRESET VDD VSS bias\n"
            + "Xpump UP UPB DN DNB T3 T2 T1 T0 IREF ICP VDD VSS cp\n"
            + f"Vhold ICP 0 {0.5 * vdd:.4f}\n"
            + "".join(f"Cw_{n} {n} VSS {{cwire}}\n" for n in ("UP", "UPB", "DN", "DNB", "IREF", "PRESET")))
    stop = starts[-1] + spacing
    wave, seconds = simulate(folder, includes, "pfd", body, stop,
                             ["REF", "FB", "UP", "UPB", "DN", "DNB", "i(Vhold)"], step="1p",
                             shunt="1e10")
    t, half = wave["time"], vdd / 2

    idle = t < release
    figures.append(("pfd_idle_max_v", max(wave["UP"][idle].max(), wave["DN"][idle].max())))

    events = []
    for lag, start in zip(lags[1:], starts[1:]):
        window = (start, start + spacing - 1e-12)
        up = single_pulse(t, wave["UP"], half, *window)
        dn = single_pulse(t, wave["DN"], half, *window)
        r = single_pulse(t, wave["REF"], half, *window)[0]
        f = single_pulse(t, wave["FB"], half, *window)[0]
        events.append((lag, f - r, up, dn))

    resets = [overlap(up, dn) for lag, _, up, dn in events if lag == 0]
    figures.append(("pfd_reset_ps", 1e12 * worst(resets)))

    # positive when REF leads: UP must be the wider pulse
    differences = [(offset, (up[1] - up[0]) - (dn[1] - dn[0])) for _, offset, up, dn in events]
    large = [(o, d) for o, d in differences if abs(o) > 50e-12]
    right = all(np.sign(d) == np.sign(o) and abs(d - o) < 0.2 * abs(o) for o, d in large)
    figures.append(("pfd_sign", 1 if right and len(large) == 2 else -1))

    # charge into the held pump output, event by event
    charges = event_charges(t, wave["i(Vhold)"], starts[1:], spacing)
    offsets = np.array([offset for _, offset, _, _ in events])
    sweep = slice(3, None)
    figures.append(("pfd_gain_ua", 1e6 * (charges[1] - charges[2]) / (offsets[1] - offsets[2])))
    figures.append(("pfd_dead_zone_ps", 1e12 * dead_zone(offsets[sweep], charges[sweep])))

    pair = []
    for a, b in (("UP", "UPB"), ("DN", "DNB")):
        pair.extend(skews(edge_times(t, wave[a], half, True), edge_times(t, wave[b], half, False)))
        pair.extend(skews(edge_times(t, wave[a], half, False), edge_times(t, wave[b], half, True)))
    figures.append(("pfd_pair_skew_ps", 1e12 * worst(pair)))
    figures.append(("pfd_run_cpu_s", seconds))
    return figures


def pfd_reset(includes, folder, vdd):
    """The detector bench's reset pulse, in seconds."""
    figures = dict(bench_pfd(folder, includes + spice.bench_cells(folder, ["INVx1"]), vdd))
    return figures["pfd_reset_ps"] * 1e-12

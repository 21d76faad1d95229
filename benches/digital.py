#!/usr/bin/env python3
"""Testbenches of the phase detector, the prescaler, the count divider and the output buffer."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dawrim import spice
from dawrim.measure import MeasureError, edge_times, window_mean, worst
from dawrim.stimulus import clock, driven, pwl

BLOCKS = ["pfd", "tspc", "cntdiv", "outbuf"]

# fastest band at each process corner
FAST_GHZ = {"tt": 7.0, "ss": 5.5, "ff": 9.0}


# measurement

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


def cycle_counts(clock, output):
    """Clock edges in each period of OUTPUT, from one output edge to the next."""
    clock = np.asarray(clock, dtype=float)
    output = np.asarray(output, dtype=float)
    if output.size < 3:
        raise MeasureError("fewer than two output periods")
    if clock.size < 2 or clock[0] > output[0] or clock[-1] < output[-1]:
        raise MeasureError("clock edges do not span the output edges")
    index = np.searchsorted(clock, output)
    return np.diff(index)


def division(clock, output, expected):
    """Mean division ratio and the number of output periods that differ from EXPECTED."""
    counts = cycle_counts(clock, output)
    return float(np.mean(counts)), int(np.count_nonzero(counts != expected))


def checked_division(clock, output, expected, start):
    """Division figures over the clock edges after START that stay defined when the output stops.

    Output edges must reach both ends of that window, so a divider that
    starts late or stops early counts an error at that end. With fewer than
    two output periods the ratio is zero and every period is an error.
    """
    clock = np.asarray(clock, dtype=float)
    clock = clock[clock >= start]
    output = np.asarray(output, dtype=float)
    if clock.size < 2 * expected:
        raise MeasureError("too few clock edges")
    output = output[(output > clock[0]) & (output < clock[-1])]
    if output.size < 3:
        return 0.0, clock.size // expected
    ratio, errors = division(clock, output, expected)
    before = np.searchsorted(clock, output[0])
    after = clock.size - np.searchsorted(clock, output[-1])
    return ratio, errors + int(before > expected) + int(after > expected)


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


def transition_times(t, v, low, high, rising=True):
    """Time from LOW to HIGH (rising) or HIGH to LOW (falling) for every full edge."""
    start = edge_times(t, v, low if rising else high, rising)
    end = edge_times(t, v, high if rising else low, rising)
    if start.size == 0 or end.size == 0:
        raise MeasureError("no full edge")
    pos = np.searchsorted(start, end) - 1
    keep = pos >= 0
    durations = end[keep] - start[pos[keep]]
    if durations.size == 0:
        raise MeasureError("no full edge")
    return durations


def deck(title, includes, body, stop, vectors, output, step):
    # the default current tolerance stalls the kit's cells at ss and -40 C with steps under 1e-16 s
    return (f"* {title}\n{includes}"
            ".option abstol=1e-10\n"
            "Vdd VDD 0 {vdd}\nVss VSS 0 0\n"
            f"{body}"
            ".control\n"
            f"tran {step} {stop:.6e}\n"
            f"wrdata {output} {' '.join(vectors)}\n"
            "echo DECK_DONE\n"
            ".endc\n.end\n")


def simulate(folder, includes, name, body, stop, columns, step="1p"):
    vectors = [f"v({c})" if not c.startswith("i(") else c for c in columns]
    spice.run(name, deck(name, includes, body, stop, vectors, f"{name}.dat", step), folder)
    return spice.read_wrdata(folder / f"{name}.dat", columns)


# benches

def bench_pfd(folder, includes, vdd):
    """Reset pulse, gain sign and dead zone from one run of single events."""
    figures = []
    spacing, high, rise = 1.0e-9, 0.4e-9, 15e-12
    # delay of FB after REF in each event; the first comes while RSTB is low
    lags = np.array([0.0, 0.0, 100e-12, -100e-12, 5e-12, -5e-12, 0.0])
    starts = 0.3e-9 + spacing * np.arange(lags.size)
    ref = starts + 100e-12 + np.maximum(-lags, 0.0)
    fb = starts + 100e-12 + np.maximum(lags, 0.0)
    release = starts[1] - 0.5e-9
    body = (driven("ref", pwl(ref, high, rise, vdd), "REF")
            + driven("fb", pwl(fb, high, rise, vdd), "FB")
            + driven("rst", pwl([release], None, rise, vdd), "RSTB")
            + "X1 REF FB RSTB UP UPB DN DNB VDD VSS pfd\n"
            + "".join(f"Cl_{n} {n} VSS 1f\n" for n in ("UP", "UPB", "DN", "DNB")))
    stop = starts[-1] + spacing
    wave = simulate(folder, includes, "pfd", body, stop,
                    ["REF", "FB", "UP", "UPB", "DN", "DNB"], step="0.5p")
    t, half = wave["time"], vdd / 2

    idle = t < release
    figures.append(("pfd_idle_max_v", max(wave["UP"][idle].max(), wave["DN"][idle].max())))

    events = []
    for start in starts[1:]:
        window = (start, start + spacing - 1e-12)
        up = single_pulse(t, wave["UP"], half, *window)
        dn = single_pulse(t, wave["DN"], half, *window)
        r = single_pulse(t, wave["REF"], half, *window)[0]
        f = single_pulse(t, wave["FB"], half, *window)[0]
        events.append((f - r, up, dn))

    resets = [overlap(up, dn) for offset, up, dn in events if abs(offset) < 1e-12]
    figures.append(("pfd_reset_ps", 1e12 * worst(resets)))

    # positive when REF leads: UP must be the wider pulse
    differences = [(offset, (up[1] - up[0]) - (dn[1] - dn[0])) for offset, up, dn in events]
    large = [(o, d) for o, d in differences if abs(o) > 50e-12]
    right = all(np.sign(d) == np.sign(o) and abs(d - o) < 0.2 * abs(o) for o, d in large)
    figures.append(("pfd_sign", 1 if right and len(large) == 2 else -1))

    small = [(o, d) for o, d in differences if 1e-12 < abs(o) < 20e-12]
    if len(small) != 2:
        raise MeasureError("dead-zone events missing")
    for o, d in small:
        figures.append(("pfd_dz_lead_ps" if o > 0 else "pfd_dz_lag_ps", 1e12 * d))
    figures.append(("pfd_dz_error_ps", 1e12 * worst([d - o for o, d in small])))

    pair = []
    for a, b in (("UP", "UPB"), ("DN", "DNB")):
        pair.extend(skews(edge_times(t, wave[a], half, True), edge_times(t, wave[b], half, False)))
        pair.extend(skews(edge_times(t, wave[a], half, False), edge_times(t, wave[b], half, True)))
    figures.append(("pfd_pair_skew_ps", 1e12 * worst(pair)))
    return figures


def bench_tspc(folder, includes, vdd, label, frequency, periods):
    figures = []
    period = 1.0 / frequency
    rises = clock(period, periods)
    body = (driven("ck", pwl(rises, period / 2, 0.15 * period, vdd), "CLK")
            + driven("ckb", pwl(rises, period / 2, 0.15 * period, vdd, invert=True), "CLKB")
            + "Vdiv VDDD 0 {vdd}\n"
            + "X1 CLK CLKB Q QB VDDD VSS tspc\nCl_q Q VSS 3f\nCl_qb QB VSS 3f\n")
    stop = rises[-1] + period
    wave = simulate(folder, includes, f"tspc_{label}", body, stop,
                    ["ck_mid", "ckb_mid", "CLK", "CLKB", "Q", "QB", "i(Vdiv)"])
    t, half = wave["time"], vdd / 2

    # the first periods settle the dynamic nodes
    settled = rises[4]
    clk = edge_times(t, wave["CLK"], half)
    q_rise = edge_times(t, wave["Q"], half, True)
    q_fall = edge_times(t, wave["Q"], half, False)
    qb_rise = edge_times(t, wave["QB"], half, True)
    qb_fall = edge_times(t, wave["QB"], half, False)
    ratio, errors = checked_division(clk, q_rise, 2, settled)
    figures.append((f"tspc_ratio_{label}", ratio))
    figures.append((f"tspc_errors_{label}", errors))
    if errors:
        return figures
    q_rise, q_fall = q_rise[q_rise > settled], q_fall[q_fall > settled]
    skew = np.concatenate([skews(q_rise, qb_fall), skews(q_fall, qb_rise)])
    figures.append((f"tspc_skew_{label}_ps", 1e12 * worst(skew)))

    late = t > settled
    swing = min(np.ptp(wave["Q"][late]), np.ptp(wave["QB"][late]))
    figures.append((f"tspc_swing_{label}_pct", 100 * swing / vdd))
    window = (settled, settled + 2 * period * ((periods - 6) // 2))
    figures.append((f"tspc_power_{label}_uw", -1e6 * vdd * window_mean(t, wave["i(Vdiv)"], *window)))
    figures.append((f"tspc_load_skew_{label}_ps",
                    1e12 * (driver_delay(t, wave, "CLK", "ck_mid", half)
                            - driver_delay(t, wave, "CLKB", "ckb_mid", half))))
    return figures


def driver_delay(t, wave, net, middle, half):
    """Mean delay of the last driver inverter into NET, over both edges.

    Two ports driven by equal inverters differ in delay by their loads.
    """
    falls = skews(edge_times(t, wave[net], half, False), edge_times(t, wave[middle], half, True))
    rises = skews(edge_times(t, wave[net], half, True), edge_times(t, wave[middle], half, False))
    return 0.5 * (np.mean(falls[4:]) + np.mean(rises[4:]))


def bench_cntdiv(folder, includes, vdd, frequency=4.5e9, periods=40):
    figures = []
    period = 1.0 / frequency
    release = 0.3e-9
    rises = release + 0.1e-9 + clock(period, periods)
    body = (driven("ck", pwl(rises, period / 2, 0.15 * period, vdd), "CLK")
            + driven("rst", pwl([release], None, 15e-12, vdd), "RSTB")
            + "Vdiv VDDD 0 {vdd}\n"
            + "X1 CLK CNTCLK RSTB VDDD VSS cntdiv\nCl_c CNTCLK VSS 1f\n")
    stop = rises[-1] + period
    wave = simulate(folder, includes, "cntdiv", body, stop, ["CLK", "CNTCLK", "i(Vdiv)"])
    t, half = wave["time"], vdd / 2

    before = t < release
    figures.append(("cntdiv_reset_v", wave["CNTCLK"][before][-1]))
    clk = edge_times(t, wave["CLK"], half)
    # falling edges, because the first one must follow the eighth clock after reset
    out = edge_times(t, wave["CNTCLK"], half, rising=False)
    ratio, errors = checked_division(clk, out, 8, release)
    figures.append(("cntdiv_ratio", ratio))
    figures.append(("cntdiv_errors", errors))
    if not errors:
        first = out[out > release][0]
        window = (first, first + 8 * period * ((periods - 8) // 8))
        figures.append(("cntdiv_power_uw", -1e6 * vdd * window_mean(t, wave["i(Vdiv)"], *window)))
    return figures


def bench_outbuf(folder, includes, vdd, frequency=4.8e9, periods=24):
    figures = []
    period = 1.0 / frequency
    rises = clock(period, periods)
    body = (driven("p", pwl(rises, period / 2, 0.15 * period, vdd), "P")
            + driven("n", pwl(rises, period / 2, 0.15 * period, vdd, invert=True), "N")
            + "Vbuf VDDB 0 {vdd}\n"
            + "X1 P N CLKOUT VDDB VSS outbuf\nCl_out CLKOUT VSS 50f\n")
    stop = rises[-1] + period
    wave = simulate(folder, includes, "outbuf", body, stop,
                    ["p_mid", "n_mid", "p", "n", "CLKOUT", "i(Vbuf)"])
    t = wave["time"]
    late = t > rises[4]
    low, high = 0.2 * vdd, 0.8 * vdd
    figures.append(("outbuf_rise_ps", 1e12 * np.max(transition_times(t[late], wave["CLKOUT"][late], low, high, True))))
    figures.append(("outbuf_fall_ps", 1e12 * np.max(transition_times(t[late], wave["CLKOUT"][late], low, high, False))))

    start, stop_window = rises[4], rises[4] + 16 * period
    power = -vdd * window_mean(t, wave["i(Vbuf)"], start, stop_window)
    figures.append(("outbuf_power_uw", 1e6 * power))

    half = vdd / 2
    figures.append(("outbuf_load_skew_ps", 1e12 * (driver_delay(t, wave, "p", "p_mid", half)
                                                   - driver_delay(t, wave, "n", "n_mid", half))))
    return figures


def figures(folder, includes, corner):
    """Detector, prescaler, divider and buffer figures as (name, value) pairs."""
    process = corner["process"]
    if process not in FAST_GHZ:
        raise MeasureError(f"no fastest band known for process {process}")
    vdd = corner["vdd"]
    includes += spice.bench_cells(folder, ["INVx1"])

    # two ngspice runs at a time
    jobs = [
        (bench_pfd, ()),
        (bench_tspc, ("2g", 2e9, 16)),
        (bench_tspc, ("fast", 1e9 * FAST_GHZ[process], 24)),
        (bench_cntdiv, ()),
        (bench_outbuf, ()),
    ]
    with ThreadPoolExecutor(max_workers=2) as pool:
        running = [pool.submit(job, folder, includes, vdd, *extra) for job, extra in jobs]
        out = [item for job in running for item in job.result()]
    skew = [abs(value) for name, value in out if name.startswith("tspc_skew_")]
    if len(skew) != 2:
        raise MeasureError("a prescaler run did not divide, so its skew is unknown")
    out.append(("tspc_skew_ps", max(skew)))
    return out

"""Testbenches of the phase detector, the prescaler, the count divider and the output buffer."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import ring as ring_bench
from dawrim import spice
from dawrim.measure import MeasureError, edge_times, mean_frequency, window_mean, worst
from dawrim.stimulus import bits, clock, driven, held, pwl

BENCH_CELLS = ["INVx1", "INVx3", "INVx11", "DFFHQNx1"]

# the ring's restorers end in 32-fin inverters; these kit cells stand in for them
RING_DRIVER = ("INVx3_tb", "INVx11_tb")

# pump trim for the detector's load
PUMP_CODE = 8

# phase errors (FB - REF) of the dead-zone sweep
DEAD_ZONE_OFFSETS_PS = (-10, -5, -3, -2, -1, 0, 1, 2, 3, 5, 10)

# band code 0 switches in no band capacitor, so it is the fastest band
FASTEST_BAND = 0
FAST_VCTRL = 0.5

# prescaler bisection, as multiples of the fastest band's frequency
TOGGLE_CEILING = 1.5
TOGGLE_ROUNDS = 2
FULL_SWING = 0.9

OUTBUF_GHZ = 4.8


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


def duty_error_pct(t, v, threshold, start, stop):
    """Mean high time against the period over the whole periods inside [start, stop], from 50%."""
    rises = edge_times(t, v, threshold, rising=True)
    falls = edge_times(t, v, threshold, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasureError("fewer than two whole periods")
    highs = []
    for a, b in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > a) & (falls < b)]
        if inside.size != 1:
            raise MeasureError("a period without exactly one falling edge")
        highs.append((inside[0] - a) / (b - a))
    return 100.0 * (np.mean(highs) - 0.5)


def highest_passing(check, low, high, rounds, workers=2):
    """Largest value found to pass CHECK from LOW, which must pass, up to HIGH.

    LOW and HIGH are tried first, together; when HIGH passes it is the
    answer. Each of ROUNDS then tries WORKERS values spaced evenly inside
    the interval between the highest pass and the lowest failure, so the
    answer lies within (HIGH - LOW) / (WORKERS + 1) ** ROUNDS below the
    true limit of a monotonic CHECK.
    """
    if not low < high:
        raise MeasureError("the search interval is empty")

    def trial(values):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            return dict(zip(values, pool.map(check, values)))

    first = trial([low, high])
    if not first[low]:
        raise MeasureError(f"fails at the lower end {low:g}")
    if first[high]:
        return high
    for _ in range(rounds):
        step = (high - low) / (workers + 1)
        found = trial([low + step * (k + 1) for k in range(workers)])
        failing = sorted(value for value, passed in found.items() if not passed)
        if failing:
            high = failing[0]
        passing = [value for value, passed in found.items() if passed and value < high]
        if passing:
            low = max(passing)
    return low


# decks

def deck(title, includes, body, stop, vectors, output, step, options="", initial="", shunt="1e12"):
    # The default current tolerance stalls the kit's cells at ss and -40 C with steps under
    # 1e-16 s. At -40 C the operating point of a prescaler with the EBRM as its load needs a
    # path to ground at every node (rshunt SHUNT, 1 TOhm by default) and the KLU solver, as
    # source stepping fails with the default one. A second rshunt on the same .option
    # line did not take effect at ff, so a deck that needs another value passes SHUNT.
    return (f"* {title}\n{includes}"
            f".option abstol=1e-10 rshunt={shunt} klu method=trap {options}\n"
            "Vdd VDD 0 {vdd}\nVss VSS 0 0\n"
            f"{body}{initial}"
            ".control\n"
            f"tran {step} {stop:.6e} 0 {step}{' uic' if initial else ''}\n"
            f"wrdata {output} {' '.join(vectors)}\n"
            "rusage time\n"
            "echo DECK_DONE\n"
            ".endc\n.end\n")


def simulate(folder, includes, name, body, stop, columns, step="2p", options="", initial="",
             shunt="1e12"):
    """Run a deck and return its waveforms and the analysis time in seconds."""
    vectors = [f"v({c})" if not c.startswith("i(") else c for c in columns]
    text = deck(name, includes, body, stop, vectors, f"{name}.dat", step, options, initial, shunt)
    log = spice.run(name, text, folder)
    wave = spice.read_wrdata(folder / f"{name}.dat", columns)
    return wave, spice.measured(log, "Total analysis time (seconds)")


# benches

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


def bench_ring(folder, includes, vdd):
    """Frequency of the fastest band at VCTRL 0.5 V, from the ring bench under its real loads."""
    return ring_bench.measure(includes, FASTEST_BAND, FAST_VCTRL, folder, vdd)[0]


def bench_tspc(folder, includes, vdd, frequency, label, periods=14, settle_periods=4):
    """Both prescalers on ring-like drivers, the EBRM and count paths as their loads."""
    period = 1.0 / frequency
    rises = clock(period, periods)
    held_inputs = " ".join(["LO"] * 16)
    body = (driven("p", pwl(rises, period / 2, 0.15 * period, vdd), "P", RING_DRIVER)
            + driven("n", pwl(rises, period / 2, 0.15 * period, vdd, invert=True), "N", RING_DRIVER)
            + held("LO", 0) + held("HI", 1)
            + "Vpre VDDP 0 {vdd}\n"
            + "Xpre P N CK CKB VDDP VSS tspc\nXpre_count P N CKC CKCB VDDP VSS tspc\n"
            + f"Xebrm CK CKB {held_inputs} FB VDD VSS ebrm\n"
            + "Xcount CKC CNTCLK HI VDD VSS cntdiv\n"
            + "Xcounter VSS VDD CNTCLK LO COUNT_Q DFFHQNx1_tb\n"
            + "".join(f"Cw_{n} {n} VSS {{cwire}}\n" for n in ("P", "N", "CK", "CKB", "CKC", "CKCB")))
    stop = rises[-1] + period
    wave, seconds = simulate(folder, includes, f"tspc_{label}", body, stop,
                             ["P", "CK", "CKB", "CKC", "i(Vpre)"], step="1p")
    t, half = wave["time"], vdd / 2

    settled = rises[settle_periods]
    clk = edge_times(t, wave["P"], half)
    errors = 0
    for net in ("CK", "CKC"):
        errors += checked_division(clk, edge_times(t, wave[net], half, True), 2, settled)[1]
    late = t > settled
    swing = min(np.ptp(wave["CK"][late]), np.ptp(wave["CKB"][late]))
    result = {"errors": errors, "swing": swing / vdd, "seconds": seconds}
    if errors or swing < FULL_SWING * vdd:
        return result

    ck_rise = edge_times(t, wave["CK"], half, True)
    ck_fall = edge_times(t, wave["CK"], half, False)
    ckb_rise = edge_times(t, wave["CKB"], half, True)
    ckb_fall = edge_times(t, wave["CKB"], half, False)
    ck_rise, ck_fall = ck_rise[ck_rise > settled], ck_fall[ck_fall > settled]
    result["skew"] = worst(np.concatenate([skews(ck_rise, ckb_fall), skews(ck_fall, ckb_rise)]))
    window = (settled, settled + 2 * period * ((periods - settle_periods - 1) // 2))
    result["power"] = -vdd * window_mean(t, wave["i(Vpre)"], *window)
    return result


def bench_cntdiv(folder, includes, vdd, frequency, periods=40):
    """Divide-by-eight at the given input rate, its counter flip-flop as the load."""
    figures = []
    period = 1.0 / frequency
    release = 0.3e-9
    rises = release + 0.1e-9 + clock(period, periods)
    body = (driven("ck", pwl(rises, period / 2, 0.15 * period, vdd), "CLK")
            + driven("rst", pwl([release], None, 15e-12, vdd), "RSTB")
            + held("LO", 0)
            + "Vdiv VDDD 0 {vdd}\n"
            + "X1 CLK CNTCLK RSTB VDDD VSS cntdiv\n"
            + "Xcounter VSS VDD CNTCLK LO COUNT_Q DFFHQNx1_tb\n")
    stop = rises[-1] + period
    wave, seconds = simulate(folder, includes, "cntdiv", body, stop, ["CLK", "CNTCLK", "i(Vdiv)"])
    t, half = wave["time"], vdd / 2

    before = t < release
    figures.append(("cntdiv_reset_v", wave["CNTCLK"][before][-1]))
    clk = edge_times(t, wave["CLK"], half)
    # falling edges, because the first one must follow the eighth clock after reset
    out = edge_times(t, wave["CNTCLK"], half, rising=False)
    ratio, errors = checked_division(clk, out, 8, release)
    figures += [("cntdiv_clock_ghz", frequency / 1e9), ("cntdiv_ratio", ratio), ("cntdiv_errors", errors)]
    if not errors:
        first = out[out > release][0]
        window = (first, first + 8 * period * ((periods - 8) // 8))
        figures.append(("cntdiv_power_uw", -1e6 * vdd * window_mean(t, wave["i(Vdiv)"], *window)))
    figures.append(("cntdiv_run_cpu_s", seconds))
    return figures


def bench_outbuf(folder, includes, vdd, frequency=OUTBUF_GHZ * 1e9, periods=24):
    """Duty cycle, edges and power of CLKOUT into 50 fF, P and N from ring-like drivers."""
    figures = []
    period = 1.0 / frequency
    rises = clock(period, periods)
    body = (driven("p", pwl(rises, period / 2, 0.15 * period, vdd), "P", RING_DRIVER)
            + driven("n", pwl(rises, period / 2, 0.15 * period, vdd, invert=True), "N", RING_DRIVER)
            + "Vbuf VDDB 0 {vdd}\n"
            + "X1 P N CLKOUT VDDB VSS outbuf\nCl_out CLKOUT VSS 50f\n"
            + "Xpre P N CK CKB VDD VSS tspc\nXpre_count P N CKC CKCB VDD VSS tspc\n"
            + "".join(f"Cl_{n} {n} VSS 3f\n" for n in ("CK", "CKB", "CKC", "CKCB")))
    stop = rises[-1] + period
    wave, seconds = simulate(folder, includes, "outbuf", body, stop, ["P", "CLKOUT", "i(Vbuf)"])
    t, half = wave["time"], vdd / 2
    start, stop_window = rises[4], rises[4] + 16 * period

    figures.append(("clkout_duty_error_pct", duty_error_pct(t, wave["CLKOUT"], half, start, stop_window)))
    figures.append(("outbuf_input_duty_error_pct", duty_error_pct(t, wave["P"], half, start, stop_window)))
    late = t > start
    low, high = 0.2 * vdd, 0.8 * vdd
    figures.append(("outbuf_rise_ps", 1e12 * np.max(transition_times(t[late], wave["CLKOUT"][late], low, high, True))))
    figures.append(("outbuf_fall_ps", 1e12 * np.max(transition_times(t[late], wave["CLKOUT"][late], low, high, False))))
    figures.append(("outbuf_power_uw", -1e6 * vdd * window_mean(t, wave["i(Vbuf)"], start, stop_window)))
    figures.append(("outbuf_run_cpu_s", seconds))
    return figures


def prescaler_figures(folder, includes, vdd, fast):
    """Highest toggle rate of the prescalers by bisection, against the fastest band."""
    results = {}

    def toggles(ratio):
        result = bench_tspc(folder, includes, vdd, ratio * fast, f"{ratio:.4f}".replace(".", "p"))
        results[ratio] = result
        return result["errors"] == 0 and result["swing"] >= FULL_SWING

    ratio = highest_passing(toggles, 1.0, TOGGLE_CEILING, TOGGLE_ROUNDS)
    at_band = results[1.0]
    return [
        ("tspc_fast_band_ghz", fast / 1e9),
        ("tspc_max_ghz", ratio * fast / 1e9),
        ("tspc_margin_pct", 100.0 * (ratio - 1.0)),
        ("tspc_skew_ps", 1e12 * at_band["skew"]),
        ("tspc_power_uw", 1e6 * at_band["power"]),
        ("tspc_runs", len(results)),
        ("tspc_run_cpu_s", sum(r["seconds"] for r in results.values())),
    ]


def figures(folder, includes, corner):
    """Detector, prescaler, divider and buffer figures as (name, value) pairs."""
    vdd = corner["vdd"]
    includes += spice.bench_cells(folder, BENCH_CELLS)

    # two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        pfd = pool.submit(bench_pfd, folder, includes, vdd)
        fast = bench_ring(folder, includes, vdd)
        out = [("ring_fast_ghz", fast / 1e9)]
        divider = pool.submit(bench_cntdiv, folder, includes, vdd, fast / 2)
        out += pfd.result()
        buffer = pool.submit(bench_outbuf, folder, includes, vdd)
        out += divider.result() + buffer.result()
    out += prescaler_figures(folder, includes, vdd, fast)
    return out

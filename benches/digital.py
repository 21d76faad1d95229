"""Testbenches of the phase detector, the prescaler, the count divider and the output buffer."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dawrim import ring, spice
from dawrim.detector import bench_pfd, skews
from dawrim.measure import MeasureError, edge_times, window_mean, worst
from dawrim.stimulus import clock, driven, held, pwl
from dawrim.transient import simulate
from tools import ring_netlist

BENCH_CELLS = ["INVx1", "INVx3", "INVx11", "DFFHQNx1"]

# the ring's restorers end in 32-fin inverters; these kit cells stand in for them
RING_DRIVER = ("INVx3_tb", "INVx11_tb")

FAST_VCTRL = 0.5

# Prescaler search, as multiples of the fastest band's frequency. At tt CK's swing drops below 90%
# of VDD between 2.22 and 2.26, and to half of VDD at the ceiling.
TOGGLE_CEILING = 4.0
TOGGLE_ROUNDS = 3
FULL_SWING = 0.9

OUTBUF_GHZ = 4.8


# measurement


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


class CeilingPassed(MeasureError):
    pass


def fastest_candidates(sizes=ring_netlist.SIZES, bands=32):
    """Band codes whose set bits all carry a tail share.

    Any other bit only switches band capacitors in, so clearing it cannot
    slow the ring, and the fastest band at any VCTRL is one of these codes.
    """
    shares = sum(1 << bit for bit in sizes["trim"])
    return [code for code in range(bands) if code & ~shares == 0]


def fastest(frequencies):
    """Band of the highest frequency in {band: Hz}."""
    if not frequencies:
        raise MeasureError("no band to choose from")
    if not all(np.isfinite(f) and f > 0 for f in frequencies.values()):
        raise MeasureError("a band has no frequency")
    return max(frequencies, key=frequencies.get)


def highest_passing(check, low, high, rounds, workers=2):
    """Highest value found to pass CHECK and lowest found to fail, from LOW, which must pass, and
    HIGH, which must fail.

    LOW and HIGH are tried first, together. Each of ROUNDS then tries
    WORKERS values spaced evenly inside the interval between the highest
    pass and the lowest failure, so the pass lies within
    (HIGH - LOW) / (WORKERS + 1) ** ROUNDS below the true limit of a
    monotonic CHECK. A HIGH that passes raises CeilingPassed, because the
    limit is then somewhere above the search.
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
        raise CeilingPassed(f"passes at the upper end {high:g}")
    for _ in range(rounds):
        step = (high - low) / (workers + 1)
        found = trial([low + step * (k + 1) for k in range(workers)])
        failing = sorted(value for value, passed in found.items() if not passed)
        if failing:
            high = failing[0]
        passing = [value for value, passed in found.items() if passed and value < high]
        if passing:
            low = max(passing)
    return low, high


# decks


# benches


def bench_ring(folder, includes, vdd, pool):
    """Fastest band at VCTRL 0.5 V and its frequency, from the ring bench under its real loads."""
    codes = fastest_candidates()
    found = dict(zip(codes, pool.map(lambda code: ring.measure(includes, code, FAST_VCTRL, folder, vdd)[0],
                                     codes)))
    spice.note("fastest band candidates at 0.5 V: "
               + ", ".join(f"{code} {f / 1e9:.3f} GHz" for code, f in found.items()))
    band = fastest(found)
    return band, found[band]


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
    swing = min(np.ptp(wave[net][late]) for net in ("CK", "CKB", "CKC"))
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
    """Highest rate at which both prescalers still divide by two, against the fastest band."""
    results = {}

    def toggles(ratio):
        # a run whose outputs cannot be measured counts as one that does not divide
        try:
            result = bench_tspc(folder, includes, vdd, ratio * fast, f"{ratio:.4f}".replace(".", "p"))
        except MeasureError as error:
            results[ratio] = {"seconds": 0.0}
            spice.note(f"prescalers at {ratio:.4f} times the fastest band: {error}")
            return False
        results[ratio] = result
        passed = result["errors"] == 0 and result["swing"] >= FULL_SWING
        spice.note(f"prescalers at {ratio:.4f} times the fastest band: {result['errors']} errors, "
                   f"swing {result['swing']:.3f} of VDD")
        return passed

    out = [("tspc_fast_band_ghz", fast / 1e9)]
    try:
        ratio, failing = highest_passing(toggles, 1.0, TOGGLE_CEILING, TOGGLE_ROUNDS)
        out += [
            ("tspc_max_ghz", ratio * fast / 1e9),
            ("tspc_fail_ghz", failing * fast / 1e9),
            ("tspc_margin_pct", 100.0 * (ratio - 1.0)),
        ]
    except CeilingPassed:
        # no margin is printed, so its row cannot pass on a ceiling
        out.append(("tspc_ceiling_passed_ghz", TOGGLE_CEILING * fast / 1e9))
    at_band = results[1.0]
    return out + [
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
        band, fast = bench_ring(folder, includes, vdd, pool)
        out = [("ring_fast_band", band), ("ring_fast_ghz", fast / 1e9)]
        divider = pool.submit(bench_cntdiv, folder, includes, vdd, fast / 2)
        out += pfd.result()
        buffer = pool.submit(bench_outbuf, folder, includes, vdd)
        out += divider.result() + buffer.result()
    out += prescaler_figures(folder, includes, vdd, fast)
    return out


if __name__ == "__main__":
    spice.block_bench("digital", spice.CORE_CELLS, figures)

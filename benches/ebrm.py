"""EBRM on transistors against its RTL: reset release, word change, FB pulse width and select loop."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dawrim import spice
from dawrim.ebrm import REF_CYCLES, S_WORD, count_errors, cycle_sequence, rtl_events
from dawrim.measure import MeasureError, edge_times
from dawrim.stimulus import bits, clock, driven, held, pwl

RATE_GHZ = 2.76
R_FIRST = -43
R_SECOND = -19
LOOP_BUDGET_PS = 308.0
EDGE = 20e-12


# run length and the first cycle compared, in CK cycles
CYCLES = 64
FIRST_COMPARED = 1

# nodes that close the select loop and the phase choice, sampled on CLK
LOOP_NODES = ("sum0_n", "sum1", "sum2_n", "sum3", "sum4_n", "sum5", "carry6", "early_next_n")


def word_change_schedule(first, second, ref=REF_CYCLES):
    """Reset release and one word change by the word protocol, as (cycle, signal, value).

    Cycles count from the first CK rising edge, and every event sits half a
    cycle after an edge, so the retimers take it on the same edge in the RTL
    and on transistors. LOAD rises with the first word steady and stays high
    across the release and for two reference cycles after it. The word then
    changes two reference cycles after LOAD falls, and LOAD rises one
    reference cycle later for two more.
    """
    release = 0.5 + ref
    load_fall = release + 2 * ref
    change = load_fall + 2 * ref
    return [
        (0.0, "r", first),
        (0.5, "load", 1),
        (release, "rst_n", 1),
        (load_fall, "load", 0),
        (change, "r", second),
        (change + ref, "load", 1),
        (change + 3 * ref, "load", 0),
    ]


def protocol_violations(schedule, ref=REF_CYCLES):
    """Ways in which SCHEDULE breaks the word protocol; an empty list when it keeps it."""
    found = []
    times = [cycle for cycle, _, _ in schedule]
    if times != sorted(times):
        found.append("events out of order")
    load, rst_n = 0, 0
    load_rose = load_fell = released = word_changed = None
    for cycle, signal, value in schedule:
        if cycle > 0 and abs(cycle % 1 - 0.5) > 1e-9:
            found.append(f"{signal} at cycle {cycle} is not half a cycle after a CK edge")
        if signal == "r":
            if load:
                found.append(f"word changed at cycle {cycle} while LOAD is high")
            elif load_fell is not None and cycle - load_fell < 2 * ref:
                found.append(f"word changed at cycle {cycle}, under two reference cycles after LOAD fell")
            word_changed = cycle
        elif signal == "load":
            if value and not load:
                if word_changed is not None and word_changed > 0 and cycle - word_changed < ref:
                    found.append(f"LOAD rose at cycle {cycle}, under a reference cycle after the word changed")
                load_rose = cycle
            elif load and not value:
                if cycle - load_rose < 2 * ref:
                    found.append(f"LOAD high for under two reference cycles at cycle {cycle}")
                if not rst_n or cycle - released < 2 * ref:
                    found.append(f"LOAD fell at cycle {cycle}, under two reference cycles after the release")
                load_fell = cycle
            load = value
        elif signal == "rst_n":
            if value and not load:
                found.append(f"reset released at cycle {cycle} with LOAD low")
            rst_n, released = value, cycle
    if not any(signal == "rst_n" for _, signal, _ in schedule):
        found.append("no reset release")
    return found


# pulse train to cycle sequence


def pulse_widths(t, v, threshold):
    """High time of every complete FB pulse."""
    rises = edge_times(t, v, threshold, rising=True)
    falls = edge_times(t, v, threshold, rising=False)
    widths = []
    for r in rises:
        after = falls[falls > r]
        if after.size:
            widths.append(after[0] - r)
    if not widths:
        raise MeasureError("no complete FB pulse")
    return np.array(widths)


def runt_count(t, v, vdd):
    """Pulses that pass a fifth of the supply on the way up but not four fifths."""
    low = edge_times(t, v, 0.2 * vdd, rising=True)
    high = edge_times(t, v, 0.8 * vdd, rising=True)
    return abs(low.size - high.size)


def settle_delay(t, v, threshold, clk_rises, first, last):
    """Longest time from a CLK rising edge to the last crossing of V before the next one.

    Only cycles FIRST to LAST - 1 count; a cycle without a crossing adds nothing.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    crossings = np.sort(np.concatenate([edge_times(t, v, threshold, True),
                                        edge_times(t, v, threshold, False)]))
    clk = np.asarray(clk_rises, dtype=float)
    if last >= clk.size:
        raise MeasureError("cycle range runs past the CLK edges")
    worst = 0.0
    for k in range(first, last):
        inside = crossings[(crossings > clk[k]) & (crossings < clk[k + 1])]
        if inside.size:
            worst = max(worst, inside[-1] - clk[k])
    return worst


# expected pulse train from the RTL


def rtl_sequence(folder, schedule, s_word, cycles, first=FIRST_COMPARED):
    events = rtl_events(folder, schedule, s_word, cycles)
    return cycle_sequence(events["clk"], events["clkb"], events["fb"], first + 0.25, cycles - first - 1)


# transistor decks

def levels_pwl(initial, changes, vdd, invert=False):
    """PWL of a logic level that starts at INITIAL and moves at each (time, bit) of CHANGES."""
    def volts(bit):
        return vdd if bool(bit) != invert else 0.0

    points = [(0.0, volts(initial))]
    level = initial
    for at, bit in changes:
        if bool(bit) == bool(level):
            continue
        points += [(at - EDGE / 2, volts(level)), (at + EDGE / 2, volts(bit))]
        level = bit
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


# At -40 C the operating point fails unless every node has a path to ground, which rshunt
# gives. 10 GOhm (70 pA a node), as in the detector deck: with 1 TOhm the operating point at ff
# failed once the detector that loads FB had x1 cells in its reset path.
OPTIONS = spice.transient_options("abstol=1e-10", "rshunt=1e10") + "\n"


def deck(includes, schedule, vdd, period, cycles, data_file):
    rises = clock(period, cycles + 2, delay=period / 2 - EDGE / 2)
    stop = (cycles + 0.9) * period
    body = [driven("ck", pwl(rises, period / 2, EDGE, vdd), "clk"),
            driven("ckb", pwl(rises, period / 2, EDGE, vdd, invert=True), "clkb")]

    # control and word inputs through one kit inverter each
    def at(cycle):
        return (cycle + 0.5) * period

    inputs = {"load": [], "rstb": []}
    word = {}
    for cycle, signal, value in schedule:
        if signal == "r":
            for i, bit in enumerate(reversed(bits(value & 0x7F, 7))):
                word.setdefault(f"r{i}", []).append((at(cycle) if cycle > 0 else 0.0, bit))
        else:
            inputs["load" if signal == "load" else "rstb"].append((at(cycle), value))
    for i, bit in enumerate(reversed(bits(S_WORD, 7))):
        word[f"s{i}"] = [(0.0, bit)]
    for name, changes in list(inputs.items()) + list(word.items()):
        initial = changes[0][1] if changes[0][0] == 0.0 else 0
        source = levels_pwl(initial, changes, vdd, invert=True)
        body.append(f"V{name}_in {name}_in 0 {source}\nX{name}_in VSS VDD {name}_in {name} INVx1_tb\n")

    s_ports = " ".join(f"s{i}" for i in range(6, -1, -1))
    r_ports = " ".join(f"r{i}" for i in range(6, -1, -1))
    body.append(f"Xdut clk clkb {s_ports} {r_ports} load rstb fb VDD VSS ebrm\n")

    # FB into an idle detector
    body.append(held("ref_idle", 0) + held("rstb_pfd", 0)
                + "Xpfd ref_idle fb rstb_pfd up upb dn dnb VDD VSS pfd\n")
    probes = " ".join(["v(clk)", "v(clkb)", "v(fb)"] + [f"v(xdut.{n})" for n in LOOP_NODES])
    return (f"* ebrm against its rtl\n{includes}"
            + OPTIONS +
            "Vdd VDD 0 {vdd}\nVss VSS 0 0\n"
            + "".join(body) +
            ".control\n"
            f"tran 1p {stop:.6e} 0 2p\n"
            f"wrdata {data_file} {probes}\n"
            "rusage time\n"
            "echo DECK_DONE\n"
            ".endc\n.end\n")


def analysis_seconds(log):
    return spice.measured(log, "Total analysis time (seconds)")


def run_schedule(includes, folder, corner, schedule, rate_ghz=RATE_GHZ, cycles=CYCLES):
    period = 1e-9 / rate_ghz
    vdd = corner["vdd"]
    name = f"ebrm_{corner['name']}"
    log = spice.run(name, deck(includes, schedule, vdd, period, cycles, f"{name}.dat"), folder)
    columns = ["clk", "clkb", "fb"] + list(LOOP_NODES)
    wave = spice.read_wrdata(Path(folder) / f"{name}.dat", columns)
    t, half = wave["time"], vdd / 2

    clk = edge_times(t, wave["clk"], half, rising=True)
    clkb = edge_times(t, wave["clkb"], half, rising=True)
    fb = edge_times(t, wave["fb"], half, rising=True)
    compared = cycles - FIRST_COMPARED - 1
    measured = cycle_sequence(clk, clkb, fb, (FIRST_COMPARED + 0.25) * period, compared)
    expected = rtl_sequence(Path(folder) / "rtl", schedule, S_WORD, cycles)
    errors = count_errors(measured, expected)

    # FB and the loop nodes from the release on
    release = next((c + 0.5) * period for c, signal, _ in schedule if signal == "rst_n")
    running = t >= release
    widths = pulse_widths(t[running], wave["fb"][running], half)
    runts = runt_count(t[running], wave["fb"][running], vdd)
    first = int(np.searchsorted(clk, release))
    delay = max(settle_delay(t, wave[n], half, clk, first, clk.size - 1) for n in LOOP_NODES)
    return {
        "errors": errors,
        "min_width": float(widths.min()),
        "runts": runts,
        "delay": delay,
        "seconds": analysis_seconds(log),
        "measured": measured,
        "expected": expected,
    }


SETUP_OFFSETS_PS = tuple(range(-15, 50, 5))


def setup_deck(includes, vdd, data_file):
    """Accumulator flip-flops with data edges at several offsets before one CLK edge."""
    clock_edge = 600e-12
    body = [driven("ck", pwl([200e-12, clock_edge], 200e-12, EDGE, vdd), "clk")]
    probes = ["v(clk)"]
    for rising in (True, False):
        for offset in SETUP_OFFSETS_PS:
            name = f"{'r' if rising else 'f'}{offset}"
            moved = clock_edge + EDGE / 2 - offset * 1e-12
            source = levels_pwl(not rising, [(moved, rising)], vdd, invert=True)
            body.append(f"Vd{name} d{name}_in 0 {source}\n"
                        f"Xd{name} VSS VDD d{name}_in d{name} INVx1_tb\n"
                        f"Xq{name} VSS VDD clk d{name} VDD VDD q{name} ebrm_DFFASRHQNx1\n"
                        f"Cq{name} q{name} VSS 1f\n")
            probes += [f"v(d{name})", f"v(q{name})"]
    return (f"* ebrm accumulator flip-flop setup\n{includes}"
            + OPTIONS +
            "Vdd VDD 0 {vdd}\nVss VSS 0 0\n"
            + "".join(body) +
            ".control\ntran 1p 900p 0 2p\n"
            f"wrdata {data_file} {' '.join(probes)}\n"
            "rusage time\necho DECK_DONE\n.endc\n.end\n"), probes


def setup_time(t, clk, data, outputs, threshold, slack=1.2):
    """Smallest data-to-clock time from which every larger one captures in time.

    DATA and OUTPUTS are lists of waveforms, one flip-flop each, whose data
    moves once between the last two clock edges. A flip-flop captures when
    its output crosses once after the last edge, within SLACK times the
    clock-to-output of the one with the earliest data. When every one
    captures, the latest data time is returned, an upper bound.
    """
    edges = edge_times(t, clk, threshold, rising=True)
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    clock_edge = edges[-1]
    offsets, delays = [], []
    for d, q in zip(data, outputs):
        d_edges = np.concatenate([edge_times(t, d, threshold, True), edge_times(t, d, threshold, False)])
        d_edges = d_edges[d_edges > edges[-2]]
        if d_edges.size != 1:
            raise MeasureError("a data input must move exactly once between the clock edges")
        q_edges = np.concatenate([edge_times(t, q, threshold, True), edge_times(t, q, threshold, False)])
        q_edges = q_edges[q_edges > clock_edge]
        offsets.append(clock_edge - d_edges[0])
        delays.append(q_edges[0] - clock_edge if q_edges.size == 1 else np.inf)
    order = np.argsort(offsets)[::-1]
    offsets = np.array(offsets)[order]
    delays = np.array(delays)[order]
    if not np.isfinite(delays[0]):
        raise MeasureError("the earliest data edge was not captured")
    good = delays <= slack * delays[0]
    if good.all():
        return offsets[-1]
    return offsets[np.argmin(good) - 1]


def accumulator_setup(includes, folder, vdd):
    """Setup time of the accumulator flip-flop, the worse of rising and falling data."""
    text, probes = setup_deck(includes, vdd, "ebrm_setup.dat")
    log = spice.run("ebrm_setup", text, folder)
    names = [p[2:-1] for p in probes]
    wave = spice.read_wrdata(Path(folder) / "ebrm_setup.dat", names)
    data = [wave[n] for n in names[1::2]]
    outputs = [wave[n] for n in names[2::2]]
    count = len(SETUP_OFFSETS_PS)
    half = vdd / 2
    setup = max(setup_time(wave["time"], wave["clk"], data[:count], outputs[:count], half),
                setup_time(wave["time"], wave["clk"], data[count:], outputs[count:], half))
    return setup, analysis_seconds(log)


def figures(folder, includes, corner):
    """EBRM figures against the RTL as (name, value) pairs."""
    schedule = word_change_schedule(R_FIRST, R_SECOND)
    broken = protocol_violations(schedule)
    if broken:
        raise MeasureError("; ".join(broken))
    includes += spice.bench_cells(folder, ["INVx1"])

    with ThreadPoolExecutor(max_workers=2) as pool:
        main = pool.submit(run_schedule, includes, folder, corner, schedule)
        setup = pool.submit(accumulator_setup, includes, folder, corner["vdd"])
        result = main.result()
        setup_s, setup_seconds = setup.result()

    if result["errors"]:
        print(f"measured {''.join(map(str, result['measured']))}")
        print(f"expected {''.join(map(str, result['expected']))}")
    delay = result["delay"]
    return [
        ("ebrm_count_errors", result["errors"]),
        ("ebrm_min_pulse_ps", 1e12 * result["min_width"]),
        ("ebrm_runts", result["runts"]),
        ("ebrm_loop_delay_ps", 1e12 * delay),
        ("ebrm_setup_ps", 1e12 * setup_s),
        ("ebrm_loop_margin_ps", LOOP_BUDGET_PS - 1e12 * (delay + setup_s)),
        ("ebrm_run_cpu_s", result["seconds"]),
        ("ebrm_setup_run_cpu_s", setup_seconds),
    ]


if __name__ == "__main__":
    spice.block_bench("ebrm", spice.CORE_CELLS, figures)

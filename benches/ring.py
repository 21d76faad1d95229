#!/usr/bin/env python3
"""Ring oscillator bench: every band at VCTRL 0.2 and 0.5 V under its real load."""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from dawrim import setting, spice
from dawrim.measure import MeasureError, edge_times, mean_frequency, window_mean
from dawrim.stimulus import held
from tools import ring_netlist

BANDS = range(32)
VCTRL_LOW = 0.2
VCTRL_HIGH = 0.5
VCTRL_MID = 0.35
SLOPE_STEP = 0.02
WORKERS = 2
CELLS = ["ring", "tspc", "outbuf", "lf"]
F_REF = 250e6
F_DRIFT = 2.4e9

# runs
START = 2e-9
PERIODS = 6
STEPS_PER_PERIOD = 64
STEP_MIN, STEP_MAX = 1e-12, 3e-12
STAGES = ["p0", "p1", "p2", "p3", "p4"]
DRIFT_STOP = 100e-9
DRIFT_EARLY = (5e-9, 10e-9)
DRIFT_LATE = (95e-9, 100e-9)
KICK_WINDOW = (0.5e-9, 1.5e-9)

# loads: the output buffer drives 50 fF; the EBRM prescaler drives ten flip-flop and one
# clock-gate pins on Q and one clock gate on QB; the count prescaler one flip-flop pin.
# Pin capacitances are from the kit's SLVT Liberty at TT.
LOADS = {"clkout": "50f", "ck": "7.3f", "ckb": "2.36f", "ckc": "0.49f"}


class RingError(RuntimeError):
    pass


# measurement

def frequency(t, v, vdd, start=START, periods=PERIODS):
    """Frequency of V from its rising edges after START.

    The wave must swing rail to rail and hold its period within 3%,
    so a dying, common-mode or harmonic start is not taken for a clean one.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = edge_times(t, v, vdd / 2)
    edges = edges[edges >= start]
    if edges.size < periods + 1:
        raise MeasureError(f"{edges.size} rising edges after {start:g} s, {periods + 1} needed")
    window = (t >= edges[0]) & (t <= edges[-1])
    if v[window].min() > 0.1 * vdd or v[window].max() < 0.9 * vdd:
        raise MeasureError("output does not swing rail to rail")
    periods_seen = np.diff(edges)
    if periods_seen.std() > 0.03 * periods_seen.mean():
        raise MeasureError("period varies by more than 3%")
    return (edges.size - 1) / (edges[-1] - edges[0])


def settling(t, v, vdd, start=START):
    """Relative change of frequency from the first to the second half of the window after START."""
    edges = edge_times(t, v, vdd / 2)
    edges = edges[edges >= start]
    if edges.size < 7:
        raise MeasureError(f"{edges.size} rising edges after {start:g} s, 7 needed")
    half = edges.size // 2
    first = mean_frequency(edges[: half + 1], edges[0], edges[half])
    second = mean_frequency(edges[half:], edges[half], edges[-1])
    return second / first - 1


def complementary(t, p, n, vdd, start=START):
    """P and N must be in antiphase: a common-mode ring fails here."""
    rise = edge_times(t, p, vdd / 2)
    fall = edge_times(t, n, vdd / 2, rising=False)
    rise = rise[rise >= start]
    fall = fall[fall >= start]
    if rise.size < 2 or fall.size < 2:
        raise MeasureError("too few edges to compare P and N")
    period = np.mean(np.diff(rise))
    # a rise within half a period of either end has its partner outside the run
    rise = rise[(rise >= fall[0] - period / 2) & (rise <= fall[-1] + period / 2)]
    skew = np.array([np.min(np.abs(fall - r)) for r in rise])
    if np.max(skew) > 0.15 * period:
        raise MeasureError(f"P and N are not complementary (skew {np.max(skew) * 1e12:.1f} ps)")
    return skew


def ring_delay(t, stages, vdd, start=START):
    """Sum of the stage delays around the ring, in periods.

    STAGES are the waveforms of one line, each stage driven by the one
    before and the first by the last. The delay of a stage runs from a rise
    at its input to the next fall at its output. A ring in its fundamental
    mode gives half a period however its stages share it; the third mode
    gives one and a half. Edges are taken at the middle of each stage's own
    swing, since the ring's low level is the tail's and not VSS.
    """
    if len(stages) < 3:
        raise MeasureError("fewer than three stages")
    t = np.asarray(t, dtype=float)
    late = t >= start
    if late.sum() < 2:
        raise MeasureError("no waveform after the start")
    middles = [0.5 * (np.max(v[late]) + np.min(v[late])) for v in map(np.asarray, stages)]
    rises = [edge_times(t, v, m) for v, m in zip(stages, middles)]
    falls = [edge_times(t, v, m, rising=False) for v, m in zip(stages, middles)]
    first = rises[0][rises[0] >= start]
    if first.size < 3:
        raise MeasureError("too few edges to time the stages")
    period = np.median(np.diff(first))
    total = 0.0
    for k in range(len(stages)):
        rise = rises[k - 1][rises[k - 1] >= start]
        fall = falls[k]
        delays = [fall[fall > r][0] - r for r in rise if np.any(fall > r)]
        if not delays:
            raise MeasureError(f"stage {k} does not follow its input")
        total += float(np.median(delays))
    ratio = total / period
    if not 0.35 < ratio < 0.65:
        raise MeasureError(f"stages add up to {ratio:.2f} of a period, not the fundamental mode")
    return ratio


def drift(t, v, vdd, early=DRIFT_EARLY, late=DRIFT_LATE):
    """Frequency over LATE against EARLY, in percent."""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or t[0] > early[0] or t[-1] < late[1]:
        raise MeasureError("run does not cover both drift windows")
    edges = edge_times(t, v, vdd / 2)
    return 100 * (mean_frequency(edges, *late) / mean_frequency(edges, *early) - 1)


def figures(table):
    """Band figures from {band: (f at 0.2 V, f at 0.5 V)}.

    Bands are taken in order of their frequency at 0.2 V, so the code
    order does not need to be monotonic.
    """
    if len(table) < 2:
        raise MeasureError("fewer than two bands")
    rows = sorted(table.values())
    low = np.array([r[0] for r in rows], dtype=float)
    high = np.array([r[1] for r in rows], dtype=float)
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("a band has no frequency")
    if np.any(low <= 0) or np.any(high <= low):
        raise MeasureError("a band does not rise with VCTRL")
    return {
        "f_low_ghz": low.min() / 1e9,
        "f_high_ghz": high.max() / 1e9,
        "overlap_pct": 100 * np.min((high[:-1] - low[1:]) / low[1:]),
        "fine_range_pct": 100 * np.min(high / low - 1),
        "max_step_pct": 100 * np.max(low[1:] / low[:-1] - 1),
    }


def gain_over_n(f_below, f_above, step, f_ref=F_REF):
    """K_VCO/N in Hz/V from the frequencies at two control voltages STEP apart.

    N = f/f_ref at the mid point, so K_VCO/N = K_VCO f_ref / f.
    """
    if step <= 0 or f_below <= 0 or f_above <= f_below:
        raise MeasureError("gain needs two rising frequencies a positive step apart")
    return (f_above - f_below) / step * f_ref / (0.5 * (f_above + f_below))


def nearest(estimates, target):
    """Band whose estimate is nearest TARGET."""
    if not estimates:
        raise MeasureError("no band to choose from")
    return min(estimates, key=lambda band: abs(estimates[band] - target))


# decks

def loads():
    """The ring's next stages and wire loads on P, N and VCTRL, as in the core."""
    lumped = "".join(f"Cl_{net} {net} 0 {value}\n" for net, value in LOADS.items())
    wires = "".join(f"Cw_{net} {net} 0 {{cwire}}\n" for net in
                    ("p", "n", "vctrl", "clkout", "ck", "ckb", "ckc", "ckcb"))
    return ("xout p n clkout VDD 0 outbuf\n"
            "xtspc p n ck ckb VDD 0 tspc\n"
            "xtspc_count p n ckc ckcb VDD 0 tspc\n" + lumped + wires)


def band_bits(band):
    """BAND on the ring's band inputs, each through a kit inverter."""
    return "".join(held(f"band{i}", band >> i & 1) for i in range(5))


def start_state(band, vdd, start="zero", instance="x1"):
    """Initial voltages of the band plates and, for a common-mode start, the ring's lines."""
    state = {f"{instance}.{node}": level for node, level in ring_netlist.plates(band, vdd).items()}
    state.update({f"{instance}.{node}": level for node, level in ring_nodes(start, vdd).items()})
    return state


def ring_nodes(start, vdd):
    """Initial ring node voltages of a start: 'zero', or 'common' with P and N lines equal."""
    if start == "zero":
        return {}
    if start == "common":
        return {f"{side}{k}": vdd if k % 2 else 0.0 for side in "pn" for k in range(5)}
    raise ValueError(f"unknown start {start}")


def deck(includes, band, vctrl, stop, step, start, vdd, wave, preset=None):
    state = start_state(band, vdd, start)
    state["vctrl"] = vctrl if preset is None else preset
    initial = " ".join(f"v({node})={level:.4g}" for node, level in state.items())
    return f"""* ring band {band} at {vctrl} V, {start} start
{includes}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vring vring 0 {{vdd}}
Vfilter icp 0 {vctrl}
{band_bits(band)}xlf icp preset vctrl 0 lf
X1 vctrl band4 band3 band2 band1 band0 p n vring 0 ring
{loads()}.ic {initial}
.option method=trap
.tran {step * 1e12:.3f}p {stop * 1e9:.4f}n 0 {step * 1e12:.3f}p uic
.control
run
wrdata {wave} v(p) v(n) i(Vring) v(vctrl) v(x1.p0) v(x1.p1) v(x1.p2) v(x1.p3) v(x1.p4)
echo DECK_DONE
.endc
.end
"""


def guess(band, vdd):
    """Rough frequency of BAND at 0.35 V, for the run length and step."""
    return 5.6e9 * 0.968 ** band * (vdd / 0.7) ** 4


def simulate(includes, band, vctrl, folder, vdd, start, stop=None, f_guess=None, preset=None, tag=""):
    """Run one band in a folder of its own and return its waveform.

    The step is a 64th of a period. A run that ends too early is repeated
    long enough, one whose step proves too coarse is repeated finer, and one
    that aborts is repeated at half the step. PRESET is VCTRL's initial
    voltage when it differs from VCTRL, the filter's input.
    """
    name = f"ring_{start}_{band}_{vctrl:.3f}{tag}"
    folder = spice.spiceinit(Path(folder) / name)
    cells = spice.bench_cells(folder, ["INVx1"])
    f = f_guess or guess(band, vdd)
    step = float(np.clip(1 / (STEPS_PER_PERIOD * f), STEP_MIN, STEP_MAX))
    length = stop or START + (PERIODS + 2) / f
    for attempt in range(4):
        try:
            spice.run(name, deck(includes + cells, band, vctrl, length, step, start, vdd, "wave.data", preset),
                      folder)
        except spice.SimulationError:
            # the kit's models abort now and then at a large step
            if attempt == 3 or step <= STEP_MIN:
                raise
            step = max(STEP_MIN, step / 2)
            continue
        wave = spice.read_wrdata(folder / "wave.data", ["p", "n", "i", "vctrl"] + STAGES)
        edges = edge_times(wave["time"], wave["p"], vdd / 2)
        edges = edges[edges >= START]
        if edges.size < 2:
            return wave
        seen = (edges.size - 1) / (edges[-1] - edges[0])
        coarse = step * seen * STEPS_PER_PERIOD > 1.3 and step > STEP_MIN
        short = stop is None and edges.size < PERIODS + 1
        if not (coarse or short):
            return wave
        if coarse:
            step = float(np.clip(1 / (STEPS_PER_PERIOD * seen), STEP_MIN, STEP_MAX))
        if short:
            length = START + (PERIODS + 2) / seen
    raise spice.SimulationError(f"band {band} at {vctrl} V did not run to a measurable end")


def check(wave, vdd):
    """Frequency, power, settling and largest P to N skew (in periods) of a run that must
    oscillate differentially."""
    t = wave["time"]
    f = frequency(t, wave["p"], vdd)
    skew = complementary(t, wave["p"], wave["n"], vdd)
    ring_delay(t, [wave[node] for node in STAGES], vdd)
    keep = t >= START
    power = -vdd * np.trapezoid(wave["i"][keep], t[keep]) / (t[keep][-1] - t[keep][0])
    return f, power, settling(t, wave["p"], vdd), float(np.max(skew) * f)


def measure(includes, band, vctrl, folder, vdd, start="zero", f_guess=None):
    """Frequency (Hz) and supply power (W) of one band at one VCTRL.

    INCLUDES are the header and netlist .include lines (spice.standalone
    or spice.includes) and must hold ring, tspc, outbuf and lf; FOLDER is the
    run folder, VDD the corner's supply. The power is that of the ring and
    its restorers.
    """
    f, power = check(simulate(includes, band, vctrl, folder, vdd, start, f_guess=f_guess), vdd)[:2]
    return f, power


def _job(args):
    includes, band, vctrl, folder, vdd, start = args
    try:
        wave = simulate(includes, band, vctrl, folder, vdd, start)
        return band, vctrl, check(wave, vdd), None
    except (spice.SimulationError, MeasureError) as err:
        return band, vctrl, None, f"{type(err).__name__}: {err}"


def start_of(band, vctrl):
    """Even bands start from zero at 0.2 V and common-mode at 0.5 V, odd bands the other way."""
    return "zero" if (band % 2 == 0) == (vctrl == VCTRL_LOW) else "common"


def sweep(includes, folder, vdd, bands=BANDS, vctrls=(VCTRL_LOW, VCTRL_HIGH), start=None):
    """(band, vctrl, (f, power, settling) or None, error) for every band and VCTRL.

    With START None each run takes the start given by start_of.
    """
    jobs = [(includes, b, v, str(folder), vdd, start or start_of(b, v)) for b in bands for v in vctrls]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(_job, jobs))


def kick(t, vctrl, preset, window=KICK_WINDOW):
    """Mean VCTRL over WINDOW above its initial voltage PRESET."""
    return window_mean(t, vctrl, *window) - preset


def drift_run(includes, band, folder, vdd):
    """Drift at a fixed VCTRL, and VCTRL's own move between the two windows.

    The ring's start from zero lifts VCTRL by about 2 mV through C3, and the
    lift decays through R3 over tens of nanoseconds, which alone moves the
    frequency by 0.05%. A short run measures the lift, and the drift run
    starts VCTRL that much below the filter's input.
    """
    short = simulate(includes, band, VCTRL_MID, folder, vdd, "zero", stop=KICK_WINDOW[1],
                     f_guess=guess(band, vdd), tag="_kick")
    lift = kick(short["time"], short["vctrl"], VCTRL_MID)
    wave = simulate(includes, band, VCTRL_MID, folder, vdd, "zero", stop=DRIFT_STOP,
                    f_guess=guess(band, vdd), preset=VCTRL_MID - lift)
    t = wave["time"]
    complementary(t, wave["p"], wave["n"], vdd)
    move = window_mean(t, wave["vctrl"], *DRIFT_LATE) - window_mean(t, wave["vctrl"], *DRIFT_EARLY)
    return drift(t, wave["p"], vdd), lift, move


def _middle(args):
    includes, band, folder, vdd = args
    try:
        return check(simulate(includes, band, VCTRL_MID, folder, vdd, "zero", tag="_search"), vdd)[0]
    except (spice.SimulationError, MeasureError) as error:
        print(f"band {band} at {VCTRL_MID} V left out of the drift band's search: {error}", file=sys.stderr)
        return np.nan


def _slope(args):
    includes, band, folder, vdd = args
    f_below, _ = measure(includes, band, VCTRL_MID - SLOPE_STEP / 2, folder, vdd)
    f_above, _ = measure(includes, band, VCTRL_MID + SLOPE_STEP / 2, folder, vdd)
    return gain_over_n(f_below, f_above, SLOPE_STEP)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run standalone at this corner")
    args = parser.parse_args()

    folder, includes = spice.bench_folder("ring", args.corner, CELLS)
    vdd = spice.corner()["vdd"]

    # The drift run is the longest, so its band is found first and it runs beside the sweep.
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        middle = setting.search_bands(lambda bands: list(pool.map(_middle, [(includes, b, str(folder), vdd)
                                                                            for b in bands])),
                                      F_DRIFT, len(BANDS))
    drift_band = int(np.nanargmin(np.abs(middle - F_DRIFT)))
    drifting = ProcessPoolExecutor(max_workers=1)
    drift_result = drifting.submit(drift_run, includes, drift_band, str(folder), vdd)

    results = sweep(includes, folder, vdd)
    failed = [r for r in results if r[3]]
    for band, vctrl, _, error in failed:
        print(f"band {band} at {vctrl} V, {start_of(band, vctrl)} start: {error}", file=sys.stderr)
    spice.figure("start_failures", len(failed))

    table = {}
    for band, vctrl, value, _ in results:
        if value:
            table.setdefault(band, {})[vctrl] = value
    (Path(folder) / "ring_bands.json").write_text(json.dumps(
        {str(b): {str(v): list(x) for v, x in d.items()} for b, d in table.items()}, indent=1))
    for band in sorted(table):
        row = table[band]
        if len(row) == 2:
            low, high = row[VCTRL_LOW][0], row[VCTRL_HIGH][0]
            print(f"band {band:2d}  {low / 1e9:6.3f}  {high / 1e9:6.3f} GHz  "
                  f"{100 * (high / low - 1):5.1f}%  {row[VCTRL_HIGH][1] * 1e3:5.2f} mW", file=sys.stderr)
    if failed:
        sys.exit(1)

    values = figures({b: (d[VCTRL_LOW][0], d[VCTRL_HIGH][0]) for b, d in table.items()})
    for name in ("f_low_ghz", "f_high_ghz", "overlap_pct", "fine_range_pct", "max_step_pct"):
        spice.figure(name, values[name])
    spice.figure("settle_pct", 100 * max(abs(x[2]) for d in table.values() for x in d.values()))
    spice.figure("pn_skew_pct", 100 * max(x[3] for d in table.values() for x in d.values()))

    # the mid point of each band, from its two ends
    mid = {b: np.sqrt(d[VCTRL_LOW][0] * d[VCTRL_HIGH][0]) for b, d in table.items()}
    slowest, fastest = min(mid, key=mid.get), max(mid, key=mid.get)
    near_top = nearest({b: d[VCTRL_HIGH][0] for b, d in table.items()}, 4.8e9)
    spice.figure("power_mw", 1e3 * table[near_top][VCTRL_HIGH][1])

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        gains = list(pool.map(_slope, [(includes, b, str(folder), vdd) for b in (slowest, fastest)]))
    spice.figure("kvco_n_min_mhz_v", min(gains) / 1e6)
    spice.figure("kvco_n_max_mhz_v", max(gains) / 1e6)

    change, lift, move = drift_result.result()
    drifting.shutdown()
    spice.figure("drift_band", drift_band)
    spice.figure("drift_pct", change)
    spice.figure("kick_mv", 1e3 * lift)
    spice.figure("drift_vctrl_mv", 1e3 * move)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)

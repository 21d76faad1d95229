#!/usr/bin/env python3
"""Ring oscillator bench: every band at VCTRL 0.2 and 0.5 V under its real load."""

import argparse
import json
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from dawrim import setting, spice
from dawrim.measure import MeasureError, edge_times, mean_frequency, window_mean
from dawrim.ring import STAGES, check, complementary, frequency, guess, measure, ring_delay, simulate

BANDS = range(32)
VCTRL_LOW = 0.2
VCTRL_HIGH = 0.5
VCTRL_MID = 0.35
SLOPE_STEP = 0.02
WORKERS = 3
CELLS = ["ring", "tspc", "outbuf", "lf"]
F_REF = 250e6
F_DRIFT = 2.4e9

DRIFT_STOP = 100e-9
DRIFT_EARLY = (5e-9, 10e-9)
DRIFT_LATE = (95e-9, 100e-9)
KICK_WINDOW = (0.5e-9, 1.5e-9)

# Each band and VCTRL is started both ways. The start that start_of gives is the sweep's run, and
# the other is judged from 1 ns over four periods, sized from the sweep's frequency. At tt all 128
# starts already passed the same check from 0.15 ns on.
STARTS = ("zero", "common")
CHECK_START = 1e-9
CHECK_PERIODS = 4


# measurement


def drift(t, v, vdd, early=DRIFT_EARLY, late=DRIFT_LATE):
    """Frequency over LATE against EARLY, in percent."""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or t[0] > early[0] or t[-1] < late[1]:
        raise MeasureError("run does not cover both drift windows")
    edges = edge_times(t, v, vdd / 2)
    return 100 * (mean_frequency(edges, *late) / mean_frequency(edges, *early) - 1)


def differential(wave, vdd, start=CHECK_START, periods=CHECK_PERIODS):
    """Frequency of a run that must oscillate rail to rail, with P and N in antiphase, in the
    fundamental mode from START on."""
    t = wave["time"]
    f = frequency(t, wave["p"], vdd, start=start, periods=periods)
    complementary(t, wave["p"], wave["n"], vdd, start=start)
    ring_delay(t, [wave[node] for node in STAGES], vdd, start=start)
    return f


def check_length(f, start=CHECK_START, periods=CHECK_PERIODS):
    """Run length of a start check at frequency F, half a period past the last edge it needs."""
    if not f > 0:
        raise MeasureError("a start check needs a positive frequency")
    return start + (periods + 1.5) / f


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


def start_plan(bands=BANDS, vctrls=(VCTRL_LOW, VCTRL_HIGH)):
    """(band, vctrl, start, swept) for both starts of every band at every VCTRL.

    SWEPT marks the start that the sweep runs; the other one is a start check.
    """
    return [(b, v, s, s == start_of(b, v)) for b in bands for v in vctrls for s in STARTS]


def sweep(includes, folder, vdd, bands=BANDS, vctrls=(VCTRL_LOW, VCTRL_HIGH), start=None):
    """(band, vctrl, (f, power, settling) or None, error) for every band and VCTRL.

    With START None each run takes the start given by start_of.
    """
    jobs = [(includes, b, v, str(folder), vdd, start or start_of(b, v)) for b in bands for v in vctrls]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(_job, jobs))


def _start_job(args):
    includes, band, vctrl, folder, vdd, start, f = args
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # without the sweep's frequency the run takes the sweep's own length and retries
        wave = simulate(includes, band, vctrl, folder, vdd, start, stop=check_length(f) if f else None,
                        f_guess=f, tag="_check")
        differential(wave, vdd)
        error = None
    except (spice.SimulationError, MeasureError) as err:
        error = f"{type(err).__name__}: {err}"
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return band, vctrl, start, error, seconds


def start_checks(includes, folder, vdd, swept, bands=BANDS, vctrls=(VCTRL_LOW, VCTRL_HIGH)):
    """(band, vctrl, start, error, CPU seconds) for every start that the sweep does not run.

    SWEPT maps (band, vctrl) to the sweep's frequency, which sizes the run.
    """
    jobs = [(includes, b, v, str(folder), vdd, s, swept.get((b, v)))
            for b, v, s, in_sweep in start_plan(bands, vctrls) if not in_sweep]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(_start_job, jobs))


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
    swept = {(band, vctrl): value[0] for band, vctrl, value, _ in results if value}
    checks = start_checks(includes, folder, vdd, swept)
    failed = [(band, vctrl, start_of(band, vctrl), error) for band, vctrl, _, error in results if error]
    failed += [(band, vctrl, start, error) for band, vctrl, start, error, _ in checks if error]
    for band, vctrl, start, error in failed:
        print(f"band {band} at {vctrl} V, {start} start: {error}", file=sys.stderr)
    spice.figure("start_runs", len(results) + len(checks))
    spice.figure("start_failures", len(failed))
    spice.figure("start_check_cpu_s", sum(seconds for *_, seconds in checks))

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
    # the figures below need every band at both ends
    if len(swept) < len(results):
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

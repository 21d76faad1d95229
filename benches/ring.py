#!/usr/bin/env python3
"""Ring oscillator bench: every band at VCTRL 0.2 and 0.5 V."""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from dawrim import spice
from dawrim.measure import MeasureError, edge_times

BANDS = range(32)
VCTRL_LOW = 0.2
VCTRL_HIGH = 0.5
LOAD = "2f"
STEP = "2p"
SETTLE = 1.5e-9
PERIODS = 6
FIRST_STOP = 5e-9


class RingError(RuntimeError):
    pass


def frequency(t, v, vdd, settle=SETTLE, periods=PERIODS):
    """Frequency of V from its rising edges after SETTLE.

    The wave must swing rail to rail and hold its period within 3%,
    so a dying, common-mode or harmonic start is not taken for a clean one.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = edge_times(t, v, vdd / 2)
    edges = edges[edges >= settle]
    if edges.size < periods + 1:
        raise MeasureError(f"{edges.size} rising edges after {settle:g} s, {periods + 1} needed")
    window = (t >= edges[0]) & (t <= edges[-1])
    if v[window].min() > 0.1 * vdd or v[window].max() < 0.9 * vdd:
        raise MeasureError("output does not swing rail to rail")
    periods_seen = np.diff(edges)
    if periods_seen.std() > 0.03 * periods_seen.mean():
        raise MeasureError("period varies by more than 3%")
    return (edges.size - 1) / (edges[-1] - edges[0])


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


def deck(includes, band, vctrl, stop, start="zero"):
    bits = "\n".join(
        f"Vband{i} band{i} 0 {{{'vdd' if band >> i & 1 else 0}}}" for i in range(5)
    )
    initial = ""
    if start == "split":
        # p and n lines equal, each in a legal ring state
        state = " ".join(
            f"v(x1.{side}{k})={{{'vdd' if k % 2 else 0}}}" for side in "pn" for k in range(5)
        )
        initial = f".ic {state}\n"
    return f"""* ring band {band} at {vctrl} V
{includes}
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl}
{bits}
X1 vctrl band4 band3 band2 band1 band0 p n vdd 0 ring
Cp p 0 {LOAD}
Cn n 0 {LOAD}
Cw_p p 0 {{cwire}}
Cw_n n 0 {{cwire}}
{initial}.option method=trap
.tran 1p {stop * 1e9:.3f}n 0 {STEP} uic
.control
run
wrdata wave_{start}_{band}_{vctrl}.data v(p) v(n) i(Vdd)
echo DECK_DONE
.endc
.end
"""


def measure(includes, band, vctrl, folder, vdd, start="zero"):
    """Frequency (Hz) and supply power (W) of one band at one VCTRL.

    INCLUDES are the header and netlist .include lines (spice.standalone
    or spice.includes), FOLDER the run folder, VDD the corner's supply.
    A run too short for the band is repeated once, long enough.
    """
    stop = FIRST_STOP
    for _ in range(2):
        name = f"ring_{start}_{band}_{vctrl}"
        spice.run(name, deck(includes, band, vctrl, stop, start), folder)
        wave = spice.read_wrdata(Path(folder) / f"wave_{start}_{band}_{vctrl}.data", ["p", "n", "i"])
        t = wave["time"]
        edges = edge_times(t, wave["p"], vdd / 2)
        edges = edges[edges >= SETTLE]
        if edges.size >= PERIODS + 1 or edges.size < 2:
            break
        stop = SETTLE + (PERIODS + 2) * np.mean(np.diff(edges))
    f = frequency(t, wave["p"], vdd)
    complementary(t, wave["p"], wave["n"], vdd)
    keep = t >= SETTLE
    power = -vdd * np.trapezoid(wave["i"][keep], t[keep]) / (t[keep][-1] - t[keep][0])
    return f, power


def complementary(t, p, n, vdd):
    """P and N must be in antiphase: a common-mode ring fails here."""
    rise = edge_times(t, p, vdd / 2)
    fall = edge_times(t, n, vdd / 2, rising=False)
    rise = rise[rise >= SETTLE]
    fall = fall[fall >= SETTLE]
    if rise.size < 2 or fall.size < 2:
        raise MeasureError("too few edges to compare P and N")
    period = np.mean(np.diff(rise))
    # a rise within half a period of either end has its partner outside the run
    rise = rise[(rise >= fall[0] - period / 2) & (rise <= fall[-1] + period / 2)]
    skew = np.array([np.min(np.abs(fall - r)) for r in rise])
    if np.max(skew) > 0.15 * period:
        raise MeasureError(f"P and N are not complementary (skew {np.max(skew) * 1e12:.1f} ps)")
    return skew


def _job(args):
    includes, band, vctrl, folder, vdd, start = args
    try:
        return band, vctrl, measure(includes, band, vctrl, folder, vdd, start), None
    except (spice.SimulationError, MeasureError) as err:
        return band, vctrl, None, f"{type(err).__name__}: {err}"


def sweep(includes, folder, vdd, bands=BANDS, vctrls=(VCTRL_LOW, VCTRL_HIGH), start="zero"):
    jobs = [(includes, b, v, str(folder), vdd, start) for b in bands for v in vctrls]
    with ProcessPoolExecutor(max_workers=2) as pool:
        return list(pool.map(_job, jobs))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run standalone at this corner")
    parser.add_argument("--start", choices=("zero", "split"), default="zero")
    args = parser.parse_args()

    if args.corner:
        folder = spice.ROOT / "build/dev/ring" / args.corner
        includes = spice.standalone(folder, args.corner, ["ring"])
        vdd = spice.corners()[args.corner]["vdd"]
    else:
        folder = spice.workdir()
        includes = spice.includes()
        vdd = spice.corner()["vdd"]

    results = sweep(includes, folder, vdd, start=args.start)
    failed = [r for r in results if r[3]]
    for band, vctrl, _, error in failed:
        print(f"band {band} at {vctrl} V: {error}", file=sys.stderr)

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
                  f"{100 * (high / low - 1):5.1f}%  {row[VCTRL_HIGH][1] * 1e3:5.2f} mW")
    if failed:
        sys.exit(1)

    values = figures({b: (d[VCTRL_LOW][0], d[VCTRL_HIGH][0]) for b, d in table.items()})
    for name in ("f_low_ghz", "f_high_ghz", "overlap_pct", "fine_range_pct", "max_step_pct"):
        spice.figure(name, values[name])


if __name__ == "__main__":
    main()

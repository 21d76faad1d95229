"""The ring's local tuning slope on transistors against the model's interpolations of its table.

Three bands of one corner, those whose 0.35 V entry in the committed parameter set is nearest 2.4,
3.6 and 4.8 GHz, are each swept over VCTRL 0.2 to 0.5 V in 10 mV steps in one staircase run. The
slope from central differences of the sweep (one-sided over three points at its ends) is compared
with a not-a-knot cubic spline through the set's five table points and with the quadratics through
three of them that the model used before the spline. Under signoff it reads the corner from the
environment and writes into the run folder; with --corner it runs on its own into
build/dev/ring_slope/CORNER.

    build/venv/bin/python -m tools.ring_slope --corner tt
"""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from dawrim import ring, spice
from dawrim.measure import MeasureError, edge_times
from dawrim.spice import note
from model.params import ModelParameters, ParameterError

CELLS = ["ring", "tspc", "outbuf", "lf"]
CASES = spice.ROOT / "tests/cases"
TARGETS = (2.4e9, 3.6e9, 4.8e9)
SWEEP = np.round(np.linspace(0.2, 0.5, 31), 3)
INNER = (0.23, 0.47)
PERIODS = 8
WORKERS = 3
# plateaus are sized for a band 3% slower than its lowest table entry
GUESS_MARGIN = 0.97


# bands and models


def chosen_bands(params):
    """Bands whose 0.35 V entry is nearest each of TARGETS."""
    column = params.ring[:, int(np.argmin(np.abs(params.ring_vctrl - 0.35)))]
    return [int(np.argmin(np.abs(column - target))) for target in TARGETS]


def spline_slope(grid, row, vctrl):
    return CubicSpline(grid, row, bc_type="not-a-knot")(vctrl, 1)


def quadratic_piece(grid, x):
    """Table points of the quadratic that the earlier model took at X."""
    last = grid.size - 1
    first = 0
    while first < last - 2 and x > grid[first + 1]:
        first += 1
    return slice(first, first + 3)


def quadratic_slope(grid, row, vctrl):
    """Slope of the earlier model's quadratics at each VCTRL.

    Where two pieces meet, the mean of both sides is taken, as the model's
    central difference over 0.1 mV gave it.
    """
    grid = np.asarray(grid, dtype=float)
    row = np.asarray(row, dtype=float)
    slopes = []
    for x in np.atleast_1d(vctrl):
        pieces = (quadratic_piece(grid, max(x - 1e-9, grid[0])), quadratic_piece(grid, min(x + 1e-9, grid[-1])))
        slopes.append(np.mean([parabola_slope(grid[piece], row[piece], x) for piece in pieces]))
    return np.array(slopes)


def parabola_slope(x, y, at):
    x0, x1, x2 = x
    y0, y1, y2 = y
    return (y0 * (2 * at - x1 - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (2 * at - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (2 * at - x0 - x1) / ((x2 - x0) * (x2 - x1)))


# staircase run

def sweep(includes, band, vdd, folder, slowest):
    """Frequency of BAND at every SWEEP voltage; SLOWEST (Hz) sizes the plateaus."""
    folder = spice.spiceinit(Path(folder))
    includes += spice.bench_cells(folder, ["INVx1"])
    plateau = ring.RING_SETTLE + (PERIODS + 1.5) / (GUESS_MARGIN * slowest)
    name = f"slope_b{band}"
    windows, step = ring.staircase_run(includes, band, vdd, plateau, name, folder, SWEEP)
    note(f"ring slope band {band}: ran at {step}s")

    wave = spice.read_wrdata(folder / f"{name}.data", ["p"])
    t, v = wave["time"], wave["p"]
    row = []
    for (start, stop), vctrl in zip(windows, SWEEP):
        inside = (t >= start) & (t <= stop)
        edges = edge_times(t[inside], v[inside], vdd / 2)
        if np.sum(edges >= start + ring.RING_SETTLE) < PERIODS + 1:
            raise MeasureError(f"band {band}: fewer than {PERIODS} periods on the {vctrl:.2f} V plateau")
        row.append(ring.frequency(t[inside], v[inside], vdd, start=start + ring.RING_SETTLE, periods=PERIODS))
    return np.array(row)


# comparison


def worst(error, low, high):
    """Largest error in magnitude between LOW and HIGH volts, and its VCTRL."""
    inside = (SWEEP >= low - 1e-9) & (SWEEP <= high + 1e-9)
    index = np.flatnonzero(inside)[np.argmax(np.abs(error[inside]))]
    return float(error[index]), float(SWEEP[index])


def compare(params, band, row):
    """Slopes of the sweep, the spline and the quadratics at every SWEEP voltage, and the sweep
    against the set at its table voltages (%)."""
    grid, table = params.ring_vctrl, params.ring[band]
    slopes = {"ring": np.gradient(row, SWEEP, edge_order=2),
              "spline": spline_slope(grid, table, SWEEP),
              "quadratic": quadratic_slope(grid, table, SWEEP)}
    at_grid = [int(np.argmin(np.abs(SWEEP - x))) for x in grid]
    offset = 100 * (row[at_grid] / table - 1)
    return slopes, offset


def report(corner, params, bands, rows, out):
    ranges = {"inner": INNER, "full": (SWEEP[0], SWEEP[-1])}
    figures = {f"{model}_{span}_error_pct": 0.0 for model in ("spline", "quadratic") for span in ranges}
    largest_offset = 0.0
    lines = []
    table_lines = []
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "band", "vctrl_v", "frequency_hz", "slope_hz_per_v", "spline_slope_hz_per_v",
                         "quadratic_slope_hz_per_v"])
        for band, row in zip(bands, rows):
            slopes, offset = compare(params, band, row)
            for k, vctrl in enumerate(SWEEP):
                writer.writerow([corner, band, f"{vctrl:.3f}", f"{row[k]:.9g}", f"{slopes['ring'][k]:.6g}",
                                 f"{slopes['spline'][k]:.6g}", f"{slopes['quadratic'][k]:.6g}"])

            cells = []
            for model in ("spline", "quadratic"):
                error = 100 * (slopes[model] / slopes["ring"] - 1)
                for span, (low, high) in ranges.items():
                    value, where = worst(error, low, high)
                    cells.append(f"{value:+7.2f} at {where:.2f}")
                    key = f"{model}_{span}_error_pct"
                    if abs(value) > abs(figures[key]):
                        figures[key] = value
            lines.append(f"{band:4d} {params.ring[band, 2] / 1e9:7.3f}  " + "  ".join(cells))
            table_lines.append(f"{band:4d}  " + " ".join(f"{x:+7.3f}" for x in offset))
            largest_offset = max(largest_offset, float(np.max(np.abs(offset))))

    note(f"ring slope at {corner}: worst slope error (%) against central differences of the sweep, at VCTRL (V)")
    note("band  f35 GHz  spline 0.23-0.47   spline 0.20-0.50   quadratic 0.23-0.47  quadratic 0.20-0.50")
    for line in lines:
        note(line)
    note("sweep against the set (%) at " + ", ".join(f"{x:g}" for x in params.ring_vctrl) + " V")
    for line in table_lines:
        note(line)
    note(f"points in {out}")
    return figures, largest_offset


def main():
    parser = argparse.ArgumentParser(description="Ring slope on transistors against the model's interpolations.")
    parser.add_argument("--corner", help="run on its own at this corner, into build/dev/ring_slope/CORNER")
    args = parser.parse_args()

    folder, includes = spice.bench_folder("ring_slope", args.corner, CELLS)
    corner = spice.corner()
    params = ModelParameters.read(CASES / f"model_{corner['name']}.txt")
    bands = chosen_bands(params)
    note(f"ring slope at {corner['name']}: bands {bands}, {SWEEP.size} points from {SWEEP[0]} to {SWEEP[-1]} V")

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = [pool.submit(sweep, includes, band, corner["vdd"], folder / f"band{band}", params.ring[band].min())
                for band in bands]
        rows = [run.result() for run in runs]

    figures, offset = report(corner["name"], params, bands, rows, folder / "ring_slope.csv")
    for name, value in figures.items():
        spice.figure(name, value)
    spice.figure("set_offset_pct", offset)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ParameterError, spice.SimulationError) as error:
        print(f"ring slope failed: {error}", file=sys.stderr)
        sys.exit(1)

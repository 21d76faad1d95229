"""Parameter file of the real-number model, and the same tables in Python.

The interpolation here must match model/dawrim_params.sv, where the file's
format is given.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

BANDS = 32
CODES = 16
MAX_POINTS = 8
F_REF = 250e6


class ParameterError(ValueError):
    pass


@dataclass
class ModelParameters:
    vdd: float
    pfd_reset: float                 # s
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    preset_tap: list                 # V, PRESET_SEL 0 to 3
    preset_resistance: list          # Ohm, same order
    ring_vctrl: np.ndarray           # V
    ring: np.ndarray                 # Hz, [band, point]
    pump_vctrl: np.ndarray           # V
    pump_up: np.ndarray              # A, [code, point]
    pump_dn: np.ndarray              # A, [code, point]

    def __post_init__(self):
        self.ring_vctrl = np.asarray(self.ring_vctrl, dtype=float)
        self.ring = np.asarray(self.ring, dtype=float)
        self.pump_vctrl = np.asarray(self.pump_vctrl, dtype=float)
        self.pump_up = np.asarray(self.pump_up, dtype=float)
        self.pump_dn = np.asarray(self.pump_dn, dtype=float)
        self.check()

    def check(self):
        if not 3 <= self.ring_vctrl.size <= MAX_POINTS or np.any(np.diff(self.ring_vctrl) <= 0):
            raise ParameterError("ring grid needs 3 to 8 rising control voltages")
        if not 2 <= self.pump_vctrl.size <= MAX_POINTS or np.any(np.diff(self.pump_vctrl) <= 0):
            raise ParameterError("pump grid needs 2 to 8 rising control voltages")
        if self.ring.shape != (BANDS, self.ring_vctrl.size):
            raise ParameterError(f"ring table is {self.ring.shape}, not {BANDS} bands on the grid")
        for name in ("pump_up", "pump_dn"):
            if getattr(self, name).shape != (CODES, self.pump_vctrl.size):
                raise ParameterError(f"{name} is not {CODES} codes on the grid")
        if len(self.preset_tap) != 4 or len(self.preset_resistance) != 4:
            raise ParameterError("four preset taps and resistances are needed")
        values = [self.vdd, self.pfd_reset, self.r1, self.c1, self.c2, self.r3, self.c3,
                  *self.preset_resistance]
        tables = [self.ring, self.pump_up, self.pump_dn]
        if not all(np.isfinite(v) and v > 0 for v in values) or not all(np.all(t > 0) for t in tables):
            raise ParameterError("a value is missing, zero or negative")

    # file

    def write(self, path, comments=()):
        """Write the file; COMMENTS are lines put at its top, each after a #."""
        lines = [f"# {text}" for text in comments]
        lines += [f"vdd 0 1 {self.vdd:.9g}", f"pfd_reset 0 1 {self.pfd_reset:.9g}",
                  "filter 0 5 " + " ".join(f"{v:.9g}" for v in (self.r1, self.c1, self.c2, self.r3, self.c3))]
        for sel in range(4):
            lines.append(f"preset {sel} 2 {self.preset_tap[sel]:.9g} {self.preset_resistance[sel]:.9g}")
        lines.append(_row("ring_vctrl", 0, self.ring_vctrl))
        lines += [_row("ring", band, self.ring[band]) for band in range(BANDS)]
        lines.append(_row("pump_vctrl", 0, self.pump_vctrl))
        lines += [_row("pump_up", code, self.pump_up[code]) for code in range(CODES)]
        lines += [_row("pump_dn", code, self.pump_dn[code]) for code in range(CODES)]
        Path(path).write_text("\n".join(lines) + "\n")
        return Path(path)

    @classmethod
    def read(cls, path):
        records = {}
        text = Path(path).read_text()
        for number, line in enumerate(text.splitlines(), 1):
            tokens = line.split()
            if not tokens or tokens[0].startswith("#"):
                continue
            try:
                key, index, count = tokens[0], int(tokens[1]), int(tokens[2])
                values = [float(v) for v in tokens[3:]]
            except (IndexError, ValueError) as error:
                raise ParameterError(f"{path}: unreadable line {number}: {error}") from None
            if not 1 <= count <= MAX_POINTS or len(values) != count:
                raise ParameterError(f"{path}: line {number} holds {len(values)} numbers for a count of {count}")
            if (key, index) in records:
                raise ParameterError(f"{path}: record {key} {index} given twice")
            records[key, index] = values

        def take(key, index=0):
            if (key, index) not in records:
                raise ParameterError(f"{path}: no record {key} {index}")
            return records.pop((key, index))

        r1, c1, c2, r3, c3 = take("filter")
        presets = [take("preset", sel) for sel in range(4)]
        params = cls(
            vdd=take("vdd")[0], pfd_reset=take("pfd_reset")[0], r1=r1, c1=c1, c2=c2, r3=r3, c3=c3,
            preset_tap=[p[0] for p in presets], preset_resistance=[p[1] for p in presets],
            ring_vctrl=take("ring_vctrl"), ring=[take("ring", b) for b in range(BANDS)],
            pump_vctrl=take("pump_vctrl"), pump_up=[take("pump_up", c) for c in range(CODES)],
            pump_dn=[take("pump_dn", c) for c in range(CODES)])
        if records:
            raise ParameterError(f"{path}: unknown records {sorted(records)[:3]}")
        return params

    def largest_difference(self, other):
        """Largest relative difference of any value from OTHER's (a fraction), and the record it
        is in; the two sets must share their grids."""
        if not (np.array_equal(self.ring_vctrl, other.ring_vctrl)
                and np.array_equal(self.pump_vctrl, other.pump_vctrl)):
            raise ParameterError("the two parameter sets have different grids")
        records = {"vdd": (self.vdd, other.vdd), "pfd_reset": (self.pfd_reset, other.pfd_reset),
                   "filter": ([self.r1, self.c1, self.c2, self.r3, self.c3],
                              [other.r1, other.c1, other.c2, other.r3, other.c3]),
                   "preset": ([*self.preset_tap, *self.preset_resistance],
                              [*other.preset_tap, *other.preset_resistance]),
                   "ring": (self.ring, other.ring), "pump_up": (self.pump_up, other.pump_up),
                   "pump_dn": (self.pump_dn, other.pump_dn)}
        worst, where = 0.0, None
        for name, (mine, theirs) in records.items():
            mine, theirs = np.asarray(mine, dtype=float), np.asarray(theirs, dtype=float)
            difference = float(np.max(np.abs(mine / theirs - 1.0)))
            if not np.isfinite(difference):
                raise ParameterError(f"record {name} cannot be compared")
            if where is None or difference > worst:
                worst, where = difference, name
        return worst, where

    # tables

    def ring_frequency(self, band, vctrl):
        """Frequency of BAND at VCTRL from the table (no scale or correction), in Hz."""
        return tuning_frequency(self.ring_vctrl, self.ring[band], vctrl)

    def ring_gain(self, band, vctrl):
        """Slope of the ring's frequency at VCTRL, in Hz/V, zero outside the grid."""
        return tuning_slope(self.ring_vctrl, self.ring[band], vctrl)

    def rest_voltage(self, band, frequency):
        """Control voltage at which BAND runs at FREQUENCY, by bisection over the grid."""
        low, high = self.ring_vctrl[0], self.ring_vctrl[-1]
        if not self.ring_frequency(band, low) <= frequency <= self.ring_frequency(band, high):
            raise ParameterError(f"band {band} does not reach {frequency / 1e9:.4f} GHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.ring_frequency(band, middle) < frequency:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def pump_current(self, code, vctrl, down=False):
        grid = self.pump_vctrl
        row = self.pump_dn[code] if down else self.pump_up[code]
        if vctrl <= grid[0]:
            if not down:
                return row[0]
            return 0.0 if vctrl <= 0 else row[0] * vctrl / grid[0]
        if vctrl >= grid[-1]:
            if down:
                return row[-1]
            return 0.0 if vctrl >= self.vdd else row[-1] * (self.vdd - vctrl) / (self.vdd - grid[-1])
        return float(np.interp(vctrl, grid, row))

    def icp(self, code, vctrl):
        """Mean of the up and down currents, the pump's gain in the linear model."""
        return 0.5 * (self.pump_current(code, vctrl) + self.pump_current(code, vctrl, down=True))


def tuning_frequency(grid, row, vctrl):
    """One band's frequency at VCTRL from its ROW on GRID: a not-a-knot cubic spline through every
    point, the end values held outside the grid."""
    grid = np.asarray(grid, dtype=float)
    value, _ = _spline(grid, row, min(max(vctrl, grid[0]), grid[-1]))
    return value


def tuning_slope(grid, row, vctrl):
    """Slope of tuning_frequency at VCTRL in Hz/V, zero outside the grid."""
    grid = np.asarray(grid, dtype=float)
    if not grid[0] <= vctrl <= grid[-1]:
        return 0.0
    _, slope = _spline(grid, row, vctrl)
    return slope


def _spline_slopes(grid, row):
    """Slopes at the points of the not-a-knot cubic spline through ROW on GRID.

    Three points give the one parabola through them, as scipy's CubicSpline does.
    """
    x = np.asarray(grid, dtype=float)
    y = np.asarray(row, dtype=float)
    n = x.size
    h = np.diff(x)
    secant = np.diff(y) / h
    matrix = np.zeros((n, n))
    rhs = np.zeros(n)

    # second derivative continuous at inner points
    for i in range(1, n - 1):
        matrix[i, i - 1:i + 2] = h[i], 2 * (h[i - 1] + h[i]), h[i - 1]
        rhs[i] = 3 * (h[i] * secant[i - 1] + h[i - 1] * secant[i])

    if n == 3:
        matrix[0, :2] = 1, 1
        rhs[0] = 2 * secant[0]
        matrix[2, 1:] = 1, 1
        rhs[2] = 2 * secant[1]
    else:
        # third derivative continuous at the second and the last but one point
        span = x[2] - x[0]
        matrix[0, :2] = h[1], span
        rhs[0] = ((h[0] + 2 * span) * h[1] * secant[0] + h[0] ** 2 * secant[1]) / span
        span = x[-1] - x[-3]
        matrix[-1, -2:] = span, h[-2]
        rhs[-1] = (h[-1] ** 2 * secant[-2] + (2 * span + h[-1]) * h[-2] * secant[-1]) / span
    return np.linalg.solve(matrix, rhs)


def _spline(grid, row, x):
    """Value and slope of the spline at X, which must lie within the grid."""
    row = np.asarray(row, dtype=float)
    slopes = _spline_slopes(grid, row)
    k = min(int(np.searchsorted(grid, x, side="right")) - 1, grid.size - 2)
    h = grid[k + 1] - grid[k]
    secant = (row[k + 1] - row[k]) / h
    square = (3 * secant - 2 * slopes[k] - slopes[k + 1]) / h
    cube = (slopes[k] + slopes[k + 1] - 2 * secant) / h**2
    t = x - grid[k]
    return (float(row[k] + t * (slopes[k] + t * (square + t * cube))),
            float(slopes[k] + t * (2 * square + 3 * t * cube)))


def _row(key, index, values):
    values = np.asarray(values, dtype=float)
    return f"{key} {index} {values.size} " + " ".join(f"{v:.9g}" for v in values)

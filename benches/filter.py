"""Filter bench: the loop filter alone, its transimpedance from the pump's node to VCTRL over
frequency at the corner's spread, and its zero and poles against the planned filter's."""

import numpy as np

from dawrim import spice
from dawrim.measure import MeasureError

CELLS = ["lf"]

# the planned filter (R1 12 k, C1 70 p, C2 1.2 p, R3 27 k, C3 0.3 p): zero at a tenth of the
# 1.9 MHz crossover, and the two poles of C2 and of R3 with C3, which C3 = C2/4 couples
PLANNED_ZERO = 189.47e3
PLANNED_POLES = (7.9696e6, 27.833e6)

# 1 TOhm gives the pump's node the DC path that the operating point needs; it moves the pole at
# the origin to a few millihertz
DECK = """* loop filter alone, transimpedance from ICP to VCTRL
{includes}Iin 0 icp dc 0 ac 1
xlf icp preset vctrl 0 lf
Rdc icp 0 1e12
.control
ac dec 40 1e3 1e10
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata filter.dat zr zi
echo DECK_DONE
.endc
.end
"""


def zero_and_poles(freq, impedance):
    """Zero and the two poles (Hz, poles rising) of Z(s) = (n0 + n1 s) / (s (1 + a2 s + a3 s^2)),
    fitted to the complex IMPEDANCE at FREQ by weighted linear least squares."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != impedance.shape or freq.size < 8:
        raise MeasureError("need eight or more frequencies, each with its impedance")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(impedance))) or np.any(freq <= 0):
        raise MeasureError("frequencies or impedances are not finite and positive")
    # s in units of 1 MHz keeps the four columns within a few decades of one another
    scale = 2 * np.pi * 1e6
    s = 2j * np.pi * freq / scale
    weight = 1 / np.abs(impedance * s)
    columns = np.stack([np.ones_like(s), s, -impedance * s ** 2, -impedance * s ** 3], axis=1) * weight[:, None]
    target = impedance * s * weight
    matrix = np.concatenate([columns.real, columns.imag])
    x, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    n0, n1, a2, a3 = x
    if not (n0 > 0 and n1 > 0 and a2 > 0 and a3 > 0):
        raise MeasureError("the response is not that of a filter with one zero and two poles")
    roots = np.roots([a3, a2, 1.0])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise MeasureError("the filter's poles are not real and in the left half-plane")
    poles = np.sort(-roots.real) * scale / (2 * np.pi)
    residue = np.max(np.abs(matrix @ x - np.concatenate([target.real, target.imag])))
    if residue > 1e-3:
        raise MeasureError(f"the fit misses the response by {residue:.2g} of its size")
    return n0 / n1 * scale / (2 * np.pi), tuple(poles)


def error_pct(measured, planned, spread):
    """Error of MEASURED against PLANNED moved by the corner's SPREAD (rscale times cscale)."""
    if not (measured > 0 and planned > 0 and spread > 0):
        raise MeasureError("frequencies and spread must be positive")
    return 100 * (measured * spread / planned - 1)


def figures(folder, includes, corner):
    spice.run("filter", DECK.format(includes=includes), folder)
    wave = spice.read_wrdata(folder / "filter.dat", ["zr", "zi"])
    zero, poles = zero_and_poles(wave["time"], wave["zr"] + 1j * wave["zi"])
    spread = corner["rscale"] * corner["cscale"]
    pole_errors = [error_pct(p, q, spread) for p, q in zip(poles, PLANNED_POLES)]
    return [("zero_khz", zero / 1e3), ("pole_low_mhz", poles[0] / 1e6), ("pole_high_mhz", poles[1] / 1e6),
            ("zero_error_pct", error_pct(zero, PLANNED_ZERO, spread)),
            ("pole_error_pct", pole_errors[int(np.argmax(np.abs(pole_errors)))])]


if __name__ == "__main__":
    spice.block_bench("filter", CELLS, figures)

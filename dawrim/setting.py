"""The logic's rules for band and pump trim, as the benches apply them."""

import re
import sys

import numpy as np

from dawrim.measure import MeasureError
from dawrim.spice import ROOT
from model.params import BANDS, CODES, F_REF, ModelParameters

# pump trim
# I_1X * 2^((2 code - 15)/15) nearest I_1X * KVN_NOMINAL / (K_VCO/N), where K_VCO/N is the
# frequency step between the outer preset taps over a nominal 0.2 V, as the logic counts it
I_1X = 10.5e-6
KVN_NOMINAL = 95e6
TAP_STEP = 0.2

S_WORD = 5

# the logic's tuning-curve shapes, by curve and predicted offset from the middle tap in 5 mV bins
SHAPE_SOURCE = ROOT / "rtl/pll_shape.sv"
SHAPE_BIN = 0.005
SHAPE_ENTRY = re.compile(r"^\s*\{2'd(\d), (-?)7'sd(\d+)\}:\s*return 9'd(\d+);\s*$")
SHAPE_LIMIT = re.compile(r"^\s*localparam int LIMIT_(\d) = (\d+);\s*$")
# the limits compare 4096 times the gain sum with LIMIT times the band sum, the gain entries
# counting 8 times as many cycles as the band entries and the band entries counting both edges
LIMIT_SCALE = 4 * 4096


def read_shape(path=SHAPE_SOURCE):
    """The logic's curves, each a dict of bin to ratio, and the limits between them, from the
    generated package."""
    curves, limits = {}, {}
    for line in path.read_text().splitlines():
        found = SHAPE_ENTRY.match(line)
        if found:
            curves.setdefault(int(found[1]), {})[int(found[3]) * (-1 if found[2] else 1)] = int(found[4]) / 256
        found = SHAPE_LIMIT.match(line)
        if found:
            limits[int(found[1])] = int(found[2])
    if not curves or sorted(curves) != list(range(len(curves))) or sorted(limits) != list(range(len(curves) - 1)):
        raise MeasureError(f"{path.name} holds no curves with their limits")
    for table in curves.values():
        if sorted(table) != list(range(min(table), max(table) + 1)) or len(table) != len(curves[0]):
            raise MeasureError(f"{path.name} holds a curve that is not contiguous")
    return [curves[k] for k in sorted(curves)], [limits[k] for k in sorted(limits)]


def keep_bins(path=SHAPE_SOURCE):
    """The keep window of each curve, (lowest, highest) in 5 mV bins of the linear prediction, from the
    generated package's keep_low and keep_high."""
    bounds, which = {"keep_low": {}, "keep_high": {}}, None
    for line in path.read_text().splitlines():
        found = re.match(r"^\s*function automatic logic signed \[6:0\] (keep_low|keep_high)\(", line)
        if found:
            which = found[1]
            continue
        if "endfunction" in line:
            which = None
        found = re.match(r"^\s*2'd(\d):\s*return (-?)7'sd(\d+);\s*$", line)
        if which and found:
            bounds[which][int(found[1])] = int(found[3]) * (-1 if found[2] else 1)
    low, high = bounds["keep_low"], bounds["keep_high"]
    if not low or sorted(low) != sorted(high) or sorted(low) != list(range(len(low))):
        raise MeasureError(f"{path.name} holds no keep window for every curve")
    return [(low[k], high[k]) for k in sorted(low)]


def tap_secant(params, band):
    """Frequency (Hz) of BAND at the middle preset tap of PARAMS, and its slope (Hz/V) between the
    outer taps taken as TAP_STEP apart, as the logic counts them."""
    low, middle, high = params.preset_tap[:3]
    return (params.ring_frequency(band, middle),
            (params.ring_frequency(band, high) - params.ring_frequency(band, low)) / TAP_STEP)


def mean_gain(params):
    """The tables' mean gain as the logic sums it: f_high - f_low over f_middle at the preset
    taps, each summed over the bands before the division."""
    low, middle, high = params.preset_tap[:3]
    rise = sum(params.ring_frequency(b, high) - params.ring_frequency(b, low) for b in range(BANDS))
    return rise / sum(params.ring_frequency(b, middle) for b in range(BANDS))


def curve_of(params, path=SHAPE_SOURCE):
    """The curve that the logic chooses for a ring whose fitted table is PARAMS."""
    _, limits = read_shape(path)
    gain = LIMIT_SCALE * mean_gain(params)
    return sum(gain >= limit for limit in limits)


def corner_curve(name):
    """The curve the logic chooses at corner NAME, from the committed parameter set of that corner.

    A transistor bench measures only the bands it needs, so it takes the curve of the corner's
    whole fitted table, which the model bench holds within 1% of the blocks.
    """
    path = ROOT / f"tests/cases/model_{name}.txt"
    if not path.is_file():
        raise MeasureError(f"no parameter set for corner {name}")
    return curve_of(ModelParameters.read(path))


def shape_factor(offset, curve, tables=None):
    """The shape of CURVE at a predicted OFFSET (V) from the middle tap, rounded to a bin as the logic
    does."""
    tables = read_shape()[0] if tables is None else tables
    table = tables[curve]
    position = int(np.floor(offset / SHAPE_BIN + 0.5))
    return table[min(max(position, min(table)), max(table))]


def trim_code(kvco_over_n, offset, curve):
    """The pump code whose nominal current sets I_CP K_VCO/N nearest to nominal.

    KVCO_OVER_N is the secant between the outer taps, taken times the shape of CURVE at the control
    voltage that the secant predicts, OFFSET (V) from the middle tap.
    """
    if not kvco_over_n > 0:
        raise MeasureError(f"no trim code for a gain of {kvco_over_n:g} Hz/V")
    local = kvco_over_n * shape_factor(offset, curve)
    code = np.floor((15 * np.log2(KVN_NOMINAL / local) + 15) / 2 + 0.5)
    return int(np.clip(code, 0, CODES - 1))


def predicted_offset(target, middle, kvco_over_n, ratio):
    """Control voltage (V) from the middle tap at which the secant puts TARGET, from the band's
    frequency MIDDLE at the middle tap."""
    return (target - middle) / (kvco_over_n * ratio)


def search_bands(measure, target, bands):
    """Frequencies of the bands that pick the one nearest TARGET, NaN for those not measured.

    MEASURE takes a list of codes and returns their frequencies. The ring's frequency falls as the
    code rises, so a bisection brackets the target and the codes on either side of the bracket are
    measured too: six or seven runs where the logic counts all 32. If the measured codes do not fall
    in frequency, or one fails, every band is measured, as the logic would.
    """
    scan = np.full(bands, np.nan)
    done = np.zeros(bands, bool)

    def run(codes):
        codes = [code for code in codes if not done[code]]
        if codes:
            scan[codes] = measure(codes)
            done[codes] = True

    low, high = 0, bands - 1
    while high - low > 1:
        middle = (low + high) // 2
        run([middle])
        if not np.isfinite(scan[middle]):
            break
        if scan[middle] >= target:
            low = middle
        else:
            high = middle
    run(range(max(low - 1, 0), min(high + 2, bands)))
    measured = scan[done]
    if not (np.all(np.isfinite(measured)) and np.all(np.diff(measured) < 0)):
        print("the bands of the search do not fall in frequency with the code; every band is measured",
              file=sys.stderr, flush=True)
        run(range(bands))
    return scan


def total_ratio(r_word, s_word=S_WORD):
    """N = 2 (S + |R|) / S, the VCO's frequency over the reference."""
    return 2 * (s_word + abs(r_word)) / s_word


def choose(measure, ratio, taps, curve, bands=BANDS, f_ref=F_REF):
    """Band, K_VCO/N (Hz/V) and pump code that the logic sets for the total ratio RATIO.

    MEASURE takes a list of (band, control voltage) pairs and returns their frequencies, NaN for a
    run that failed. The band is searched at the middle preset tap, and its gain is counted between
    the outer taps of TAPS, as the logic does; the trim takes the logic's CURVE.
    """
    target = f_ref * ratio
    scan = search_bands(lambda codes: measure([(code, taps[1]) for code in codes]), target, bands)
    if not np.any(np.isfinite(scan)):
        raise MeasureError("no band gave a frequency")
    band = int(np.nanargmin(np.abs(scan - target)))
    low, high = measure([(band, taps[0]), (band, taps[2])])
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise MeasureError(f"band {band} does not rise from the low tap to the high tap")
    kvco_over_n = (high - low) / TAP_STEP / ratio
    offset = predicted_offset(target, scan[band], kvco_over_n, ratio)
    return band, kvco_over_n, trim_code(kvco_over_n, offset, curve)

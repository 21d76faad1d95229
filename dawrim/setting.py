"""The logic's rules for band and pump trim, as the benches apply them."""

import re
import sys

import numpy as np

from dawrim.measure import MeasureError
from dawrim.spice import ROOT
from model.params import BANDS, CODES, F_REF

# pump trim
# I_1X * 2^((2 code - 15)/15) nearest I_1X * KVN_NOMINAL / (K_VCO/N), where K_VCO/N is the
# frequency step between the outer preset taps over a nominal 0.2 V, as the logic counts it
I_1X = 10.5e-6
KVN_NOMINAL = 95e6
TAP_STEP = 0.2

S_WORD = 5

# the logic's tuning-curve shape, by predicted offset from the middle tap in 10 mV steps
SHAPE_SOURCE = ROOT / "rtl/pll_shape.sv"
SHAPE_ENTRY = re.compile(r"^\s*(-?)6'sd(\d+):\s*shape = 9'd(\d+);\s*$")


def read_shape(path=SHAPE_SOURCE):
    """The shape table of the logic, bin to ratio, from its case statement."""
    table = {}
    for line in path.read_text().splitlines():
        found = SHAPE_ENTRY.match(line)
        if found:
            table[int(found[2]) * (-1 if found[1] else 1)] = int(found[3]) / 256
    if not table or sorted(table) != list(range(min(table), max(table) + 1)):
        raise MeasureError(f"{path.name} holds no contiguous shape table")
    return table


def shape_factor(offset, table=None):
    """The shape at a predicted OFFSET (V) from the middle tap, rounded to a bin as the logic does."""
    table = read_shape() if table is None else table
    position = int(np.floor(100 * offset + 0.5))
    return table[min(max(position, min(table)), max(table))]


def trim_code(kvco_over_n, offset=0.0):
    """The pump code whose nominal current sets I_CP K_VCO/N nearest to nominal.

    KVCO_OVER_N is the secant between the outer taps, taken times the shape at the control voltage
    that the secant predicts, OFFSET (V) from the middle tap.
    """
    if not kvco_over_n > 0:
        raise MeasureError(f"no trim code for a gain of {kvco_over_n:g} Hz/V")
    local = kvco_over_n * shape_factor(offset)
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


def choose(measure, ratio, taps, bands=BANDS, f_ref=F_REF):
    """Band, K_VCO/N (Hz/V) and pump code that the logic sets for the total ratio RATIO.

    MEASURE takes a list of (band, control voltage) pairs and returns their frequencies, NaN for a
    run that failed. The band is searched at the middle preset tap, and its gain is counted between
    the outer taps of TAPS, as the logic does.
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
    return band, kvco_over_n, trim_code(kvco_over_n, offset)

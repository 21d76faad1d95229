import numpy as np
import pytest

from dawrim import setting
from dawrim.measure import MeasureError


def test_trim_code_of_the_logic():
    # K_VCO/N that each code's nominal current makes nominal, and the rounding between codes
    for code in (0, 2, 8, 13, 15):
        assert setting.trim_code(setting.KVN_NOMINAL / 2 ** ((2 * code - 15) / 15)) == code
    assert setting.trim_code(setting.KVN_NOMINAL / 2 ** ((2 * 8.4 - 15) / 15)) == 8
    assert setting.trim_code(setting.KVN_NOMINAL / 2 ** ((2 * 8.6 - 15) / 15)) == 9
    # twice the gain is half the current, about seven codes down
    assert setting.trim_code(160e6) == 2
    assert setting.trim_code(80e6) == 9
    assert setting.trim_code(1e9) == 0 and setting.trim_code(10e6) == 15
    with pytest.raises(MeasureError):
        setting.trim_code(-1.0)
    with pytest.raises(MeasureError):
        setting.trim_code(np.nan)


TT_BANDS = 5.7e9 * 0.963 ** np.arange(32)


def counting(table):
    calls = []

    def measure(bands):
        calls.extend(bands)
        return [table[band] for band in bands]

    return measure, calls


@pytest.mark.parametrize("target", [2.4e9, 3.6e9, 4.8e9, 2.0e9, 6.0e9])
def test_band_search_picks_the_nearest_band_in_few_runs(target):
    measure, calls = counting(TT_BANDS)
    scan = setting.search_bands(measure, target, 32)
    assert int(np.nanargmin(np.abs(scan - target))) == int(np.argmin(np.abs(TT_BANDS - target)))
    assert len(calls) == len(set(calls)) <= 8


def test_band_search_measures_every_band_when_the_codes_do_not_fall():
    table = TT_BANDS.copy()
    table[[23, 24]] = table[[24, 23]]
    measure, calls = counting(table)
    scan = setting.search_bands(measure, 2.4e9, 32)
    assert sorted(calls) == list(range(32))
    assert int(np.nanargmin(np.abs(scan - 2.4e9))) == int(np.argmin(np.abs(table - 2.4e9)))


def test_band_search_measures_every_band_when_a_run_fails():
    table = TT_BANDS.copy()
    table[23] = np.nan
    measure, calls = counting(table)
    scan = setting.search_bands(measure, 2.4e9, 32)
    assert sorted(calls) == list(range(32))
    assert int(np.nanargmin(np.abs(scan - 2.4e9))) == int(np.nanargmin(np.abs(table - 2.4e9)))

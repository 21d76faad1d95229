import numpy as np
import pytest

from dawrim import setting
from dawrim.measure import MeasureError


def test_trim_code_of_the_logic():
    # K_VCO/N that each code's nominal current makes nominal, and the rounding between codes, with
    # the secant given for the local slope at the middle tap
    middle = setting.shape_factor(0.0)
    for code in (0, 2, 8, 13, 15):
        assert setting.trim_code(setting.KVN_NOMINAL / 2 ** ((2 * code - 15) / 15) / middle) == code
    assert setting.trim_code(setting.KVN_NOMINAL / 2 ** ((2 * 8.4 - 15) / 15) / middle) == 8
    assert setting.trim_code(setting.KVN_NOMINAL / 2 ** ((2 * 8.6 - 15) / 15) / middle) == 9
    # twice the gain is half the current, about seven codes down
    assert setting.trim_code(160e6 / middle) == 2
    assert setting.trim_code(80e6 / middle) == 9
    assert setting.trim_code(1e9) == 0 and setting.trim_code(10e6) == 15
    with pytest.raises(MeasureError):
        setting.trim_code(-1.0)
    with pytest.raises(MeasureError):
        setting.trim_code(np.nan)


def test_trim_code_takes_the_shape_at_the_predicted_voltage():
    table = setting.read_shape()
    assert min(table) == -12 and max(table) == 15
    # the ring is steeper than its secant at the middle tap and far flatter near 0.23 V
    assert 1.05 < table[0] < 1.25 and 0.5 < table[-10] < 0.75
    secant = setting.KVN_NOMINAL / 2 ** ((2 * 7 - 15) / 15)
    assert setting.trim_code(secant / table[-10], -0.10) == 7
    assert setting.trim_code(secant / table[-10], -0.0951) == 7
    assert setting.trim_code(secant / table[-10], -0.0949) == setting.trim_code(secant / table[-10], -0.09)
    assert setting.trim_code(secant, -0.10) > setting.trim_code(secant, 0.0) + 4
    # beyond the table the end bins hold
    assert setting.shape_factor(-0.5) == table[-12] and setting.shape_factor(0.5) == table[15]


def test_shape_table_fails_when_garbled(tmp_path):
    path = tmp_path / "pll_shape.sv"
    path.write_text("      -6'sd1:  shape = 9'd250;\n      6'sd1:   shape = 9'd260;\n")
    with pytest.raises(MeasureError):
        setting.read_shape(path)
    path.write_text("module pll_shape;\nendmodule\n")
    with pytest.raises(MeasureError):
        setting.read_shape(path)


def test_shape_table_of_a_known_curve():
    # every band f0 (1 + 1.2 x + x^2), x = VCTRL - 0.35 V, on taps at 0.25, 0.35 and 0.45 V: the
    # secant is 1.2 f0 a volt, so d = x + x^2 / 1.2 and the shape is 1 + 2 x / 1.2
    from dataclasses import replace

    from model.params import ModelParameters
    from tools import shape_table

    base = ModelParameters.read(setting.ROOT / "tests/cases/model_tt.txt")
    x = np.asarray(base.ring_vctrl) - 0.35
    curve = 1 + 1.2 * x + x ** 2
    ring = np.array([f0 * curve for f0 in 5.5e9 * 0.97 ** np.arange(base.ring.shape[0])])
    params = replace(base, preset_tap=[0.25, 0.35, 0.45, 0.45], ring=ring)
    table = shape_table.shape_table([params])
    assert len(table) == shape_table.HIGH_BIN - shape_table.LOW_BIN + 1
    for k, value in zip(range(shape_table.LOW_BIN, shape_table.HIGH_BIN + 1), table):
        d = k / 100
        position = (-1.2 + np.sqrt(1.44 + 4 * 1.2 * d)) / 2
        assert value == pytest.approx(1 + 2 * position / 1.2, rel=2e-3), k
    # a corner whose ring falls with VCTRL is refused
    falling = replace(params, ring=ring[:, ::-1])
    with pytest.raises(ValueError):
        shape_table.shape_table([params, falling, params])


def test_shape_table_is_what_its_generator_writes():
    from model.params import ModelParameters
    from tools import shape_table

    sets = [ModelParameters.read(setting.ROOT / f"tests/cases/model_{name}.txt") for name in shape_table.CORNERS]
    assert setting.SHAPE_SOURCE.read_text() == shape_table.module_text(shape_table.shape_table(sets))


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

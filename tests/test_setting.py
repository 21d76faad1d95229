import numpy as np
import pytest

from dawrim import setting
from dawrim.measure import MeasureError


def test_trim_code_of_the_logic():
    # K_VCO/N that each code's nominal current makes nominal, and the rounding between codes, with
    # the secant given for the local slope at the middle tap
    middle = setting.shape_factor(0.0, 1)
    for code in (0, 2, 8, 13, 15):
        assert setting.trim_code(setting.KVN_NOMINAL / 2 ** ((2 * code - 15) / 15) / middle, 0.0, 1) == code
    assert setting.trim_code(setting.KVN_NOMINAL / 2 ** ((2 * 8.4 - 15) / 15) / middle, 0.0, 1) == 8
    assert setting.trim_code(setting.KVN_NOMINAL / 2 ** ((2 * 8.6 - 15) / 15) / middle, 0.0, 1) == 9
    # twice the gain is half the current, about seven codes down
    assert setting.trim_code(160e6 / middle, 0.0, 1) == 2
    assert setting.trim_code(80e6 / middle, 0.0, 1) == 9
    assert setting.trim_code(1e9, 0.0, 1) == 0 and setting.trim_code(10e6, 0.0, 1) == 15
    with pytest.raises(MeasureError):
        setting.trim_code(-1.0, 0.0, 1)
    with pytest.raises(MeasureError):
        setting.trim_code(np.nan, 0.0, 1)


def test_trim_code_takes_the_shape_at_the_predicted_voltage():
    tables, limits = setting.read_shape()
    assert len(tables) == 3 and len(limits) == 2 and limits[0] < limits[1]
    for table in tables:
        assert min(table) == -24 and max(table) == 30
        # the ring is steeper than its secant at the middle tap and far flatter 90 mV below it
        assert 1.03 < table[0] < 1.25 and 0.4 < table[-18] < 0.8
    # the slow corner's curve is the steepest at the middle tap, the fast corner's the flattest
    assert tables[0][0] > tables[1][0] > tables[2][0]
    secant = setting.KVN_NOMINAL / 2 ** ((2 * 7 - 15) / 15)
    assert setting.trim_code(secant / tables[1][-18], -0.09, 1) == 7
    assert setting.trim_code(secant / tables[1][-18], -0.0924, 1) == 7
    assert setting.trim_code(secant / tables[1][-18], -0.0926, 1) == setting.trim_code(secant / tables[1][-18], -0.095, 1) != 7
    assert setting.trim_code(secant, -0.09, 1) > setting.trim_code(secant, 0.0, 1) + 4
    # beyond the table the end bins hold
    assert setting.shape_factor(-0.5, 2) == tables[2][-24] and setting.shape_factor(0.5, 2) == tables[2][30]


def test_shape_table_fails_when_garbled(tmp_path):
    path = tmp_path / "pll_shape.sv"
    path.write_text("      {2'd0, -7'sd1}:  return 9'd250;\n      {2'd0, 7'sd1}:   return 9'd260;\n")
    with pytest.raises(MeasureError):
        setting.read_shape(path)
    path.write_text("  localparam int LIMIT_0 = 1261;\n      {2'd0, -7'sd1}:  return 9'd250;\n"
                    "      {2'd0, 7'sd1}:   return 9'd260;\n      {2'd1, 7'sd1}:   return 9'd260;\n")
    with pytest.raises(MeasureError):
        setting.read_shape(path)
    path.write_text("package pll_shape;\nendpackage\n")
    with pytest.raises(MeasureError):
        setting.read_shape(path)


def known_curve(scale=1.0):
    # every band f0 (1 + 1.2 s x + x^2), x = VCTRL - 0.35 V, on taps at 0.25, 0.35 and 0.45 V: the
    # secant is 1.2 s f0 a volt, so d = x + x^2 / (1.2 s) and the shape is 1 + 2 x / (1.2 s)
    from dataclasses import replace

    from model.params import ModelParameters

    base = ModelParameters.read(setting.ROOT / "tests/cases/model_tt.txt")
    x = np.asarray(base.ring_vctrl) - 0.35
    curve = 1 + 1.2 * scale * x + x ** 2
    ring = np.array([f0 * curve for f0 in 5.5e9 * 0.97 ** np.arange(base.ring.shape[0])])
    return replace(base, preset_tap=[0.25, 0.35, 0.45, 0.45], ring=ring)


def test_shape_table_of_a_known_curve():
    from tools import shape_table

    params = known_curve()
    shapes, errors, keep = shape_table.curve(params)
    assert len(shapes) == shape_table.HIGH_BIN - shape_table.LOW_BIN + 1
    for k, value in zip(range(shape_table.LOW_BIN, shape_table.HIGH_BIN + 1), shapes):
        d = k * 0.005
        position = (-1.2 + np.sqrt(1.44 + 4 * 1.2 * d)) / 2
        assert value == pytest.approx(1 + 2 * position / 1.2, rel=2e-3), k
    # every band alike, so the window ends where a band leaves 0.23 to 0.47 V: x = -0.12 is d = -0.108,
    # the bin of -0.1075 to -0.1025 V stays inside; x = 0.12 is d = 0.132, the bin of 0.1225 to 0.1275
    assert keep == (-21, 25)
    assert max(errors[3:-3]) < 0.02
    # curves are ordered by mean gain, with the limit between them
    steep = known_curve(1.1)
    table, gains, limits = shape_table.curves([steep, params])
    assert gains[0] < gains[1] and len(limits) == 1
    assert gains[0] * setting.LIMIT_SCALE < limits[0] < gains[1] * setting.LIMIT_SCALE
    assert setting.mean_gain(params) == pytest.approx(1.2 * 0.2, rel=1e-9)


def test_shape_table_refuses_a_falling_ring():
    from dataclasses import replace

    from tools import shape_table

    params = known_curve()
    with pytest.raises(shape_table.ShapeError):
        shape_table.curve(replace(params, ring=params.ring[:, ::-1]))


def test_shape_table_is_what_its_generator_writes():
    from tools import shape_table

    sets = shape_table.read_sets()
    names = sorted(sets, key=lambda name: setting.mean_gain(sets[name]))
    table, gains, limits = shape_table.curves([sets[name] for name in names])
    assert setting.SHAPE_SOURCE.read_text() == shape_table.module_text(table, gains, limits, names)


def test_keep_bins_of_each_curve(tmp_path):
    from tools import shape_table

    sets = shape_table.read_sets()
    names = sorted(sets, key=lambda name: setting.mean_gain(sets[name]))
    table, _, _ = shape_table.curves([sets[name] for name in names])
    assert setting.keep_bins() == [window for _, _, window in table]
    # the fast corner's window starts higher than the typical one's, which misses 5% below it there
    assert setting.keep_bins()[2][0] > setting.keep_bins()[1][0]
    path = tmp_path / "pll_shape.sv"
    path.write_text("  function automatic logic signed [6:0] keep_low(logic [1:0] curve);\n"
                    "      2'd0:    return -7'sd19;\n  endfunction\n")
    with pytest.raises(MeasureError):
        setting.keep_bins(path)


def test_curve_of_each_corner_is_its_own():
    tables, _ = setting.read_shape()
    assert [setting.corner_curve(name) for name in ("ss", "tt", "ff")] == [0, 1, 2]
    with pytest.raises(MeasureError):
        setting.corner_curve("nokit")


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

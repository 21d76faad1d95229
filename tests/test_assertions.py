import math
import subprocess

import pytest

from dawrim.setting import shape_factor, trim_code
from model import sim
from model.params import ModelParameters

TT = sim.ROOT / "tests/cases/model_tt.txt"
NOMINAL = 10.5e-6 * 12e3 * 95e6
TIE = 0.005
KEYS = ("select_edges", "select", "reach", "trim", "trim_check", "trim_shape", "tie", "gain", "gain_slope_2",
        "gain_scale_half", "done")


class RunError(RuntimeError):
    pass


def run(binary, folder, *args):
    result = subprocess.run([str(binary), *args], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0:
        raise RunError(f"assert_tb exited {result.returncode}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return result.stdout


def records(text):
    """The testbench's result lines by key, each a list of the word lists that follow the key."""
    table = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in KEYS:
            table.setdefault(words[0], []).append(words[1:])
    if table.get("done") != [["1"]]:
        raise RunError("assert_tb did not reach its end")
    return table


def numbers(rows, *kinds):
    try:
        return [tuple(kind(word) for kind, word in zip(kinds, row, strict=True)) for row in rows]
    except ValueError as error:
        raise RunError(f"unreadable result: {error}") from None


def table_kvn(gain, turns):
    return gain * 16 * 250e6 / 2048 / 0.2 / (2 * turns / 5)


def position(kvn):
    return min(max(7.5 + 7.5 * math.log2(95e6 / kvn), 0.0), 15.0)


def mask(*codes):
    return sum(1 << code for code in codes)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return sim.build("assert_tb", tmp_path_factory.mktemp("assert_build"))


@pytest.fixture(scope="module")
def results(binary, tmp_path_factory):
    return records(run(binary, tmp_path_factory.mktemp("assert_run"), f"+params={TT}"))


@pytest.fixture(scope="module")
def tt():
    return ModelParameters.read(TT)


def test_select_checker_passes_the_ebrm_and_catches_wrong_ones(results):
    counts = dict(numbers(results["select"], str, int))
    [(edges,)] = numbers(results["select_edges"], int)
    assert edges > 5000
    assert counts["good"] == 0
    # R one off diverges again after every word and reset, six of them
    assert counts["r_off"] >= 6
    assert counts["skipped"] >= 1
    assert counts["late"] >= 1


def test_band_reach_on_the_tt_set(results, tt):
    low, middle, high = (tt.ring_frequency(15, v) for v in (0.2, tt.preset_tap[1], 0.5))
    assert 3.3e9 < low < 3.6e9 < 3.8e9 < high < 3.9e9
    assert 0.92 * high < 3.6e9 and 1.05 * low < 3.9e9 < 1.05 * high
    assert middle + 0.5 * (high - middle) < 3.8e9
    assert 2 * middle - high > 3.3e9 and 2 * middle - low < 3.8e9
    expected = {"inside": 0, "below": 1, "above": 1, "top": 0, "scaled_down": 1, "scaled_up": 0,
                "capped": 1, "half_slope": 1, "falling_inside": 0, "falling_below": 1,
                "falling_above": 1}
    assert dict(numbers(results["reach"], str, int)) == expected


def test_trim_code_is_the_nearest_for_the_gain_entry(results):
    rows = numbers(results["trim"], int, int, int)
    assert len(rows) == 4 * 691
    ties = 0
    for turns, gain, accepted in rows:
        kvn = table_kvn(gain, turns)
        # the model's check is given the shaped K_VCO/N, so the secant is taken at the middle tap
        nearest = trim_code(kvn / shape_factor(0.0, 1), 0.0, 1)
        half = position(kvn) % 1
        if abs(half - 0.5) <= TIE:
            ties += 1
            assert accepted == mask(int(position(kvn)), int(position(kvn)) + 1), (turns, gain)
        else:
            assert accepted == mask(nearest), (turns, gain)
    assert ties < 20
    # 105 counts at N 9.6 is code 6.23: 6 passes, 5 and 7 fail
    assert position(table_kvn(105, 24)) == pytest.approx(6.23, abs=0.01)
    assert dict(numbers(results["trim_check"], int, int)) == {5: 1, 6: 0, 7: 1}


def test_trim_check_takes_the_shape_factor(results):
    # the same entry taken 1.13 times steeper is code 4.91: 5 passes, 4 and 6 fail
    assert position(1.13 * table_kvn(105, 24)) == pytest.approx(4.91, abs=0.01)
    assert dict(numbers(results["trim_shape"], int, int)) == {4: 1, 5: 0, 6: 1}


def test_trim_ties_accept_both_neighbours_only_when_exact(results):
    accepted = dict(numbers(results["tie"], str, int))
    assert accepted == {"0.50": mask(0, 1), "7.48": mask(7), "7.50": mask(7, 8), "7.52": mask(8),
                        "14.50": mask(14, 15)}


def test_loop_gain_against_the_tables_and_its_15_percent(results, tt):
    rows = numbers(results["gain"], int, int, float, float, float, int)
    assert len(rows) == 3 * 3 * 16
    sides = set()
    for band, code, vctrl, ratio, value, failures in rows:
        expected = tt.icp(code, vctrl) * tt.r1 * tt.ring_gain(band, vctrl) / ratio / NOMINAL
        assert value == pytest.approx(expected, rel=1e-6), (band, code, vctrl)
        assert failures == int(abs(expected - 1) > 0.15), (band, code, vctrl)
        sides.add(int(expected > 1.15) - int(expected < 0.85))
    assert sides == {-1, 0, 1}

    base = next(row[4] for row in rows if row[:3] == (15, 7, 0.35))
    [(doubled, doubled_failures)] = numbers(results["gain_slope_2"], float, int)
    [(halved, halved_failures)] = numbers(results["gain_scale_half"], float, int)
    assert doubled == pytest.approx(2 * base, rel=1e-6) and doubled_failures == 1
    assert halved == pytest.approx(0.5 * base, rel=1e-6) and halved_failures == 1


def test_missing_or_garbled_parameters_fail(binary, tmp_path):
    with pytest.raises(RunError):
        run(binary, tmp_path)
    with pytest.raises(RunError):
        run(binary, tmp_path, f"+params={tmp_path / 'absent.txt'}")
    text = TT.read_text()
    garbled = {"word": text.replace("\nring 15 5 ", "\nring 15 5 x", 1),
               "short": text.replace("\nring 15 5 ", "\nring 15 6 ", 1),
               "missing": "\n".join(line for line in text.splitlines() if not line.startswith("pump_dn 3 "))}
    for name, content in garbled.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(content)
        with pytest.raises(RunError):
            run(binary, tmp_path, f"+params={path}")


@pytest.mark.parametrize("text", ["", "select good 0\n", "select good 0\ndone 0\n"])
def test_results_without_the_end_marker_fail(text):
    with pytest.raises(RunError):
        records(text)


def test_unreadable_results_fail():
    table = records("select good x\ndone 1\n")
    with pytest.raises(RunError):
        numbers(table["select"], str, int)
    with pytest.raises(RunError):
        numbers([["good"]], str, int)

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benches import logic

ROOT = logic.ROOT
TB = ROOT / "tb"


def patched(tmp_path, name, old, new, fault="planted fault"):
    """A copy of rtl/NAME with OLD replaced by NEW, for the sources() REPLACE map.

    OLD and NEW may also be lists of equal length, replaced pair by pair.
    """
    text = (ROOT / "rtl" / name).read_text()
    olds, news = (old, new) if isinstance(old, list) else ([old], [new])
    for before, after in zip(olds, news, strict=True):
        assert text.count(before) == 1, before
        text = text.replace(before, after)
    path = tmp_path / name
    path.write_text(f"// deliberate test bug: {fault}\n{text}")
    return {name: path}


# The longest simulations start together when the module is entered, and each test takes the
# result of the run with its own testbench, sources and parameters.
_pool = ThreadPoolExecutor(4)
_started = {}


def _key(tb, replace, parameters):
    files = tuple(sorted((name, Path(path).read_text() if Path(path).is_file() else str(path))
                         for name, path in (replace or {}).items()))
    return tb, files, tuple(sorted((parameters or {}).items()))


def _simulate(folder, tb, replace, parameters):
    return logic.icarus(folder, tb, logic.sources(replace) + [TB / f"{tb}.sv"], parameters)


def run(tmp_path, tb, replace=None, parameters=None):
    future = _started.pop(_key(tb, replace, parameters), None)
    if future is not None:
        return future.result()
    return _simulate(tmp_path, tb, replace, parameters)


def start(folder, tb, replace=None, parameters=None):
    _started[_key(tb, replace, parameters)] = _pool.submit(_simulate, folder, tb, replace, parameters)


# gray counter and its crossing, CNTCLK from 10 to 600 MHz against REF

def test_gray_crossing_holds_its_latency(tmp_path):
    out = run(tmp_path, "pll_gray_tb")
    assert "pll_gray_tb: PASS" in out, out
    assert len(re.findall(r"every read 2 REF cycles behind", out)) == 9


def test_binary_crossing_caught(tmp_path):
    replace = patched(tmp_path, "pll_gray_counter.sv", "gray   <= binary_next ^ (binary_next >> 1);",
                      "gray   <= binary_next;", "binary count on the crossing")
    replace.update(patched(tmp_path, "pll_gray_sync.sv", "assign binary[i] = ^gray_stable[WIDTH-1:i];",
                           "assign binary[i] = gray_stable[i];", "binary count on the crossing"))
    out = run(tmp_path, "pll_gray_tb", replace)
    assert "FAIL" in out and "PASS" not in out


def test_edge_count_holds_across_wraps(tmp_path):
    out = run(tmp_path, "pll_edges_tb")
    assert "pll_edges_tb: PASS" in out, out
    assert len(re.findall(r"every reading within the edges counted, over [1-9]\d* wraps", out)) == 5


def test_edge_count_of_rising_edges_alone_caught(tmp_path):
    replace = patched(tmp_path, "pll_edges.sv", "  assign edges = count + count_falling;",
                      "  assign edges = count + count;", "falling edges left out of the edge count")
    out = run(tmp_path, "pll_edges_tb", replace)
    assert "FAIL" in out and "PASS" not in out


def test_extra_crossing_stage_caught(tmp_path):
    replace = patched(tmp_path, "pll_gray_sync.sv",
                      ["logic [WIDTH-1:0] gray_meta, gray_stable, binary;",
                       "      gray_stable <= '0;", "      gray_stable <= gray_meta;"],
                      ["logic [WIDTH-1:0] gray_meta, gray_extra, gray_stable, binary;",
                       "      gray_extra  <= '0;\n      gray_stable <= '0;",
                       "      gray_extra  <= gray_meta;\n      gray_stable <= gray_extra;"],
                      "a third flip-flop on the crossing")
    out = run(tmp_path, "pll_gray_tb", replace)
    assert "FAIL" in out and "PASS" not in out
    assert "reads late" in out


# lock detector: contiguous 5120-cycle windows, the sum of (count - 128 (S+|R|)) within +-1 over four
# windows declares lock, the sum past +-2 or one window past 2 loses it

def test_lock_detector(tmp_path):
    out = run(tmp_path, "pll_lock_tb")
    assert "pll_lock_tb: PASS" in out, out
    railed = re.findall(r"^railed (-?0\.0[124]0)% at S\+\|R\| = (24|48): (\d+) windows from 8 phases, every closing "
                        r"lost, never locked$", out, re.M)
    assert len(railed) == 6 and all(int(windows) >= 40 for _, _, windows in railed)
    assert "at 16 phases: 16 locked at the fourth summed window" in out
    assert "words at 8 places in the window: 8 locked at the fourth summed window" in out
    assert "LOCKED held over 100 windows" in out


# The testbench stops at its first failure here; its cases run cheapest first.
LOCK_FAULTS = [
    ("localparam int WINDOWS_TO_LOCK = 4;", "localparam int WINDOWS_TO_LOCK = 2;", "lock after two windows",
     "railed 0.020% at S+|R| = 24: declared locked"),
    ("localparam int LOCK_SPAN = 1;", "localparam int LOCK_SPAN = 2;", "lock with the sum within +-2",
     "railed 0.020% at S+|R| = 24: declared locked"),
    ("localparam int LOSS_SPAN = 2;", "localparam int LOSS_SPAN = 1;", "loss when the sum leaves +-1",
     "two counts out and back lost lock"),
    ("localparam int LOSS_SPAN = 2;", "localparam int LOSS_SPAN = 3;", "loss when the sum leaves +-3",
     "sum at three counts, no window over two: lock held"),
    ("localparam int MISS_LIMIT = 2;", "localparam int MISS_LIMIT = 3;", "a window may miss by 3",
     "window three counts back: lock held"),
    ("localparam int WINDOW = 5120;", "localparam int WINDOW = 2560;", "2560-cycle windows",
     "not locked five windows after closing"),
    ("localparam int SETTLE_CYCLES = 1280;", "localparam int SETTLE_CYCLES = 128;", "origin 128 cycles on",
     "word 300 cycles before a boundary"),
    (".chain     (1'b1),", ".chain     (1'b0),", "a cycle between windows", "not lost"),
]


@pytest.mark.parametrize("old, new, fault, caught_by", LOCK_FAULTS)
def test_lock_detector_faults_caught(tmp_path, old, new, fault, caught_by):
    out = run(tmp_path, "pll_lock_tb", patched(tmp_path, "pll_lock.sv", old, new, fault),
              parameters={"pll_lock_tb.STOP_AT_FAILURE": 1})
    assert "FAIL" in out and "PASS" not in out
    assert caught_by in out, out


# pump trim at both ends of its range and outside it

TRIM_NOMINALS = [100, 75]


@pytest.mark.parametrize("nominal", TRIM_NOMINALS)
def test_trim(tmp_path, nominal):
    out = run(tmp_path, "pll_trim_tb", parameters={"pll_trim_tb.KVN": nominal})
    assert "pll_trim_tb: PASS" in out, out
    accepted = re.search(r"accepted ([\d.]+) to ([\d.]+) MHz/V, refused below ([\d.]+) and above ([\d.]+)", out)
    low, high, refused_low, refused_high = map(float, accepted.groups())
    assert low == pytest.approx(0.46 * nominal, rel=0.01)
    assert high == pytest.approx(2.16 * nominal, rel=0.01)
    assert refused_low < low and refused_high > high


TRIM_FAULTS = [
    ("assign limit       = 32'(bound[index]) * 32'(scaled_turns);", "assign limit       = 32'(bound[index]) * 32'd9216;"),
    ("assign limit       = 32'(bound[index]) * 32'(scaled_turns);",
     "assign limit       = 32'(bound[index]) * 32'({scaled_turns[15:8], 8'd0});"),
    ("assign below       = scaled_gain < limit;", "assign below       = scaled_gain > limit;"),
    ("  localparam int LOW_BOUND  = (KVN_NOMINAL * (100 - TOLERANCE_PCT) * 4096 + 7812) / 15625;",
     "  localparam int LOW_BOUND  = (KVN_NOMINAL * (100 - TOLERANCE_PCT) * 2048 + 7812) / 15625;"),
    ("assign scaled_gain = 32'(gain) * 32'(shape) * 32'd1280;", "assign scaled_gain = 32'(gain) * 32'd327680;"),
    ("assign shape          = pll_shape::shape(curve, bin);", "assign shape          = pll_shape::shape(2'd1, bin);"),
    ("if (doubled_offset >= threshold) bin <= bin + 1'b1;", "if (doubled_offset <= threshold) bin <= bin + 1'b1;"),
]


@pytest.mark.parametrize("old, new", TRIM_FAULTS)
def test_trim_faults_caught(tmp_path, old, new):
    out = run(tmp_path, "pll_trim_tb", patched(tmp_path, "pll_trim.sv", old, new, "trim arithmetic"))
    assert "FAIL" in out and "PASS" not in out


# band pick with either code order, tap and reach

def test_band_pick(tmp_path):
    out = run(tmp_path, "pll_pick_tb")
    assert "pll_pick_tb: PASS" in out, out


@pytest.mark.parametrize("old, new", [
    ("25'(scaled_turns) * 25'sd64", "25'(scaled_turns) * 25'sd32"),
    ("if (index == '0 || miss < best_miss) begin", "if (index == '0 || miss > best_miss) begin"),
    ("29'(band_count) * 29'sd20480", "29'(band_count) * 29'sd10240"),
    ("29'(scaled_turns) * 29'sd1024", "29'({scaled_turns[15:8], 8'd0}) * 29'sd1024"),
    ("keep         <= doubled_offset >= unit * 29'(pll_shape::keep_low(curve))",
     "keep         <= doubled_offset >= unit * 29'(pll_shape::keep_low(curve) - 7'sd1)"),
    ("&& doubled_offset <= unit * 29'(pll_shape::keep_high(curve));",
     "&& doubled_offset <= unit * 29'(pll_shape::keep_high(curve) - 7'sd1);"),
    ("unit * 29'(pll_shape::keep_low(curve))", "unit * 29'(pll_shape::keep_low(2'd1))"),
    ("offset < -(unit * 29'sd12);", "offset < -(unit * 29'sd15);"),
])
def test_band_pick_faults_caught(tmp_path, old, new):
    out = run(tmp_path, "pll_pick_tb", patched(tmp_path, "pll_pick.sv", old, new, "search or keep arithmetic"))
    assert "FAIL" in out and "PASS" not in out


# Each bound met exactly from inside and missed by 1/256 of a turn from outside, at 383 edges and a
# gain of 120: keep windows of curves 0, 1 and 2 from 0.255, 0.26 and 0.27 V to 0.5, 0.48 and 0.455 V,
# reach 0.23 to 0.5 V, taps switched at 0.3 and 0.4 V.
KEEP_EDGES = [
    ("0.2550", "keep low, inside", 0, 1, 1, 0), ("0.2547", "keep low, outside", 0, 0, 1, 0),
    ("0.5000", "keep high, inside", 0, 1, 1, 2), ("0.5003", "keep high, outside", 0, 0, 0, 2),
    ("0.2600", "keep low, inside", 1, 1, 1, 0), ("0.2597", "keep low, outside", 1, 0, 1, 0),
    ("0.4800", "keep high, inside", 1, 1, 1, 2), ("0.4803", "keep high, outside", 1, 0, 1, 2),
    ("0.2700", "keep low, inside", 2, 1, 1, 0), ("0.2697", "keep low, outside", 2, 0, 1, 0),
    ("0.4550", "keep high, inside", 2, 1, 1, 2), ("0.4553", "keep high, outside", 2, 0, 1, 2),
    ("0.2300", "reach low, inside", 1, 0, 1, 0), ("0.2297", "reach low, outside", 1, 0, 0, 0),
    ("0.5000", "reach high, inside", 1, 0, 1, 2), ("0.5003", "reach high, outside", 1, 0, 0, 2),
    ("0.3000", "tap 0.30 V, inside", 1, 1, 1, 1), ("0.2997", "tap 0.30 V, outside", 1, 1, 1, 0),
    ("0.4000", "tap 0.40 V, inside", 1, 1, 1, 1), ("0.4003", "tap 0.40 V, outside", 1, 1, 1, 2),
]


def test_keep_window_edges(tmp_path):
    out = run(tmp_path, "pll_pick_tb")
    assert "pll_pick_tb: PASS" in out, out
    edges = re.findall(r"^(\d\.\d{4}) V, ((?:keep|reach|tap) [^:]*): curve (\d), S\+\|R\| = ([\d.]+), 383 edges, "
                       r"gain 120: keep (\d), in reach (\d), tap (\d)$", out, re.M)
    assert [(volts, case, int(curve), int(keep), int(reach), int(tap))
            for volts, case, curve, _, keep, reach, tap in edges] == KEEP_EDGES
    # targets over a scale, not whole turns
    assert any(float(turns) % 1 for _, _, _, turns, _, _, _ in edges)


# curve chosen from the sums of the calibrated entries

def test_curve_choice(tmp_path):
    out = run(tmp_path, "pll_tables_tb")
    assert "pll_tables_tb: PASS" in out, out
    curves = re.findall(r"^(just below|at) limit (\d): band sum \d+, gain sum \d+, mean gain [\d.]+: curve (\d)$",
                        out, re.M)
    assert sorted(set(curves)) == [("at", "0", "1"), ("at", "1", "2"), ("just below", "0", "0"),
                                   ("just below", "1", "1")]
    assert len(curves) == 12
    assert re.search(r"^after the set far above limit 1: .*: curve 0$", out, re.M)


@pytest.mark.parametrize("old, new, fault", [
    ("+ 2'(gain_scaled >= 28'(band_sum) * 28'(pll_shape::LIMIT_1));",
     "+ 2'(gain_scaled >= 28'(band_sum) * 28'(pll_shape::LIMIT_0));", "LIMIT_0 used twice"),
    ("assign curve       = 2'(gain_scaled >= 28'(band_sum)", "assign curve       = 2'(gain_scaled > 28'(band_sum)",
     "first limit not reached at equality"),
    ("    end else if (clear) begin\n      band_sum <= '0;\n      gain_sum <= '0;\n", "    end else if (clear) begin\n",
     "sums kept through clear"),
])
def test_curve_choice_faults_caught(tmp_path, old, new, fault):
    out = run(tmp_path, "pll_tables_tb", patched(tmp_path, "pll_tables.sv", old, new, fault))
    assert "FAIL" in out and "PASS" not in out


# sequencer with a stand-in ring: calibration, words, refused words, errors

def test_sequencer(tmp_path):
    out = run(tmp_path, "pll_ctrl_tb")
    assert "pll_ctrl_tb: PASS" in out, "\n".join(line for line in out.splitlines() if "FAIL" in line)
    calibration = float(re.search(r"cold calibration: ([\d.]+) us", out).group(1))
    assert 500 < calibration < 650
    assert len(re.findall(r"as in a clean calibration$", out, re.M)) == 6
    assert re.search(r"^kept word R -\d+ at 0\.\d+ V: locked [\d.]+ us after the write, trim (\d+) to (?!\1)\d+$",
                     out, re.M)


# the calibration window left running through the cold preset
STALE_COUNT = ("        window_enable <= 1'b0;\n        calibrated    <= 1'b0;\n        band          <= '0;",
               "        window_enable <= 1'b1;\n        calibrated    <= 1'b0;\n        band          <= '0;",
               "calibration window kept running at a cold start")
OLD_TRIM = ("                    trim         <= trim_code;\n                    word_request <= 1'b1;",
            "                    word_request <= 1'b1;",
            "kept word loaded with the old trim")
STOP_AT_FAILURE = {"pll_ctrl_tb.STOP_AT_FAILURE": 1}


def test_stale_count_after_recalibrate_caught(tmp_path):
    replace = patched(tmp_path, "pll_sequencer.sv", *STALE_COUNT)
    out = run(tmp_path, "pll_ctrl_tb", replace, parameters=STOP_AT_FAILURE)
    assert "FAIL" in out and "PASS" not in out
    assert "band scan after the old window: band entry 0 reads" in out, out


def test_kept_word_on_the_old_trim_caught(tmp_path):
    replace = patched(tmp_path, "pll_sequencer.sv", *OLD_TRIM)
    out = run(tmp_path, "pll_ctrl_tb", replace, parameters=STOP_AT_FAILURE)
    assert "FAIL" in out and "PASS" not in out
    assert "for the new N" in out, out


# reset test of the logic with the EBRM

def test_reset_known(tmp_path):
    assert logic.reset_unknowns(tmp_path) == 0


def test_reset_fault_caught(tmp_path):
    # TRIM left without a reset: four output bits and four bits of the TRIM register
    replace = patched(tmp_path, "pll_sequencer.sv", "      trim          <= 4'd8;\n", "", "TRIM without reset")
    assert logic.reset_unknowns(tmp_path, replace) == 8


# bench plumbing

def test_value_known_answer():
    assert logic.value("x\nreset_unknowns = 3\nreset_unknowns_total = 9\n", "reset_unknowns") == 3


@pytest.mark.parametrize("text", ["", "reset_unknowns = \n", "reset_unknowns = x1\n",
                                  "reset_unknowns = 2\nreset_unknowns = 2\n", "reset_unknowns=-1\n"])
def test_value_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.value(text, "reset_unknowns")


def test_missing_source_fails(tmp_path, monkeypatch):
    with pytest.raises(logic.LogicError):
        run(tmp_path, "pll_lock_tb", {"pll_lock.sv": tmp_path / "absent.sv"})
    monkeypatch.setattr(logic, "FILE_LIST", tmp_path / "absent.f")
    with pytest.raises(logic.LogicError):
        logic.sources()


def test_compile_error_fails(tmp_path):
    replace = patched(tmp_path, "pll_lock.sv", "endmodule", "", "module left open")
    with pytest.raises(logic.LogicError):
        run(tmp_path, "pll_lock_tb", replace)


def test_loop_gain_error_known_answer():
    text = "failures = 0\nloop_gain_checks = 12\nloop_gain_error_pct = 16.200\n"
    assert logic.loop_gain_error(text) == (12, pytest.approx(16.2))
    assert logic.loop_gain_error("loop_gain_checks = 0\nloop_gain_error_pct = 0.000\n") == (0, 0.0)


@pytest.mark.parametrize("text", [
    "loop_gain_checks = 12\n",
    "loop_gain_error_pct = 3.0\n",
    "loop_gain_checks = 12\nloop_gain_error_pct = nan\n",
    "loop_gain_checks = 12\nloop_gain_error_pct = -1.0\n",
    "loop_gain_checks = 0\nloop_gain_error_pct = 4.0\n",
    "loop_gain_checks = 2\nloop_gain_error_pct = 4.0\nloop_gain_error_pct = 5.0\n",
])
def test_loop_gain_error_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.loop_gain_error(text)


def test_transcript_ignores_order_and_simulator_lines():
    icarus = "b\na\ntb.sv:9: $finish called at 10 (1fs)\n"
    verilator = "a\nb\n- tb.sv:9: Verilog $finish\n- S i m u l a t i o n   R e p o r t\n"
    assert logic.transcript(icarus) == logic.transcript(verilator) == ["a", "b"]


def test_model_cases_need_every_parameter_set(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "CASES", tmp_path)
    (tmp_path / "model_tt.txt").write_text("vdd 0 1 0.7\n")
    with pytest.raises(logic.LogicError, match=r"model_(ss|ff)\.txt is missing"):
        logic.model_failures(tmp_path)


@pytest.fixture(scope="module", autouse=True)
def longest_first(tmp_path_factory):
    start(tmp_path_factory.mktemp("sequencer"), "pll_ctrl_tb")
    for name, fault in (("stale", STALE_COUNT), ("old_trim", OLD_TRIM)):
        folder = tmp_path_factory.mktemp(name)
        start(folder, "pll_ctrl_tb", patched(folder, "pll_sequencer.sv", *fault), STOP_AT_FAILURE)
    start(tmp_path_factory.mktemp("lock"), "pll_lock_tb")
    for old, new, fault, _ in LOCK_FAULTS:
        folder = tmp_path_factory.mktemp("lock_fault")
        start(folder, "pll_lock_tb", patched(folder, "pll_lock.sv", old, new, fault),
              {"pll_lock_tb.STOP_AT_FAILURE": 1})
    for nominal in TRIM_NOMINALS:
        start(tmp_path_factory.mktemp("trim"), "pll_trim_tb", parameters={"pll_trim_tb.KVN": nominal})
    for old, new in TRIM_FAULTS:
        folder = tmp_path_factory.mktemp("trim_fault")
        start(folder, "pll_trim_tb", patched(folder, "pll_trim.sv", old, new, "trim arithmetic"))
    yield
    for future in _started.values():
        future.cancel()
    _started.clear()

import re

import pytest

from benches import logic

ROOT = logic.ROOT
TB = ROOT / "tb"


def patched(tmp_path, name, old, new):
    """A copy of rtl/NAME with OLD replaced by NEW, for the sources() REPLACE map."""
    text = (ROOT / "rtl" / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return {name: path}


def run(tmp_path, tb, replace=None, parameters=None):
    return logic.icarus(tmp_path, tb, logic.sources(replace) + [TB / f"{tb}.sv"], parameters)


# gray counter and its crossing, CNTCLK from 10 to 600 MHz against REF

def test_gray_crossing(tmp_path):
    out = run(tmp_path, "pll_gray_tb")
    assert "pll_gray_tb: PASS" in out, out
    assert len(re.findall(r"count within [01]$", out, re.M)) == 9


def test_binary_crossing_caught(tmp_path):
    replace = patched(tmp_path, "pll_gray_counter.sv", "gray   <= binary_next ^ (binary_next >> 1);",
                      "gray   <= binary_next;")
    replace.update(patched(tmp_path, "pll_gray_sync.sv", "assign binary[i] = ^gray_stable[WIDTH-1:i];",
                           "assign binary[i] = gray_stable[i];"))
    out = run(tmp_path, "pll_gray_tb", replace)
    assert "FAIL" in out and "PASS" not in out


# lock detector: 5120 cycles, 128 (S+|R|) +-1, lost after two missed windows

def test_lock_detector(tmp_path):
    out = run(tmp_path, "pll_lock_tb")
    assert "pll_lock_tb: PASS" in out, out


@pytest.mark.parametrize("old, new", [
    ("localparam int TOLERANCE = 1;", "localparam int TOLERANCE = 2;"),
    ("localparam int MISSES_TO_LOSE = 2;", "localparam int MISSES_TO_LOSE = 1;"),
    ("localparam int MISSES_TO_LOSE = 2;", "localparam int MISSES_TO_LOSE = 3;"),
    ("localparam int WINDOW = 5120;", "localparam int WINDOW = 2560;"),
])
def test_lock_detector_faults_caught(tmp_path, old, new):
    out = run(tmp_path, "pll_lock_tb", patched(tmp_path, "pll_lock.sv", old, new))
    assert "FAIL" in out and "PASS" not in out


# pump trim at both ends of its range and outside it

@pytest.mark.parametrize("nominal", [100, 75])
def test_trim(tmp_path, nominal):
    out = run(tmp_path, "pll_trim_tb", parameters={"pll_trim_tb.KVN": nominal})
    assert "pll_trim_tb: PASS" in out, out
    accepted = re.search(r"accepted ([\d.]+) to ([\d.]+) MHz/V, refused below ([\d.]+) and above ([\d.]+)", out)
    low, high, refused_low, refused_high = map(float, accepted.groups())
    assert low == pytest.approx(0.46 * nominal, rel=0.01)
    assert high == pytest.approx(2.16 * nominal, rel=0.01)
    assert refused_low < low and refused_high > high


@pytest.mark.parametrize("old, new", [
    ("assign limit       = 24'(bound[index]) * 24'(turns);", "assign limit       = 24'(bound[index]) * 24'd36;"),
    ("assign below       = scaled_gain < limit;", "assign below       = scaled_gain > limit;"),
    ("  localparam int LOW_BOUND  = (KVN_NOMINAL * (100 - TOLERANCE_PCT) * 4096 + 7812) / 15625;",
     "  localparam int LOW_BOUND  = (KVN_NOMINAL * (100 - TOLERANCE_PCT) * 2048 + 7812) / 15625;"),
])
def test_trim_faults_caught(tmp_path, old, new):
    out = run(tmp_path, "pll_trim_tb", patched(tmp_path, "pll_trim.sv", old, new))
    assert "FAIL" in out and "PASS" not in out


# band pick with either code order, tap and reach

def test_band_pick(tmp_path):
    out = run(tmp_path, "pll_pick_tb")
    assert "pll_pick_tb: PASS" in out, out


@pytest.mark.parametrize("old, new", [
    ("15'(turns) * 15'sd32", "15'(turns) * 15'sd16"),
    ("if (index == '0 || miss < best_miss) begin", "if (index == '0 || miss > best_miss) begin"),
    ("20'(band_count) * 20'sd160", "20'(band_count) * 20'sd80"),
])
def test_band_pick_faults_caught(tmp_path, old, new):
    out = run(tmp_path, "pll_pick_tb", patched(tmp_path, "pll_pick.sv", old, new))
    assert "FAIL" in out and "PASS" not in out


# sequencer with a stand-in ring: calibration, words, refused words, errors

def test_sequencer(tmp_path):
    out = run(tmp_path, "pll_ctrl_tb")
    assert "pll_ctrl_tb: PASS" in out, "\n".join(line for line in out.splitlines() if "FAIL" in line)
    calibration = float(re.search(r"cold calibration: ([\d.]+) us", out).group(1))
    assert 500 < calibration < 650


# reset test of the logic with the EBRM

def test_reset_known(tmp_path):
    assert logic.reset_unknowns(tmp_path) == 0


def test_reset_fault_caught(tmp_path):
    # TRIM left without a reset: four output bits and four bits of the TRIM register
    replace = patched(tmp_path, "pll_sequencer.sv", "      trim          <= 4'd8;\n", "")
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
    replace = patched(tmp_path, "pll_lock.sv", "endmodule", "")
    with pytest.raises(logic.LogicError):
        run(tmp_path, "pll_lock_tb", replace)


def test_transcript_ignores_order_and_simulator_lines():
    icarus = "b\na\ntb.sv:9: $finish called at 10 (1fs)\n"
    verilator = "a\nb\n- tb.sv:9: Verilog $finish\n- S i m u l a t i o n   R e p o r t\n"
    assert logic.transcript(icarus) == logic.transcript(verilator) == ["a", "b"]


def test_model_cases_need_every_parameter_set(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "CASES", tmp_path)
    (tmp_path / "model_tt.txt").write_text("vdd 0 1 0.7\n")
    with pytest.raises(logic.LogicError, match="model_ss.txt is missing"):
        logic.model_failures(tmp_path)

import shutil
import subprocess

import numpy as np
import pytest

from benches import ebrm
from dawrim import ebrm as ebrm_check
from dawrim import spice
from dawrim.measure import MeasureError

ROOT = spice.ROOT

RTL = ROOT / "rtl/ebrm.sv"
TB = ROOT / "tb/ebrm_tb.sv"


def run_dr1(rtl_text, folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    rtl = folder / "ebrm.sv"
    rtl.write_text(rtl_text)
    binary = folder / "ebrm_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(rtl), str(TB)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)


# DR-1 on the RTL

def test_dr1_sweep_passes(tmp_path):
    result = run_dr1(RTL.read_text(), tmp_path)
    assert result.returncode == 0, result.stdout[-3000:]
    assert "ebrm_tb: PASS" in result.stdout
    assert result.stdout.count("phase error within half a period") == 35


MUTANTS = {
    # a register between the word select and the adder, the two-cycle loop
    "registered addend": (
        "  assign acc_next = acc + addend;",
        "  logic [6:0] addend_q;\n"
        "  always_ff @(posedge clk or negedge rst_n) addend_q <= !rst_n ? 7'd0 : addend;\n"
        "  assign acc_next = acc + addend_q;",
    ),
    "phase choice inverted": (
        "& (&acc[5:2]) & half_carry;",
        "& (&acc[5:2]) & ~half_carry;",
    ),
    "pass on the wrong sign": (
        "  assign enable_clk = ~sel & ~early & released;",
        "  assign enable_clk = sel & ~early & released;",
    ),
    "phase choice not registered": (
        "  always_ff @(posedge clk or negedge released) begin\n"
        "    if (!released) early <= 1'b0;\n"
        "    else           early <= early_next;\n"
        "  end",
        "  assign early = early_next;",
    ),
    "one release flip-flop": (
        "      released     <= release_meta;",
        "      released     <= 1'b1;",
    ),
    "pass enabled in reset": (
        "  assign enable_clk = ~sel & ~early & released;",
        "  assign enable_clk = ~sel & ~early;",
    ),
    "load retimer reset": (
        "  always_ff @(posedge clk) begin\n    load_meta <= load;",
        "  always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) load_meta <= 1'b0; else\n    load_meta <= load;",
    ),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_dr1_catches_broken_rtl(tmp_path, name):
    old, new = MUTANTS[name]
    text = RTL.read_text()
    assert old in text
    result = run_dr1(text.replace(old, new), tmp_path)
    assert result.returncode != 0
    assert "FAIL" in result.stdout


# pulse train to cycle sequence

CLK = np.arange(0, 12) * 1e-9
CLKB = CLK + 0.5e-9


def test_sequence_known_answer():
    fb = np.array([2.03e-9, 4.56e-9, 7.04e-9])
    got = ebrm.cycle_sequence(CLK, CLKB, fb, 0.0, 10)
    assert list(got) == [0, 0, 1, 0, 2, 0, 0, 1, 0, 0]


def test_sequence_swapped_phase_caught():
    right = ebrm.cycle_sequence(CLK, CLKB, np.array([4.56e-9]), 0.0, 10)
    swapped = ebrm.cycle_sequence(CLK, CLKB, np.array([5.03e-9]), 0.0, 10)
    assert right[4] == ebrm_check.CLKB_PHASE
    assert swapped[5] == ebrm_check.CLK_PHASE
    assert ebrm.count_errors(swapped, right) == 2


def test_sequence_two_edges_in_a_cycle():
    got = ebrm.cycle_sequence(CLK, CLKB, np.array([3.02e-9, 3.53e-9]), 0.0, 10)
    assert got[3] == ebrm_check.SEVERAL


def test_sequence_starts_at_first_edge_after_start():
    got = ebrm.cycle_sequence(CLK, CLKB, np.array([2.03e-9, 3.03e-9]), 2.7e-9, 5)
    assert list(got) == [1, 0, 0, 0, 0]


def test_sequence_needs_enough_clock_edges():
    with pytest.raises(MeasureError):
        ebrm.cycle_sequence(CLK, CLKB, np.array([1.03e-9]), 0.0, 20)
    with pytest.raises(MeasureError):
        ebrm.cycle_sequence(CLK, np.array([]), np.array([1.03e-9]), 0.0, 5)


def test_count_errors():
    assert ebrm.count_errors([0, 1, 2, 0], [0, 1, 2, 0]) == 0
    assert ebrm.count_errors([0, 1, 2, 0], [0, 2, 1, 0]) == 2
    with pytest.raises(MeasureError):
        ebrm.count_errors([0, 1], [0, 1, 0])
    with pytest.raises(MeasureError):
        ebrm.count_errors([], [])


# widths and delays

def square(edges, step=1e-12, stop=None):
    """Waveform that is 1 between each (rise, fall) pair, linear 10 ps edges."""
    stop = stop or edges[-1][1] + 100e-12
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for rise, fall in edges:
        v = np.maximum(v, np.clip((t - rise) / 10e-12 + 0.5, 0, 1) * np.clip((fall - t) / 10e-12 + 0.5, 0, 1))
    return t, v


@pytest.mark.parametrize("pairs", [
    [(100e-12, 280e-12), (600e-12, 1000e-12)],
    [(100e-12, 500e-12), (600e-12, 780e-12)],
])
def test_pulse_widths_narrowest_either_order(pairs):
    t, v = square(pairs)
    widths = ebrm.pulse_widths(t, v, 0.5)
    assert widths.min() == pytest.approx(180e-12, abs=1e-12)
    assert widths.max() == pytest.approx(400e-12, abs=1e-12)


def test_runt_count():
    t, v = square([(100e-12, 300e-12), (500e-12, 700e-12)])
    assert ebrm.runt_count(t, v, 1.0) == 0
    v_runt = v.copy()
    v_runt[t > 450e-12] *= 0.5
    assert ebrm.runt_count(t, v_runt, 1.0) == 1


def test_pulse_widths_need_a_pulse():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        ebrm.pulse_widths(t, np.zeros_like(t), 0.5)


@pytest.mark.parametrize("late", [0, 1])
def test_settle_delay_worst_cycle_either_order(late):
    clk = np.array([0, 1e-9, 2e-9, 3e-9])
    settles = [150e-12, 150e-12]
    settles[late] = 310e-12
    pairs = [(clk[k] + 50e-12, clk[k] + settles[k]) for k in range(2)]
    t, v = square(pairs, stop=3e-9)
    assert ebrm.settle_delay(t, v, 0.5, clk, 0, 2) == pytest.approx(310e-12, abs=1e-12)


def setup_sweep(offsets_ps, captured_ps, slow_ps=()):
    """Clock edges at 0.2 and 1 ns; data moves OFFSET before the second one."""
    t = np.arange(0, 1.3e-9, 1e-12)
    clk = np.clip((t - 0.2e-9) / 10e-12 + 0.5, 0, 1) * np.clip((0.6e-9 - t) / 10e-12 + 0.5, 0, 1)
    clk = np.maximum(clk, np.clip((t - 1e-9) / 10e-12 + 0.5, 0, 1))
    data, outputs = [], []
    for offset in offsets_ps:
        at = 1e-9 - offset * 1e-12
        data.append(np.clip((t - at) / 10e-12 + 0.5, 0, 1))
        delay = 45e-12 if offset not in slow_ps else 90e-12
        moved = np.clip((t - 1e-9 - delay) / 10e-12 + 0.5, 0, 1)
        outputs.append(moved if offset in captured_ps else np.zeros_like(t))
    return t, clk, data, outputs


@pytest.mark.parametrize("order", [1, -1])
def test_setup_time_known_answer(order):
    offsets = [-10, 0, 10, 20, 30][::order]
    t, clk, data, outputs = setup_sweep(offsets, captured_ps={10, 20, 30})
    assert ebrm.setup_time(t, clk, data, outputs, 0.5) == pytest.approx(10e-12, abs=0.5e-12)


def test_setup_time_slow_capture_counts_as_miss():
    t, clk, data, outputs = setup_sweep([0, 10, 20, 30], captured_ps={0, 10, 20, 30}, slow_ps={0, 10})
    assert ebrm.setup_time(t, clk, data, outputs, 0.5) == pytest.approx(20e-12, abs=0.5e-12)


def test_setup_time_fails_without_capture():
    t, clk, data, outputs = setup_sweep([0, 10, 20], captured_ps=set())
    with pytest.raises(MeasureError):
        ebrm.setup_time(t, clk, data, outputs, 0.5)


def test_garbled_waveform_fails(tmp_path):
    t = np.linspace(0, 1e-9, 50)
    v = np.where(t > 0.5e-9, 1.0, 0.0)
    v[10] = np.nan
    with pytest.raises(MeasureError):
        ebrm.pulse_widths(t, v, 0.5)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "missing.dat", ["clk", "fb"])
    (tmp_path / "short.dat").write_text("0 0 0\n1e-12 0 0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "short.dat", ["clk", "fb"])


# word protocol and the RTL sequence across a word change

def test_schedules_keep_the_word_protocol():
    assert ebrm.protocol_violations(ebrm.word_change_schedule(-43, -19)) == []
    assert ebrm.protocol_violations(ebrm.word_change_schedule(-19, -43)) == []
    assert ebrm.protocol_violations(ebrm_check.steady_schedule(-31)) == []


@pytest.mark.parametrize("change, message", [
    (lambda s: [(c, n, v) for c, n, v in s if n != "rst_n"], "no reset release"),
    (lambda s: [(c - 3 if n == "r" and c > 0 else c, n, v) for c, n, v in s], "under two reference"),
    (lambda s: [(c + 2 if n == "r" and c > 0 else c, n, v) for c, n, v in s], "under a reference cycle"),
    (lambda s: [(c - 8 if n == "load" and v == 0 and c < 20 else c, n, v) for c, n, v in s],
     "after the release"),
    (lambda s: [(c + 0.5 if n == "rst_n" else c, n, v) for c, n, v in s], "not half a cycle"),
])
def test_schedule_breaking_the_protocol_is_caught(change, message):
    broken = ebrm.protocol_violations(change(ebrm.word_change_schedule(-43, -19)))
    assert any(message in line for line in broken), broken


def test_word_change_while_load_high_is_caught():
    schedule = ebrm.word_change_schedule(-43, -19)
    schedule = [(c, n, v) for c, n, v in schedule if not (n == "r" and c > 0)]
    schedule.append((33.5, "r", -19))
    schedule.sort(key=lambda event: event[0])
    assert any("while LOAD is high" in line for line in ebrm.protocol_violations(schedule))


def test_rtl_sequence_across_a_word_change(tmp_path):
    schedule = ebrm.word_change_schedule(-43, -19)
    sequence = ebrm.rtl_sequence(tmp_path, schedule, 5, 64)
    # FB silent in reset, first pass on the third edge after the release at 5.5
    assert list(sequence[:7]) == [0] * 7
    assert sequence[7] == ebrm_check.CLK_PHASE
    # five pulses every 48 cycles before the new word, every 24 after it
    assert np.count_nonzero(sequence[7:31]) == 3
    assert np.count_nonzero(sequence[38:62]) == 5
    assert set(sequence) <= {ebrm_check.NO_PULSE, ebrm_check.CLK_PHASE, ebrm_check.CLKB_PHASE}


def test_late_word_change_is_counted(tmp_path):
    schedule = ebrm.word_change_schedule(-43, -19)
    late = [(c + 5 if n == "load" and c > 20 else c, n, v) for c, n, v in schedule]
    right = ebrm.rtl_sequence(tmp_path / "right", schedule, 5, 64)
    wrong = ebrm.rtl_sequence(tmp_path / "late", late, 5, 64)
    assert ebrm.count_errors(wrong, right) > 0
    assert ebrm.count_errors(right, wrong) == ebrm.count_errors(wrong, right)


def test_rtl_without_a_loaded_word_fails(tmp_path):
    schedule = [(c, n, v) for c, n, v in ebrm.word_change_schedule(-43, -19) if n != "load"]
    with pytest.raises(MeasureError):
        ebrm.rtl_sequence(tmp_path, schedule, 5, 64)


def test_levels_pwl_moves_only_on_change():
    text = ebrm.levels_pwl(0, [(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 0.7)
    values = [float(x) for x in text[4:-1].split()]
    assert values[1::2] == [0.0, 0.0, 0.7, 0.7, 0.0]
    assert values[2] == pytest.approx(1e-9 - ebrm.EDGE / 2)
    inverted = ebrm.levels_pwl(1, [(1e-9, 0)], 0.7, invert=True)
    assert [float(x) for x in inverted[4:-1].split()][1::2] == [0.0, 0.0, 0.7]

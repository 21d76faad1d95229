import pytest

from benches import logic
from dawrim import trimsweep
from dawrim.trimsweep import Pick, SweepError, Trim

# the project's rows for the trim sweep's bandwidth
LOW_MHZ = 2.0
HIGH_MHZ = 4.0
PEAKING_DB = 1.5

TABLE = tuple(range(300, 332)) + tuple(range(100, 132))
OPERATIONS = [("ratio", 400, 401), ("trim", TABLE, 5, 30, 16384), ("check", TABLE, 5, 30, 16384)]
GOOD = "0 ratio 16343\n3 table 1\n1 trim 9 0\n2 check 5 1 0 1\ncases 4\nsweep_tb.sv:1: $finish called at 1 (1fs)\n"


def planted(tmp_path, name, old, new, fault):
    text = (logic.ROOT / "rtl" / name).read_text()
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(f"// deliberate test bug: {fault}\n{text.replace(old, new)}")
    return {name: path}


def test_entry_is_the_count_floored_after_its_phase():
    assert [trimsweep.measured(300.3, k / 8) for k in range(8)] == [300] * 6 + [301] * 2
    assert trimsweep.readings(300.3) == {300: 6, 301: 2}
    assert trimsweep.readings(512.0) == {512: 8}
    assert trimsweep.nominal(300.3) == 300
    assert trimsweep.nominal(300.6) == 301


def test_every_phase_of_every_count_read_is_weighed():
    corner = trimsweep.read_corner("tt", logic.CASES / "model_tt.txt")

    class Answers:
        def __init__(self):
            self.answers = {}
            self.rounds = 0

        def run(self, operations):
            self.answers.update({op: (op[1] * 16384 + op[2] // 2) // op[2] for op in operations})
            self.rounds += 1

    answers = Answers()
    job = trimsweep.Job(corner, "write", 0, lambda trial: trimsweep.Outcome(5, trial.scale(5, "scale")),
                        frozenset([5]))
    trimsweep.run_jobs([job], answers)
    assert sum(variant.weight for variant, _ in job.finished) == 64
    assert {len(variant.values) for variant, _ in job.finished} == {2}
    assert answers.rounds == 1


def test_results_parsed():
    answers, curves = trimsweep.parse_results(GOOD, OPERATIONS)
    assert answers == [16343, Trim(9, False), Pick(5, 1, False, True)]
    assert curves == [1]


@pytest.mark.parametrize("text", [
    GOOD.replace("1 trim 9 0", "1 trim 9"),
    GOOD.replace("1 trim 9 0", "1 trim nine 0"),
    GOOD.replace("2 check", "2 trim"),
    GOOD.replace("cases 4\n", ""),
    GOOD.replace("2 check 5 1 0 1\ncases 4", "cases 3"),
    GOOD.replace("0 ratio", "1 ratio"),
])
def test_garbled_results_refused(text):
    with pytest.raises(SweepError):
        trimsweep.parse_results(text, OPERATIONS)


def test_garbled_stimulus_refused(tmp_path):
    simulator = trimsweep.Simulator(tmp_path, logic.sources(), logic.TRIM_SWEEP_TB)
    assert "0 ratio 16343" in simulator.simulate(["ratio 0 400 401"])
    for lines in (["ratio 0 400 x"], ["trim 0 5 30"], ["trim 0 32 30 16384"], ["table 0 1 2 3"], ["shift 0 1"]):
        with pytest.raises(SweepError, match="refused its stimulus"):
            simulator.simulate(lines)


def test_missing_parameter_set_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "CASES", tmp_path)
    with pytest.raises(logic.LogicError, match="missing"):
        logic.trim_figures(tmp_path, corners=("ss",))


def test_trim_without_its_shape_caught(tmp_path):
    good = logic.trim_figures(tmp_path / "good", corners=("ss",))
    replace = planted(tmp_path, "pll_trim.sv", "32'(gain) * 32'(shape) * 32'd1280", "32'(gain) * 32'd256 * 32'd1280",
                      "trim on the secant, shape dropped")
    low, high, peaking = logic.trim_figures(tmp_path / "planted", replace, corners=("ss",))
    assert low < good[0] and high > good[1]
    assert low < LOW_MHZ or high > HIGH_MHZ or peaking > PEAKING_DB

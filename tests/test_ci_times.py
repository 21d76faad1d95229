import os

import pytest

from tools import ci_times


def make_run(root, bench, corner, start, end, log):
    run = root / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "header.spice").write_text("* header\n")
    (run / "command.log").write_text(log)
    os.utime(run / "header.spice", (start, start))
    os.utime(run / "command.log", (end, end))


def test_times_of_known_runs_from_the_first_start(tmp_path):
    make_run(tmp_path, "loop", "tt", 1000, 1000 + 1800, "x = 1\nCPU seconds: fit 200, start 100, closed 1500; at 3 ps\n")
    make_run(tmp_path, "ring", "ss", 1600, 1600 + 600, "cpu_s = 420.5\n")
    make_run(tmp_path, "ring", "tt", 1300, 1300 + 900, "cpu_s = 600\n")
    text = ci_times.table(ci_times.runs(tmp_path))
    lines = text.splitlines()
    assert lines[2] == "| `loop` | 0.0 to 30.0 |  |  | 1800 |"
    assert lines[3] == "| `ring` | 5.0 to 20.0 | 10.0 to 20.0 |  | 600, 420 |"
    assert lines[4] == "| All runs | | | | 2820 (47 minutes) |"


def test_a_run_without_its_cpu_line_or_files_fails(tmp_path):
    make_run(tmp_path, "ring", "tt", 0, 10, "f_low_ghz = 2.0\n")
    with pytest.raises(ci_times.TimesError):
        ci_times.runs(tmp_path)
    with pytest.raises(ci_times.TimesError):
        ci_times.runs(tmp_path / "absent")
    (tmp_path / "spec" / "ring" / "tt" / "command.log").write_text("cpu_s = 1\ncpu_s = 2\n")
    with pytest.raises(ci_times.TimesError):
        ci_times.runs(tmp_path)

import json

import pytest

from tools import batch


def test_wire_load_set_runs_every_bench_at_every_corner_and_the_loop_at_tt():
    runs = batch.runs("wireloads")
    assert all(run.at == (batch.WIRE,) for run in runs)
    assert batch.WIRE == "cwire=0.3e-15"
    assert [(r.bench, r.corner) for r in runs if r.bench == "loop"] == [("loop", "tt")]
    for bench in ("model", "ring", "settle", "cycles", "digital", "ebrm", "pfdcp", "pump"):
        assert sorted(r.corner for r in runs if r.bench == bench) == ["ff", "ss", "tt"]
    assert len({r.name for r in runs}) == len(runs) == 25


def test_crossing_set_settings():
    runs = {r.name: r for r in batch.runs("crossings")}
    assert len(runs) == 18
    assert runs["model_ss_passives_low"].at == ("rscale=0.8", "cscale=0.8")
    assert "model_ss_cold" not in runs
    assert runs["ring_ss_cold"].corner == "ss" and runs["ring_ss_cold"].at == ("temp=-40",)
    assert runs["pump_ff_hot_low"].corner == "ff" and runs["pump_ff_hot_low"].at == ("vdd=0.665", "temp=125")
    assert runs["digital_ss_passives_low"].at == ("rscale=0.8", "cscale=0.8")
    assert runs["ebrm_ff_passives_high"].at == ("rscale=1.2", "cscale=1.2")


def test_command_names_the_bench_config_corner_and_settings(tmp_path):
    run = batch.Run("settle_ss", "settle", "ss", ("cwire=0.3e-15",))
    line = run.command(tmp_path / "x")
    assert line[:4] == ["signoff", "sim", "signoff/dawrim.toml", "settle"]
    assert line[line.index("--corner") + 1] == "ss" and line[-2:] == ["--at", "cwire=0.3e-15"]


def test_unknown_set_fails():
    with pytest.raises(SystemExit):
        batch.runs("nokit")


def test_table_lists_each_figure_and_marks_a_run_without_figures(tmp_path):
    folder = tmp_path / "s"
    (folder / "a/spec").mkdir(parents=True)
    (folder / "a/spec/values.csv").write_text(
        "row,where,value,unit,netlist\nring_low,ss cwire=3e-16,1.7,GHz,schematic\nring_high,ss,,GHz,\n")
    (folder / "runs.json").write_text(json.dumps({
        "a": {"exit": 0, "wall_s": 10, "cpu_s": 20, "bench": "ring", "corner": "ss", "at": ["cwire=0.3e-15"]},
        "b": {"exit": 1, "wall_s": 3, "cpu_s": 4, "bench": "pump", "corner": "tt", "at": []}}))
    lines = batch.table("s", tmp_path).splitlines()
    assert lines[2] == "| a | ring_low | ss cwire=3e-16 | 1.7 | GHz | 0 | 10 | 20 |"
    assert lines[3].startswith("| b | (no figures) | tt ") and "| 1 | 3 | 4 |" in lines[3]
    assert len(lines) == 4


def test_table_without_a_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        batch.table("s", tmp_path)


def test_only_names_runs_of_the_set(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "OUT", tmp_path)
    with pytest.raises(SystemExit):
        batch.run_set("crossings", 2, ["ring_nokit"])

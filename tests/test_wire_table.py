import json

import pytest

from tools import wire_table


def test_margin_is_the_distance_inside_the_nearest_bound():
    both = {"name": "pump_match", "min": -5, "max": 5}
    assert wire_table.margin(both, 1.0) == 4.0 and wire_table.margin(both, -4.0) == 1.0
    assert wire_table.margin(both, 6.0) == -1.0
    assert wire_table.margin({"name": "a", "max": 100}, 13.4) == pytest.approx(86.6)
    assert wire_table.margin({"name": "b", "min": 4.8}, 4.9) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        wire_table.margin({"name": "c"}, 1.0)


def test_rows_come_from_the_locked_limits_and_the_project():
    names = [row["name"] for row in wire_table.rows()]
    assert names.index("ring_low") < names.index("pump_match")
    assert "jitter_stretch" not in names and "jitter" in names


def test_table_pairs_the_figures_and_marks_a_cell_not_run(tmp_path):
    base = tmp_path / "base.csv"
    base.write_text("row,corner,value,run\nring_low,tt,2.0,R\nring_low,ss,1.7,R\n")
    wire = tmp_path / "set"
    (wire / "ring_tt/spec").mkdir(parents=True)
    (wire / "ring_tt/spec/values.csv").write_text("row,where,value,unit,netlist\nring_low,tt cwire=3e-16,2.1,GHz,schematic\n")
    (wire / "runs.json").write_text(json.dumps({"ring_tt": {"commit": "abc", "exit": 0, "corner": "tt", "at": ["cwire=0.3e-15"]}}))
    rows = [{"name": "ring_low", "max": 2.4, "unit": "GHz"}]
    lines = wire_table.table(wire_table.read_base(base), wire_table.read_wire([wire]), rows).splitlines()
    assert lines[2] == "| `ring_low` | at most 2.4 GHz | tt | 2 | R | 2.1 | ring_tt, abc | 0.4 | 0.3 | -0.1 |"
    assert lines[3] == "| `ring_low` | at most 2.4 GHz | ss | 1.7 | R | not run |  | 0.7 |  |  |"
    assert len(lines) == 4


def test_a_set_without_its_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wire_table.read_wire([tmp_path])


def test_crossing_table_sets_each_run_beside_its_corner(tmp_path):
    base = tmp_path / "base.csv"
    base.write_text("row,corner,value,run\npump_match,ss,0.97,B\n")
    folder = tmp_path / "crossings"
    (folder / "pump_ss_cold/spec").mkdir(parents=True)
    (folder / "pump_ss_cold/spec/values.csv").write_text(
        "row,where,value,unit,netlist\npump_match,ss temp=-40,-6.5,%,schematic\npump_mismatch,ss temp=-40,,%,\n")
    (folder / "runs.json").write_text(json.dumps({
        "pump_ss_cold": {"corner": "ss", "at": ["temp=-40"], "commit": "abc", "exit": 1},
        "ring_ss_cold": {"corner": "ss", "at": ["temp=-40"], "commit": "abc", "exit": 1}}))
    rows = [{"name": "pump_match", "min": -5, "max": 5, "unit": "%"}, {"name": "pump_mismatch", "max": 3}]
    text = wire_table.crossing_table(wire_table.read_base(base), wire_table.read_runs([folder]), rows)
    lines = text.splitlines()
    assert lines[2] == "| pump_ss_cold | ss temp=-40 | abc | `pump_match` | -5 to 5 % | -6.5 | -1.5 | 0.97 | 4.03 |"
    assert lines[3] == "| ring_ss_cold | ss temp=-40 | abc | (no figures) | | | | | |"
    assert len(lines) == 4


def test_a_later_crossing_run_replaces_an_earlier_one_of_its_name(tmp_path):
    for name, value in (("old", "1.0"), ("new", "2.0")):
        folder = tmp_path / name
        (folder / "blocks_ss_cold/spec").mkdir(parents=True)
        (folder / "blocks_ss_cold/spec/values.csv").write_text(
            f"row,where,value,unit,netlist\npfd_reset_pulse,ss temp=-40,{value},ps,schematic\n")
        (folder / "runs.json").write_text(json.dumps(
            {"blocks_ss_cold": {"corner": "ss", "at": ["temp=-40"], "commit": name}}))
    runs = wire_table.read_runs([tmp_path / "old", tmp_path / "new"])
    assert list(runs) == ["blocks_ss_cold"]
    assert runs["blocks_ss_cold"][3] == {"pfd_reset_pulse": 2.0} and runs["blocks_ss_cold"][2] == "new"

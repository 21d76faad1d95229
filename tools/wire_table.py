"""Every row's figure and margin at the corner's wire load and at twice it, as Markdown.

    python -m tools.wire_table BASE.csv WIRE_FOLDER ... > table.md
    python -m tools.wire_table --crossings BASE.csv CROSSING_FOLDER ... > table.md

BASE.csv holds the figures at 0.15 fF (row, corner, value, run). Each WIRE_FOLDER is a set of
tools.batch with the wire load at 0.3 fF (build/batch/wireloads); a later folder's figure of a
row and corner replaces an earlier one's. The limits are those of the sign-off configuration.
The margin is the figure's distance inside its nearest bound, negative outside it. With
--crossings the folders are sets of crossing runs, and each run's figures stand beside the
figures of its corner at 0.15 fF.
"""

import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/dawrim.toml"
CORNERS = ("tt", "ss", "ff")


def rows(config=CONFIG):
    """Rows of the configuration and the files it includes, in order, stretch rows left out."""
    data = tomllib.loads(Path(config).read_text())
    found = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(ROOT / name)
    found += [row for row in data.get("spec", []) if not row.get("stretch")]
    return found


def margin(row, value):
    """Distance of VALUE inside the row's nearest bound; negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ValueError(f"row {row['name']} has no bound")
    return min(sides)


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    else:
        text = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
    return text + (f" {row['unit']}" if row.get("unit") else "")


def read_base(path):
    figures = {}
    for line in csv.DictReader(open(path)):
        figures[(line["row"], line["corner"])] = (float(line["value"]), line["run"])
    return figures


def read_wire(folders):
    """(row, corner) -> (value, run name and commit) from the sets' runs."""
    figures = {}
    for run, (corner, _, tree, values) in read_runs(folders).items():
        label = f"{run}, {tree}" if tree else run
        figures.update({(row, corner): (value, label) for row, value in values.items()})
    return figures


def table(base, wire, spec_rows):
    lines = ["| Row | Limit | Corner | 0.15 fF | Run | 0.3 fF | Run at 0.3 fF | Margin at 0.15 | Margin at 0.3 | Change |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        for corner in row.get("corners", CORNERS):
            low, high = base.get((row["name"], corner)), wire.get((row["name"], corner))
            if low is None and high is None:
                continue
            cells = [f"`{row['name']}`", limit_text(row), corner]
            cells += [f"{low[0]:.4g}", low[1]] if low else ["not run", ""]
            cells += [f"{high[0]:.4g}", high[1]] if high else ["not run", ""]
            m_low = margin(row, low[0]) if low else None
            m_high = margin(row, high[0]) if high else None
            cells += [f"{m:.4g}" if m is not None else "" for m in (m_low, m_high)]
            cells.append(f"{m_high - m_low:+.3g}" if m_low is not None and m_high is not None else "")
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def read_runs(folders):
    """Run name -> (corner, its settings, commit, {row: value}); a run of a later folder
    replaces an earlier run of the same name."""
    found = {}
    for folder in map(Path, folders):
        record = json.loads((folder / "runs.json").read_text())
        for run, result in record.items():
            values = folder / run / "spec/values.csv"
            figures = {}
            if values.exists():
                figures = {line["row"]: float(line["value"]) for line in csv.DictReader(values.open())
                           if line["value"] != ""}
            found.pop(run, None)
            found[run] = (result["corner"], " ".join(result["at"]), result.get("commit", ""), figures)
    return found


def crossing_table(base, runs, spec_rows):
    lines = ["| Run | Settings | Commit | Row | Limit | Figure | Margin | At the corner, 0.15 fF | Its margin |",
             "|---|---|---|---|---|---|---|---|---|"]
    for run, (corner, at, tree, figures) in runs.items():
        tree = tree or "not recorded"
        if not figures:
            lines.append(f"| {run} | {corner} {at} | {tree} | (no figures) | | | | | |")
        for row in spec_rows:
            if row["name"] not in figures:
                continue
            value, low = figures[row["name"]], base.get((row["name"], corner))
            cells = [run, f"{corner} {at}", tree, f"`{row['name']}`",
                     limit_text(row),
                     f"{value:.4g}", f"{margin(row, value):.4g}"]
            cells += [f"{low[0]:.4g}", f"{margin(row, low[0]):.4g}"] if low else ["not run", ""]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    crossings = bool(argv) and argv[0] == "--crossings"
    argv = argv[1:] if crossings else argv
    if len(argv) < 2:
        raise SystemExit(__doc__)
    if crossings:
        sys.stdout.write(crossing_table(read_base(argv[0]), read_runs(argv[1:]), rows()))
    else:
        sys.stdout.write(table(read_base(argv[0]), read_wire(argv[1:]), rows()))


if __name__ == "__main__":
    main()

"""Sets of signoff sim runs made once outside CI, and their results.

    python -m tools.batch run SET [--slots N] [--only RUN ...]   runs the set, a few at a time
    python -m tools.batch table SET             every row's figure of the set's runs, as Markdown

A run is one bench at one corner with its --at settings, made by `signoff sim` into
build/batch/SET/RUN/. The number of runs at a time follows each bench's own ngspice threads
(WEIGHT), so that the set keeps to SLOTS cores; runs start longest first, and a shorter one
starts ahead of a longer one that does not fit yet. A run that fails is written down and the set
goes on; the set then exits non-zero. --only runs some of the set again, and the record keeps
the others' results. Each result names the commit that the project's tree was at.
"""

import argparse
import csv
import json
import os
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from dawrim import spice

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/batch"
CONFIG = "signoff/dawrim.toml"
# ngspice runs that a bench keeps going at once for most of its time
WEIGHT = {"loop": 1, "model": 4, "ring": 2, "digital": 2, "ebrm": 2, "pump": 2, "settle": 1, "cycles": 1,
          "pfdcp": 2}
BLOCK_BENCHES = ("ring", "digital", "ebrm", "pump")
CORNERS = ("tt", "ss", "ff")
WIRE = "cwire=0.3e-15"
# the crossings: each block's shortest bench (ring: the ring bench; pump, bias and preset: the
# pump bench; detector, prescalers and buffer: the digital bench; the EBRM: its own) beyond the corners, cold at slow, hot and low at fast,
# and passives spread against the transistors, where the filter's bench, the model bench, runs too
CROSSINGS = {"ss_cold": ("ss", ("temp=-40",)),
             "ff_hot_low": ("ff", ("vdd=0.665", "temp=125")),
             "ss_passives_low": ("ss", ("rscale=0.8", "cscale=0.8")),
             "ff_passives_high": ("ff", ("rscale=1.2", "cscale=1.2"))}


@dataclass
class Run:
    name: str
    bench: str
    corner: str
    at: tuple = ()
    result: dict = field(default_factory=dict)

    @property
    def weight(self):
        return WEIGHT[self.bench]

    def command(self, folder):
        line = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "--out", str(folder)]
        for setting in self.at:
            line += ["--at", setting]
        return line


def runs(name):
    """The runs of a set, longest first."""
    if name == "wireloads":
        found = [Run("loop_tt", "loop", "tt", (WIRE,))]
        for bench in ("model", "settle", "cycles", "pfdcp") + BLOCK_BENCHES:
            found += [Run(f"{bench}_{c}", bench, c, (WIRE,)) for c in CORNERS]
        return found
    if name == "crossings":
        found = [Run(f"model_{case}", "model", *CROSSINGS[case]) for case in ("ss_passives_low", "ff_passives_high")]
        return found + [Run(f"{bench}_{case}", bench, corner, at)
                        for bench in BLOCK_BENCHES for case, (corner, at) in CROSSINGS.items()]
    raise SystemExit(f"no set named {name}; the sets are wireloads and crossings")


def run_one(run, folder):
    folder.mkdir(parents=True, exist_ok=True)
    tree = spice.commit()
    started = time.time()
    with open(folder.with_suffix(".log"), "w") as log:
        process = subprocess.Popen(run.command(folder), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    run.result = {"command": " ".join(run.command(folder)), "commit": tree, "exit": os.waitstatus_to_exitcode(status),
                  "wall_s": round(time.time() - started), "cpu_s": round(usage.ru_utime + usage.ru_stime)}


def run_set(name, slots, only=None):
    folder = OUT / name
    todo = runs(name)
    if only:
        unknown = set(only) - {run.name for run in todo}
        if unknown:
            raise SystemExit(f"set {name} has no runs named {', '.join(sorted(unknown))}")
        todo = [run for run in todo if run.name in only]
    for run in todo:
        if run.weight > slots:
            raise SystemExit(f"{run.name} needs {run.weight} slots, more than {slots}")
    busy, lock, threads = [0], threading.Condition(), []

    def worker(run):
        try:
            run_one(run, folder / run.name)
        finally:
            with lock:
                busy[0] -= run.weight
                lock.notify_all()
        print(f"{run.name}: exit {run.result['exit']}, {run.result['wall_s']} s wall, "
              f"{run.result['cpu_s']} s CPU", flush=True)

    waiting = list(todo)
    while waiting:
        # the first waiting run that fits in the free slots, so that a short run fills a gap
        with lock:
            lock.wait_for(lambda: any(busy[0] + r.weight <= slots for r in waiting))
            run = next(r for r in waiting if busy[0] + r.weight <= slots)
            waiting.remove(run)
            busy[0] += run.weight
        thread = threading.Thread(target=worker, args=(run,))
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()
    path = folder / "runs.json"
    record = json.loads(path.read_text()) if only and path.exists() else {}
    record.update({run.name: dict(run.result, bench=run.bench, corner=run.corner, at=list(run.at)) for run in todo})
    path.write_text(json.dumps(record, indent=1) + "\n")
    failed = [run.name for run in todo if run.result["exit"] != 0]
    if failed:
        print(f"failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def table(name, out=OUT):
    """Markdown table of every figure that the set's runs judged, one line a run and row."""
    folder = out / name
    record = json.loads((folder / "runs.json").read_text())
    lines = ["| Run | Row | Corner and settings | Figure | Unit | Run's exit | Wall s | CPU s |",
             "|---|---|---|---|---|---|---|---|"]
    for run_name, result in record.items():
        values = folder / run_name / "spec/values.csv"
        rows = list(csv.DictReader(values.open())) if values.exists() else []
        rows = [r for r in rows if r["value"] != ""]
        if not rows:
            lines.append(f"| {run_name} | (no figures) | {result['corner']} {' '.join(result['at'])} | "
                         f"| | {result['exit']} | {result['wall_s']} | {result['cpu_s']} |")
        for row in rows:
            lines.append(f"| {run_name} | {row['row']} | {row['where']} | {row['value']} | {row['unit']} | "
                         f"{result['exit']} | {result['wall_s']} | {result['cpu_s']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("action", choices=("run", "table"))
    parser.add_argument("set")
    parser.add_argument("--slots", type=int, default=os.cpu_count())
    parser.add_argument("--only", nargs="+", metavar="RUN", help="these runs of the set alone")
    args = parser.parse_args(argv)
    if args.action == "run":
        return run_set(args.set, args.slots, args.only)
    sys.stdout.write(table(args.set))
    return 0


if __name__ == "__main__":
    sys.exit(main())

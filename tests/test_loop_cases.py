"""Behavioural loop, clean and with a planted fault, through the loop bench's own measurement."""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COPIED = ("blocks", "benches", "model", "signoff")


def loop_copy(folder, patch=None):
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name)
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=folder, check=True,
                       stdout=subprocess.DEVNULL)
    return folder


def figures(folder):
    run = subprocess.run([sys.executable, "benches/loop.py", "--corner", "tt", "--behavioural"],
                         cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", run.stdout, re.M))
    return {k: float(v) for k, v in found.items()}


def test_open_pump_fails_the_lock_figures(tmp_path):
    clean = loop_copy(tmp_path / "clean")
    faulty = loop_copy(tmp_path / "faulty", "tests/faults/pump_open.patch")
    with ThreadPoolExecutor(2) as pool:
        good, bad = pool.map(figures, [clean, faulty])
    assert abs(good["freq_error_pct"]) <= 0.1 and good["phase_error_ps"] <= 50
    # with no pump the step stays whole: about 100 ps in the hold window
    assert bad["phase_error_ps"] > 80

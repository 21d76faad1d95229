"""Build the model's Verilator binaries and run the closed-loop testbench."""

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dawrim.spice import ROOT

BUILD = ROOT / "build/model"
LOOP_TB = BUILD / "loop_tb/loop_tb"
PS = 1e-12


class ModelError(RuntimeError):
    pass


def build(top="loop_tb", folder=BUILD):
    """Build the testbench TOP from source with Verilator into FOLDER, through make."""
    folder = Path(folder).resolve()
    binary = folder / top / top
    result = subprocess.run(["make", "-s", f"MODEL_BUILD={folder}", str(binary)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"model build of {top} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return binary


@dataclass
class LoopRun:
    origin: float            # s, simulation time of the reference origin
    ref: np.ndarray          # s, every REF edge, from the origin
    phase: np.ndarray        # output cycles at each REF edge
    vctrl: np.ndarray        # V at the ring's last edge before each REF edge
    error_ref: np.ndarray    # s, REF edge of each detector event
    error: np.ndarray        # s, FB minus REF at each detector event
    edges: np.ndarray        # s, CLKOUT rising edges inside the edge window
    summary: dict

    def frequency_per_period(self):
        """Mean output frequency over each reference period, at the period's end."""
        if self.ref.size < 2:
            raise ModelError("fewer than two reference edges")
        return self.ref[1:], np.diff(self.phase) / np.diff(self.ref)


def _table(path, columns):
    if not path.exists():
        raise ModelError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    try:
        data = np.array(rows, dtype=float).reshape(len(rows), columns)
    except ValueError:
        raise ModelError(f"{path.name}: rows of other than {columns} numbers") from None
    return data


def read_summary(path):
    if not path.exists():
        raise ModelError(f"{path.name} was not written: the run did not reach its end")
    summary = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) != 2:
            raise ModelError(f"{path.name}: unreadable line {line!r}")
        try:
            summary[parts[0]] = float(parts[1])
        except ValueError:
            raise ModelError(f"{path.name}: unreadable line {line!r}") from None
    if summary.get("done") != 1:
        raise ModelError(f"{path.name} has no end marker")
    return summary


def run_loop(params, folder, band, trim, vctrl, stop, s=5, r=-19, c1=None, icp=None, rest=None,
             ref=None, edges=None, release=3e-9, scale=None, ceiling=None, preset=None,
             timeout=600, binary=LOOP_TB):
    """Run the closed-loop testbench once.

    PARAMS is a parameter file. REF holds the reference edges (s) from the
    origin, which the testbench sets from the first feedback pulses; without
    REF the detector stays in reset and the loop is open. EDGES is the
    (start, stop) window of the CLKOUT edges that are written. SCALE and
    CEILING (Hz) set the ring's supply factor and its top frequency, and
    PRESET (a PRESET_SEL code) holds the preset on from time zero until the
    loop closes. BINARY is the testbench, as built by build().
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    prefix = folder / "loop"
    for suffix in (".summary", ".errors", ".periods", ".edges"):
        prefix.with_suffix(suffix).unlink(missing_ok=True)
    args = [str(binary), f"+params={Path(params).resolve()}", f"+out={prefix}", f"+band={band}",
            f"+trim={trim}", f"+s={s}", f"+r={r}", f"+vctrl={vctrl:.9g}", f"+stop={stop / PS:.4f}",
            f"+release={release / PS:.4f}"]
    if c1 is not None:
        args.append(f"+c1={c1:.9g}")
    if icp is not None:
        args.append(f"+icp={icp:.9g}")
    if rest is not None:
        args.append(f"+rest={rest:.9g}")
    if preset is not None:
        args.append(f"+preset={preset}")
    if scale is not None:
        args.append(f"+scale={scale:.9g}")
    if ceiling is not None:
        args.append(f"+ceiling={ceiling:.9g}")
    if edges is not None:
        args += [f"+edges_from={edges[0] / PS:.4f}", f"+edges_to={edges[1] / PS:.4f}"]
    if ref is not None:
        ref = np.asarray(ref, dtype=float)
        path = folder / "ref.txt"
        path.write_text("".join(f"{t / PS:.4f}\n" for t in ref))
        args.append(f"+ref={path}")
    if not Path(binary).exists():
        raise ModelError(f"{binary} is not built (make model)")
    result = subprocess.run(args, cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / "loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"model run failed (exit {result.returncode}):\n{result.stdout[-1500:]}{result.stderr[-1500:]}")

    summary = read_summary(prefix.with_suffix(".summary"))
    periods = _table(prefix.with_suffix(".periods"), 3)
    errors = _table(prefix.with_suffix(".errors"), 2)
    edge_times = _table(prefix.with_suffix(".edges"), 1)[:, 0]
    return LoopRun(origin=summary["origin"] * PS, ref=periods[:, 0] * PS, phase=periods[:, 1],
                   vctrl=periods[:, 2], error_ref=errors[:, 0] * PS, error=errors[:, 1] * PS,
                   edges=edge_times * PS, summary=summary)


# calibration and every word of a plan, through the logic's registers

SETTING_COLUMNS = ("index", "r", "band_before", "band", "trim", "status", "locked", "reopened",
                   "write_time", "lock_time", "last_open", "vctrl")


@dataclass
class SweepRun:
    settings: list           # one dict a word, in the order of the plan
    traces: dict             # index: (s from the write, output cycles from the write) at each REF edge
    edges: dict              # index: CLKOUT rising edges (s) after lock, from the window's start
    summary: dict


def run_sweep(binary, params, folder, words, cold_wait=1000e-6, wait=330e-6, record=12e-6,
              edges=400e-9, timeout=1800):
    """Calibrate from cold at WORDS[0], then write every later word of WORDS in turn.

    Each word waits for LOCKED to rise after its write, or for WAIT
    (COLD_WAIT from ENABLE for the first). The output phase is recorded over
    RECORD from each write, and the CLKOUT edges over EDGES from lock, or
    from the end of the wait.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    prefix = folder / "sweep"
    for suffix in (".settings", ".trace", ".edges", ".summary"):
        prefix.with_suffix(suffix).unlink(missing_ok=True)
    plan = folder / "plan.txt"
    plan.write_text("".join(f"{int(r)}\n" for r in words))
    args = [str(binary), f"+params={Path(params).resolve()}", f"+plan={plan}", f"+out={prefix}",
            f"+cold_wait={cold_wait / PS:.4f}", f"+wait={wait / PS:.4f}", f"+record={record / PS:.4f}",
            f"+edges={edges / PS:.4f}"]
    result = subprocess.run(args, cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"sweep run failed (exit {result.returncode}):\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return read_sweep(prefix, len(words))


def read_sweep(prefix, count):
    """The files of one sweep run, checked against the number of words in its plan."""
    prefix = Path(prefix)
    summary = read_summary(prefix.with_suffix(".summary"))
    rows = _table(prefix.with_suffix(".settings"), len(SETTING_COLUMNS))
    if rows.shape[0] != count or not np.array_equal(rows[:, 0], np.arange(count)):
        raise ModelError(f"{prefix.name}.settings holds {rows.shape[0]} settings, not {count} in order")
    settings = []
    for row in rows:
        setting = dict(zip(SETTING_COLUMNS, row))
        for key in ("index", "r", "band_before", "band", "trim", "status", "locked", "reopened"):
            setting[key] = int(setting[key])
        setting["write_time"] *= PS
        setting["lock_time"] = setting["lock_time"] * PS if setting["locked"] else None
        setting["last_open"] = setting["last_open"] * PS if setting["reopened"] else None
        settings.append(setting)
    trace = _table(prefix.with_suffix(".trace"), 3)
    edge_rows = _table(prefix.with_suffix(".edges"), 2)
    traces = {int(k): (trace[trace[:, 0] == k, 1] * PS, trace[trace[:, 0] == k, 2])
              for k in np.unique(trace[:, 0])}
    edges = {int(k): edge_rows[edge_rows[:, 0] == k, 1] * PS for k in np.unique(edge_rows[:, 0])}
    return SweepRun(settings=settings, traces=traces, edges=edges, summary=summary)

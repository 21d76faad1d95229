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


def build():
    """Bring the model's binaries up to date through make."""
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not LOOP_TB.exists():
        raise ModelError(f"model build failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return LOOP_TB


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
             timeout=600):
    """Run the closed-loop testbench once.

    PARAMS is a parameter file. REF holds the reference edges (s) from the
    origin, which the testbench sets from the first feedback pulses; without
    REF the detector stays in reset and the loop is open. EDGES is the
    (start, stop) window of the CLKOUT edges that are written. SCALE and
    CEILING (Hz) set the ring's supply factor and its top frequency, and
    PRESET (a PRESET_SEL code) holds the preset on from time zero until the
    loop closes.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    prefix = folder / "loop"
    for suffix in (".summary", ".errors", ".periods", ".edges"):
        prefix.with_suffix(suffix).unlink(missing_ok=True)
    args = [str(LOOP_TB), f"+params={Path(params).resolve()}", f"+out={prefix}", f"+band={band}",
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
    if not LOOP_TB.exists():
        raise ModelError(f"{LOOP_TB} is not built (make model)")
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

"""Logic bench: the self-checking testbench of pll_ctrl around the real-number model, and the
Icarus reset test of pll_ctrl with the EBRM RTL."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dawrim import spice, trimsweep
from model import sim

ROOT = spice.ROOT
FILE_LIST = ROOT / "rtl/pll_ctrl.f"
EBRM = ROOT / "rtl/ebrm.sv"
RESET_TB = ROOT / "tb/pll_ctrl_reset_tb.sv"
CTRL_TB = ROOT / "tb/pll_ctrl_tb.sv"
TRIM_SWEEP_TB = ROOT / "tb/pll_trim_sweep_tb.sv"
CASES = ROOT / "tests/cases"

# cases run side by side, each a single-threaded Verilator binary, longest first
WORKERS = 3

# case of tb/dawrim_model_tb.sv, the corner of its parameter set, and for the sweep the count
# phase of its calibration in eighths of a CNTCLK period (+phase=); both edges are counted, so
# four eighths span every phase of a band entry
MODEL_CASES = [("sweep", "ss", 0), ("sweep", "ss", 1), ("sweep", "ss", 2), ("sweep", "ss", 3),
               ("sequence", "tt", None), ("hold", "ff", None), ("closings", "ss", None), ("recalibrate", "ss", None),
               ("unlockable", "tt", None), ("trim_limits", "tt", None), ("supply_move", "ff", None),
               ("keep", "tt", None), ("slow_ring", "ss", None)]


class LogicError(RuntimeError):
    pass


def sources(replace=None):
    """The pll_ctrl files in compile order; REPLACE maps a file name to another path."""
    if not FILE_LIST.is_file():
        raise LogicError(f"{FILE_LIST} is missing")
    names = [line.strip() for line in FILE_LIST.read_text().splitlines() if line.strip()]
    if not names:
        raise LogicError(f"{FILE_LIST} lists no files")
    paths = [ROOT / name for name in names]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    replace = replace or {}
    return [Path(replace.get(path.name, path)) for path in paths]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def icarus(folder, name, files, parameters=None):
    """Compile FILES with Icarus into FOLDER and return what the simulation printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(binary)]
    for key, value in (parameters or {}).items():
        command.append(f"-P{key}={value}")
    build = subprocess.run(command + [str(f) for f in files], capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed for {name}:\n{build.stderr[-3000:]}")
    run = subprocess.run([tool("vvp"), "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed for {name} (exit {run.returncode}):\n{run.stdout[-3000:]}")
    if "$finish called" not in run.stdout and "$finish called" not in run.stderr:
        raise LogicError(f"{name} did not reach its end")
    return run.stdout


def verilator(folder, name, top, files):
    """Build FILES with Verilator (--binary --timing) into FOLDER, run it, return its output."""
    folder = Path(folder)
    build_dir = folder / f"{name}_verilator"
    # the testbench is not linted here; the RTL is linted on its own with -Wall
    command = [tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-Wno-ZERODLY", "--top-module", top, "-Mdir", str(build_dir), "-o", name,
               "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"] + [str(f) for f in files]
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"verilator failed for {name}:\n{build.stderr[-3000:]}")
    run = subprocess.run([str(build_dir / name)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_verilator.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{name} failed in Verilator (exit {run.returncode}):\n{run.stdout[-3000:]}")
    return run.stdout


def value(text, name):
    """The integer printed once as 'NAME = N' in TEXT."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"{name} printed {len(found)} times")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise LogicError(f"{name} = {found[0]!r} is not a count")
    return int(found[0])


def reset_unknowns(folder, replace=None):
    text = icarus(folder, "pll_ctrl_reset", sources(replace) + [EBRM, RESET_TB])
    return value(text, "reset_unknowns")


def loop_gain_error(text):
    """Checks of I_CP R1 K_VCO/N at LOCKED and their largest error (%) printed by one case."""
    checks = value(text, "loop_gain_checks")
    found = re.findall(r"^loop_gain_error_pct = (.*)$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"loop_gain_error_pct printed {len(found)} times")
    try:
        error = float(found[0])
    except ValueError:
        raise LogicError(f"loop_gain_error_pct = {found[0]!r} is not a number") from None
    if not 0 <= error < 1e3 or (checks == 0 and error != 0):
        raise LogicError(f"loop_gain_error_pct = {error} over {checks} checks")
    return checks, error


def model_failures(folder):
    """Failed checks of every case of the testbench around the model, summed, and the largest
    loop-gain error (%) at any LOCKED of any case."""
    for _, corner, _ in MODEL_CASES:
        if not (CASES / f"model_{corner}.txt").is_file():
            raise LogicError(f"{CASES / f'model_{corner}.txt'} is missing")
    try:
        binary = sim.build("dawrim_model_tb", Path(folder) / "model")
    except sim.ModelError as error:
        raise LogicError(str(error)) from None

    def label(case, phase):
        return case if phase is None else f"{case} at phase {phase}/8"

    def run(case, corner, phase):
        params = CASES / f"model_{corner}.txt"
        command = [str(binary), f"+params={params}", f"+case={case}"]
        name = f"{case}_{corner}"
        if phase is not None:
            command.append(f"+phase={phase}")
            name += f"_phase{phase}"
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
        log = Path(folder) / f"model_{name}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "$finish" not in result.stdout:
            raise LogicError(f"case {label(case, phase)} at {corner} did not finish (exit {result.returncode}); "
                             f"log in {log}")
        return result.stdout

    with ThreadPoolExecutor(WORKERS) as pool:
        outputs = [pool.submit(run, case, corner, phase) for case, corner, phase in MODEL_CASES]
        texts = [output.result() for output in outputs]

    total = 0
    checks, worst = 0, 0.0
    for (case, corner, phase), text in zip(MODEL_CASES, texts):
        failures = value(text, "failures")
        case_checks, error = loop_gain_error(text)
        print(f"case {label(case, phase)} at {corner}: {failures} failed checks, loop gain within {error:.1f}% "
              f"of nominal at {case_checks} LOCKED", file=sys.stderr)
        total += failures
        checks += case_checks
        worst = max(worst, error)
    if checks == 0:
        raise LogicError("no case checked the loop gain at a LOCKED")
    return total, worst


def trim_figures(folder, replace=None, corners=trimsweep.CORNERS):
    """Lowest and highest loop bandwidth (MHz) and highest peaking (dB) that the RTL's keep test
    and pump trim set over the sweep of R at every count phase, with the committed parameter set
    of each of CORNERS."""
    paths = {corner: CASES / f"model_{corner}.txt" for corner in corners}
    try:
        summaries = trimsweep.sweep(Path(folder) / "trim_sweep", sources(replace), TRIM_SWEEP_TB, paths)
    except trimsweep.SweepError as error:
        raise LogicError(str(error)) from None
    for summary in summaries:
        print("\n".join(summary.lines()), file=sys.stderr)
    return trimsweep.trim_figures(summaries)


def transcript(text):
    """Lines of a testbench's own output, sorted, so that two simulators can be compared.

    Lines at one simulated time may come in either order, and each
    simulator prints its own closing lines.
    """
    own = [line for line in text.splitlines()
           if line.strip() and not line.startswith("- ") and "$finish" not in line]
    return sorted(own)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--simulators", action="store_true",
                        help="run the sequencer testbench in Icarus and Verilator and compare them")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/dev/logic"
    folder.mkdir(parents=True, exist_ok=True)

    if args.simulators:
        files = sources() + [CTRL_TB]
        first = transcript(icarus(folder, "pll_ctrl_tb", files))
        second = transcript(verilator(folder, "pll_ctrl_tb", "pll_ctrl_tb", files))
        if "pll_ctrl_tb: PASS" not in first or first != second:
            raise LogicError("the sequencer testbench differs between Icarus and Verilator, "
                             f"or fails; logs in {folder}")
        print(f"pll_ctrl_tb: the same {len(first)} lines in Icarus and Verilator")
        return

    failures, gain_error = model_failures(folder)
    spice.figure("failures", failures, "{:d}")
    spice.figure("loop_gain_error_pct", gain_error)
    spice.figure("reset_unknowns", reset_unknowns(folder), "{:d}")
    low, high, peaking = trim_figures(folder)
    spice.figure("trim_bandwidth_low_mhz", low)
    spice.figure("trim_bandwidth_high_mhz", high)
    spice.figure("trim_peaking_db", peaking)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

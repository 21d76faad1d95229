"""Model bench: the model's fit, then calibration and every R through the logic on the model, the
linear loop's figures and the jitter estimate."""

import argparse
import sys
import time
from pathlib import Path

from dawrim import noise, spice
from dawrim.measure import MeasureError
from dawrim.spice import note
from model import figures, fit, sim
from model.params import ModelParameters, ParameterError

CELLS = spice.CORE_CELLS
# parameter sets that the logic bench runs with, one a corner
CASES = spice.ROOT / "tests/cases"
MODEL_WORDS = list(range(-19, -44, -1)) + [-19, -43]
RELOCK_WAIT = 100e-6


def model_bench(args):
    folder, inc = spice.bench_folder("model", args.corner, CELLS)
    corner = spice.corner()
    netlist = Path(spice.env("SIGNOFF_NETLIST")).read_text()

    started = time.time()
    params = fit.fit(folder / "fit", inc, corner, netlist)
    path = params.write(folder / "model_parameters.txt")
    problems = []
    try:
        committed = ModelParameters.read(CASES / f"model_{corner['name']}.txt")
        difference, record = params.largest_difference(committed)
        note(f"fit against the committed set of {corner['name']}: largest difference {100 * difference:.3f}% "
             f"(in {record})")
        spice.figure("committed_set_pct", 100 * difference)
    except (OSError, ParameterError) as error:
        problems.append(f"committed set: {error}")
    note(f"fit at {corner['name']}: {time.time() - started:.0f} s wall, {spice.cpu_seconds():.0f} s CPU")
    binary = sim.build("sweep_tb", folder / "model")
    run = sim.run_sweep(binary, path, folder / "sweep", MODEL_WORDS, wait=RELOCK_WAIT)
    note(f"model built and run: {time.time() - started:.0f} s wall, {spice.cpu_seconds():.0f} s CPU in all")

    for setting in run.settings:
        lock = setting["lock_time"]
        note(f"R {setting['r']}: band {setting['band']}, trim {setting['trim']}, "
             f"VCTRL {setting['vctrl'] * 1e3:.1f} mV, STATUS {setting['status']:04x}, "
             + (f"LOCKED {lock * 1e6:.2f} us after the write" if lock is not None else "never LOCKED"))
    unlocked = [x["r"] for x in run.settings if not x["locked"]]
    if unlocked:
        note(f"no LOCKED within the time allowed for R {unlocked}; their relock times are "
             f"given as {RELOCK_WAIT * 1e6:.0f} us")

    try:
        low, high, peaking = figures.bandwidth_figures(params, run.settings)
        spice.figure("bw_min_mhz", low / 1e6)
        spice.figure("bw_max_mhz", high / 1e6)
        spice.figure("peaking_db", peaking)
    except MeasureError as error:
        problems.append(f"bandwidth: {error}")
    writes = {"relock_band_us": (figures.in_band_writes(run.settings), "100 MHz write inside a band"),
              "relock_range_us": (figures.full_range_writes(run.settings), "full-range write")}
    for name, (indices, what) in writes.items():
        try:
            spice.figure(name, figures.relock_figure(run, indices, RELOCK_WAIT, what) * 1e6)
        except MeasureError as error:
            problems.append(f"{name}: {error}")
    try:
        spice.figure("spur_dbc", figures.spur_figure(run))
    except MeasureError as error:
        problems.append(f"spur_dbc: {error}")
    spice.figure("assertion_failures", int(run.summary["assertion_failures"]), "{:d}")

    # random jitter, an estimate at tt only, where its row holds
    if corner["name"] == "tt":
        try:
            band, trim, vctrl = noise.setting_at(run.settings)
            for name, value in noise.estimate(folder / "jitter", inc, corner, netlist, params, band, trim, vctrl,
                                              f"model bench at tt, {spice.commit()}").items():
                spice.figure(name, value)
        except (MeasureError, spice.SimulationError) as error:
            problems.append(f"jitter: {error}")

    # band, trim and control voltage of every R, as information
    for setting in run.settings[:len(MODEL_WORDS) - 2]:
        name = f"r{-setting['r']}"
        spice.figure(f"band_{name}", setting["band"], "{:d}")
        spice.figure(f"trim_{name}", setting["trim"], "{:d}")
        spice.figure(f"vctrl_{name}_mv", setting["vctrl"] * 1e3, "{:.1f}")
    spice.figure("cpu_s", spice.cpu_seconds())
    if problems:
        raise MeasureError("; ".join(problems))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run on its own at this corner, into build/dev/model/CORNER")
    model_bench(parser.parse_args())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, sim.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

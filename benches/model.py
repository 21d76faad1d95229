"""Model bench: the model's fit, then calibration and every R through the logic on the model, the
linear loop's figures and the jitter estimate."""

import argparse
import sys
import time
from pathlib import Path

from dawrim import noise, spice
from dawrim.measure import MeasureError
from dawrim.setting import curve_of, keep_bins
from dawrim.spice import note
from model import figures, fit, sim
from model.params import ModelParameters, ParameterError

CELLS = spice.CORE_CELLS
# parameter sets that the logic bench runs with, one a corner
CASES = spice.ROOT / "tests/cases"
# every R up and back, then the two full-range steps
UPWARD = list(range(-19, -44, -1))
MODEL_WORDS = UPWARD + UPWARD[-2::-1] + [-43, -19]
# LOCKED follows a write by 87 to 108 us. A kept band that falls short is recovered when the lock
# sum leaves its span, as late as ERROR 4 at 200 us, and the new closing needs up to 112 us more.
RELOCK_WAIT = 330e-6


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
    before = spice.cpu_seconds()
    run = sim.run_sweep(binary, path, folder / "sweep", MODEL_WORDS, wait=RELOCK_WAIT)
    note(f"sweep of {len(MODEL_WORDS)} words: {spice.cpu_seconds() - before:.0f} s CPU")
    note(f"model built and run: {time.time() - started:.0f} s wall, {spice.cpu_seconds():.0f} s CPU in all")

    for setting in run.settings:
        lock = setting["lock_time"]
        note(f"R {setting['r']}: band {setting['band_before']} to {setting['band']}, trim {setting['trim']}, "
             f"VCTRL {setting['vctrl'] * 1e3:.1f} mV, STATUS {setting['status']:04x}, "
             + (f"LOCKED {lock * 1e6:.2f} us after the write" if lock is not None else "never LOCKED")
             + (f", loop open until {setting['last_open'] * 1e6:.2f} us" if setting["reopened"] else ""))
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
    try:
        band_relock(run, path)
    except (MeasureError, ParameterError) as error:
        problems.append(f"relock_band_us: {error}")
    try:
        spice.figure("relock_range_us", figures.relock_figure(run, figures.full_range_writes(run.settings),
                                                              RELOCK_WAIT, "full-range write") * 1e6)
    except MeasureError as error:
        problems.append(f"relock_range_us: {error}")
    try:
        spice.figure("spur_dbc", figures.spur_figure(run))
    except MeasureError as error:
        problems.append(f"spur_dbc: {error}")
    spice.figure("assertion_failures", int(run.summary["assertion_failures"]), "{:d}")
    if not run.summary.get("loop_gain_checks", 0) > 0:
        problems.append("loop gain: no LOCKED was checked")
    else:
        spice.figure("loop_gain_error_pct", 100 * run.summary["loop_gain_error"])
        spice.figure("loop_gain_misses", int(run.summary["loop_gain_misses"]), "{:d}")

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
    for setting in run.settings[:len(UPWARD)]:
        name = f"r{-setting['r']}"
        spice.figure(f"band_{name}", setting["band"], "{:d}")
        spice.figure(f"trim_{name}", setting["trim"], "{:d}")
        spice.figure(f"vctrl_{name}_mv", setting["vctrl"] * 1e3, "{:.1f}")
    spice.figure("cpu_s", spice.cpu_seconds())
    if problems:
        raise MeasureError("; ".join(problems))


def band_relock(run, parameter_file):
    """Print the in-band relock row over the writes judged on the sweep's own ring table, and their count."""
    try:
        table = ModelParameters.read(parameter_file)
    except (OSError, ParameterError) as error:
        raise MeasureError(f"no fitted ring table to judge the writes by: {error}") from None
    judged = figures.judged_band_writes(table, run.settings)
    spice.figure("relock_band_writes", len(judged), "{:d}")
    if not judged:
        raise MeasureError("no 100 MHz write has a new target that the band in use reaches "
                           f"{figures.JUDGED_MARGIN} V inside the logic's keep window on the fitted ring table")

    steps = sum(abs(run.settings[k]["r"] - run.settings[k - 1]["r"]) == 1 for k in range(1, len(run.settings)))
    curve = curve_of(table)
    bins = keep_bins()[curve]
    windows = [figures.keep_window(table, band, bins) for band in range(table.ring.shape[0])
               if any(s["band_before"] == band for s in run.settings)]
    note(f"relock_band_us judged over {len(judged)} of {steps} 100 MHz writes, {figures.JUDGED_MARGIN} V inside "
         f"the logic's keep window (curve {curve}, bins {bins[0]} to {bins[1]} of 5 mV, "
         f"{min(w[0] for w in windows):.3f} to {max(w[0] for w in windows):.3f} V at its low end and "
         f"{min(w[1] for w in windows):.3f} to {max(w[1] for w in windows):.3f} V at its high end over the bands in use):")
    times = []
    for k in judged:
        setting = run.settings[k]
        band = setting["band_before"]
        vctrl = table.rest_voltage(band, figures.target_frequency(5, setting["r"]))
        times.append(figures.write_relock(setting, run.traces.get(k), RELOCK_WAIT))
        note(f"  R {run.settings[k - 1]['r']} to {setting['r']} in band {band} at {vctrl:.3f} V: "
             f"{times[-1] * 1e6:.2f} us"
             + (f", loop open until {setting['last_open'] * 1e6:.2f} us" if setting["reopened"] else ""))
    spice.figure("relock_band_us", figures.highest(times) * 1e6)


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

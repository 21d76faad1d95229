"""Loop bench: a short fit for one setting, the whole transistor loop at 2.4 GHz, and the model
against it."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dawrim import measure, spice
from dawrim.core import (CELLS, EDGE, F_REF, F_TARGET, PATTERN, PERIOD, PFD_LEAD, RATIO, R_WORD, S_WORD, TMAX,
                         aligned_ref, analog_state, edges, fit_setting, run_core, start_run)
from dawrim.measure import MeasureError
from dawrim.spice import note
from model import sim
from model.linear import Loop, phase_step
from model.params import ParameterError

OPEN_STOP = 3.5e-9
OPEN_SETTLE = 0.8e-9
OPEN_SPREAD = 4e-3
STOP = 100e-9
HOLD = 40e-9
STEP = 50e-12
STEP_EDGE = PATTERN
# C1 is preset above the rest voltage by this share of F_TARGET, which a loop with a dead pump keeps
OFFSET = 1.5e-3

# the model's testbench sets the filter and releases its detector this long before its first REF edge
MODEL_LEAD = 1e-9


# the whole loop


def open_runs(inc, folder, setup, start):
    """Two short runs from the start run's state, the filter set either side of the preset.

    The ring carries on running, so no start-up kick moves VCTRL, and frequency and VCTRL are
    taken over the same cycles. The pair gives the ring's gain under the core's own load, the
    rest voltage and the first FB edge at the target.
    """
    vdd = setup["vdd"]
    centre = start["vctrl"] + (F_TARGET - start["f"]) / setup["kvco"]
    presets = (centre - OPEN_SPREAD, centre + OPEN_SPREAD)
    with ThreadPoolExecutor(2) as pool:
        waves = list(pool.map(lambda k: run_core(inc, Path(folder) / f"open{k}", setup, OPEN_STOP,
                                                 preset=presets[k], state=start["state"]), range(2)))
    points = []
    for wave in waves:
        frequency, vctrl = measure.cycle_means(wave["time"], wave["vctrl"], edges(wave, "out", vdd),
                                               OPEN_SETTLE, OPEN_STOP)
        fb = edges(wave, "fb", vdd)
        if fb.size < 1:
            raise MeasureError("no FB edge in an open-loop run")
        points.append((vctrl, frequency, fb[0]))
    (v_low, f_low, fb_low), (v_high, f_high, fb_high) = points
    gain = (f_high - f_low) / (v_high - v_low)
    if not gain > 0:
        raise MeasureError(f"the ring's frequency does not rise with VCTRL under load ({gain:g} Hz/V)")
    share = (F_TARGET - f_low) / (f_high - f_low)
    rest = v_low + share * (v_high - v_low)
    first_fb = fb_low + share * (fb_high - fb_low)
    note(f"open loop: {f_low / 1e9:.6f} GHz at {v_low * 1e3:.3f} mV, {f_high / 1e9:.6f} GHz at "
         f"{v_high * 1e3:.3f} mV, gain under load {gain / 1e9:.4f} GHz/V, rest {rest * 1e3:.3f} mV")
    return {"gain": gain, "rest": rest, "first_fb": first_fb, "cpu": sum(w["cpu"] for w in waves)}


def offset_preset(params, trim, rest, gain, offset=OFFSET):
    """C1 above REST by OFFSET of F_TARGET over the ring's GAIN, ICP and VCTRL at REST, and the lead
    of FB over REF at which the pump's mean current carries C1's discharge through R1.

    From there ICP and VCTRL hold the ring on target while C1 discharges along the loop's slow mode.
    With the pump cut, ICP and VCTRL settle at C1's level instead, and KEPT_PCT is the frequency
    error that remains once C2 and C3 share C1's charge.
    """
    delta = offset * F_TARGET / gain
    icp = params.icp(trim, rest)
    lead = delta / (icp * F_REF * params.r1)
    kept = 100 * offset * params.c1 / (params.c1 + params.c2 + params.c3)
    return {"levels": (rest + delta, rest, rest), "delta": delta, "lead": lead, "icp": icp, "kept_pct": kept}


def reference_edges(first_fb, pulses, stop, lead, step):
    """REF edges LEAD after the predicted FB train, and STEP later again from the sixth edge on."""
    count = int((stop - first_fb) * F_REF) + 1
    ref = aligned_ref(first_fb, F_TARGET, count, pulses) + lead
    ref[STEP_EDGE:] += step
    return ref[ref < stop - PERIOD / 4]


def closed_run(inc, folder, setup, start, opened, preset, stop, step):
    """The loop closed from the start run's state, the filter at PRESET.

    The pump and bias nodes are solved anew at the rest voltage: carried over from the start
    run, the pump's inner nodes sit at the start run's ICP and share their charge with ICP at
    the first detector events.
    """
    ref = reference_edges(opened["first_fb"], start["pulses"], stop, preset["lead"], step)
    analog = analog_state(inc, folder, opened["rest"], setup["trim"], setup["vdd"])
    # a source edge starts EDGE/2 before it crosses mid-rail
    wave = run_core(inc, folder, setup, stop, ref=ref - start["ref_delay"] - EDGE / 2,
                    pfd_release=opened["first_fb"] - PFD_LEAD, preset=preset["levels"], analog=analog,
                    state=start["state"])
    wave["planned"] = ref
    return wave


# the model against the run

def filter_state(wave, at):
    return [float(np.interp(at, wave["time"], wave[name])) for name in ("c1", "icp", "vctrl")]


def model_response(binary, params_path, folder, setup, wave, ref_edges, error, v_rest):
    """Time error of the real-number model at the run's own REF edges.

    The model closes at the run's first REF edge from the run's filter state, with its ring
    corrected to the target at V_REST. A first run shows the model's EBRM pattern; the second
    shifts its reference by whole periods and by the mean error so that pattern and time error
    match the run's over the cycles before the step.
    """
    c1, icp, vctrl = filter_state(wave, ref_edges[0] - MODEL_LEAD)
    relative = ref_edges - ref_edges[0]

    def run(name, ref):
        return sim.run_loop(params_path, Path(folder) / name, setup["band"], setup["trim"], vctrl,
                            ref[-1] + PERIOD / 2,
                            s=S_WORD, r=R_WORD, c1=c1, icp=icp, rest=v_rest, ref=ref, edges=(0.0, 1e-9),
                            binary=binary)

    first = run("pattern", relative)
    pattern = measure.at_edges(relative[:PATTERN], first.error_ref, first.error, PERIOD / 4)
    shift, offset, spread = measure.pattern_phase(error[:STEP_EDGE], pattern)
    ref = relative + shift * PERIOD - offset
    second = run("step", ref)
    modelled = measure.at_edges(ref, second.error_ref, second.error, PERIOD / 4)
    before = np.max(np.abs(modelled[:STEP_EDGE] - error[:STEP_EDGE]))
    note(f"model: pattern {shift} periods on, {offset * 1e12:.2f} ps earlier; before the step the "
         f"errors differ by up to {before * 1e12:.2f} ps, correction {second.summary['correction']:.6f}")
    if not before < PERIOD / 40:
        raise MeasureError(f"the model's EBRM pattern does not match the run's ({before * 1e12:.0f} ps "
                           "before the step)")
    vctrl_times = ref_edges[0] + second.ref - ref[0]
    return modelled, vctrl_times, second.vctrl


# the model bench


def run_label(args, corner):
    commit = spice.commit()
    command = (f"benches.loop --corner {args.corner}" + (f" --tag {args.tag}" if args.tag else "")
               if args.corner else "signoff bench loop")
    return f"{command}, {commit}, {corner['name']}"


def loop_bench(args):
    folder, inc = spice.bench_folder("loop" + args.tag, args.corner, CELLS)
    corner = spice.corner()
    netlist = Path(spice.env("SIGNOFF_NETLIST")).read_text()
    cpu = {}
    # the commit as the run starts, as the tree can move on while it runs
    label = run_label(args, corner)
    started = spice.cpu_seconds()

    # setting and model parameters
    setup = fit_setting(inc, folder / "fit", corner, netlist)
    setup.update(tmax=args.tmax, options=args.options)
    params_path = setup["params"].write(folder / "model_parameters.txt",
                                        [f"loop bench fit at {corner['name']}, band {setup['band']}"])
    note(f"band {setup['band']} ({setup['band_tap'] / 1e9:.4f} GHz at the middle tap), K_VCO/N "
         f"{setup['kvco_over_n'] / 1e6:.1f} MHz/V, trim {setup['trim']} ({setup['icp'] * 1e6:.2f} uA at "
         f"{setup['v0'] * 1e3:.2f} mV), K_VCO {setup['kvco'] / 1e9:.4f} GHz/V in the fitted table")
    cpu["fit"] = spice.cpu_seconds() - started

    # start, open loop, then the closed loop with the model's build beside it
    mark = spice.cpu_seconds()
    start = start_run(inc, folder / "start", setup)
    cpu["start"] = spice.cpu_seconds() - mark

    mark = spice.cpu_seconds()
    opened = open_runs(inc, folder, setup, start)
    cpu["open"] = spice.cpu_seconds() - mark
    preset = offset_preset(setup["params"], setup["trim"], opened["rest"], opened["gain"], args.offset)
    note(f"preset: C1 {preset['delta'] * 1e3:+.3f} mV from rest, ICP and VCTRL at rest, REF "
         f"{preset['lead'] * 1e12:.1f} ps after FB ({preset['icp'] * 1e6:.2f} uA, R1 "
         f"{setup['params'].r1 / 1e3:.2f} kOhm); with a dead pump the ring would run "
         f"{preset['kept_pct']:+.4f}% off")

    mark = spice.cpu_seconds()
    with ThreadPoolExecutor(1) as pool:
        build = pool.submit(sim.build, "loop_tb", folder / "model")
        wave = closed_run(inc, folder / "closed", setup, start, opened, preset, args.stop, args.step)
        binary = build.result()
    cpu["closed"] = spice.cpu_seconds() - mark

    mark = spice.cpu_seconds()
    figures, trace = judge(folder, setup, opened, preset, wave, params_path, binary, args.stop, args.step,
                           args.hold)
    cpu["model"] = spice.cpu_seconds() - mark
    np.savez_compressed(folder / "loop.npz", corner=corner["name"], run=label, **trace)
    note("CPU seconds: " + ", ".join(f"{name} {value:.0f}" for name, value in cpu.items())
         + f"; closed-loop transient {wave['cpu']:.0f} s at a {wave['tmax'] * 1e12:.0f} ps maximum step")
    for name, value in figures.items():
        spice.figure(name, value)


def lock_window(ref_edges, fb_edges, out_edges, hold, stop, f_target=F_TARGET):
    """Lock figures of a run's edges, the step at its sixth REF edge and the hold window at its end.

    The window starts half a period before the REF edge HOLD before the last one, so it holds
    whole pattern periods however the last edge falls against the end of the run.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    cycles = int(round(hold / PERIOD))
    if ref_edges.size < cycles + STEP_EDGE + PATTERN:
        raise MeasureError(f"{ref_edges.size} REF edges, too few for a step and a hold window of {cycles}")
    step_at = ref_edges[STEP_EDGE] - PERIOD / 2
    hold_start = ref_edges[-cycles] - PERIOD / 2
    lock = measure.lock_figures(ref_edges, fb_edges, out_edges, f_target, step_at, hold_start, stop)
    lock.update(step_at=step_at, hold_start=hold_start)
    return lock


def linear_errors(linear, state, v0, start, ref_edges, step):
    """Time error of the linear loop at REF_EDGES from STATE at START, the reference delayed by STEP
    from its sixth edge on."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    before = linear.response(state, v0, ref_edges[:STEP_EDGE + 1] - start)
    after = phase_step(linear, before[-1], v0, step, ref_edges[STEP_EDGE:] - ref_edges[STEP_EDGE])
    return np.concatenate((before[:STEP_EDGE, 3], after))


def healthy_lock(linear, ref_edges, preset, step, hold, stop):
    """Lock figures of the linear loop over the bench's own schedule: the preset at time zero, FB
    leading by the preset's lead, and the step."""
    state = [preset["delta"], 0.0, 0.0, -preset["lead"]]
    fb = ref_edges + linear_errors(linear, state, 0.0, 0.0, ref_edges, step)
    return lock_window(ref_edges, fb, fb, hold, stop, F_REF)


def removed_pct(freq_error_pct, kept_pct):
    """Share of the preset's frequency offset that the loop has removed, 100 at lock and about 0 with a
    dead pump."""
    if kept_pct == 0:
        raise MeasureError("no preset frequency offset to remove")
    return 100 * (1 - freq_error_pct / kept_pct)


def judge(folder, setup, opened, preset, wave, params_path, binary, stop, step, hold):
    """Lock figures of the closed run and the model's step response against it."""
    vdd = setup["vdd"]
    ref_edges, fb_edges, out_edges = (edges(wave, name, vdd) for name in ("ref", "fb", "out"))
    planned = wave["planned"]
    if ref_edges.size != planned.size:
        raise MeasureError(f"{ref_edges.size} REF edges at the detector, {planned.size} driven")
    lock = lock_window(ref_edges, fb_edges, out_edges, hold, stop)
    step_at, hold_start, error = lock["step_at"], lock["hold_start"], lock["error"]
    before = float(np.mean(error[:PATTERN]))
    note(f"first FB edge {(fb_edges[0] - opened['first_fb']) * 1e12:+.2f} ps from its prediction, "
         f"REF at the detector {(ref_edges[0] - planned[0]) * 1e12:+.2f} ps from its plan; time error "
         f"{before * 1e12:+.2f} ps over the first five cycles against {-preset['lead'] * 1e12:+.2f} ps planned")

    # rest voltage over the cycles before the step, as the model's ring sees it
    params, band = setup["params"], setup["band"]
    f_mean, v_mean = measure.cycle_means(wave["time"], wave["vctrl"], out_edges, ref_edges[0],
                                         ref_edges[0] + PATTERN * PERIOD)
    try:
        v_rest = params.rest_voltage(band, F_TARGET * params.ring_frequency(band, v_mean) / f_mean)
    except ParameterError as error:
        raise MeasureError(str(error)) from None
    note(f"before the step: {f_mean / 1e9:.6f} GHz at {v_mean * 1e3:.3f} mV, rest {v_rest * 1e3:.3f} mV "
         f"(open loop {opened['rest'] * 1e3:.3f} mV)")

    modelled, model_times, model_vctrl = model_response(binary, params_path, Path(folder) / "model", setup,
                                                        wave, ref_edges, error, v_rest)
    after = ref_edges >= step_at
    if np.any(np.isnan(modelled[after])):
        raise MeasureError("the model has no detector event at some REF edge after the step")
    correction = measure.step_correction(ref_edges[after], error[after], step_at, stop)
    step_error = measure.step_error_pct(ref_edges[after], error[after], modelled[after], step, step_at, stop)
    note(f"after the step the run corrects {correction * 1e12:+.2f} ps, the model differs by up to "
         f"{step_error * abs(correction) * 1e10:.2f} ps")

    # the linear model from the same state, as information
    scale = F_TARGET / params.ring_frequency(band, v_rest)
    linear = Loop(icp=params.icp(setup["trim"], v_rest), kvco=scale * params.ring_gain(band, v_rest),
                  r1=params.r1, c1=params.c1, c2=params.c2, r3=params.r3, c3=params.c3, f_ref=F_REF,
                  ratio=RATIO)
    origin = ref_edges[0] - MODEL_LEAD
    guess = linear_errors(linear, filter_state(wave, origin) + [before], v_rest, origin, ref_edges, step)
    predicted = lock_window(ref_edges, ref_edges + guess, ref_edges + guess, hold, stop, F_REF)
    linear_error = measure.step_error_pct(ref_edges[after], error[after], guess[after], step, step_at, stop)
    bandwidth, peaking = linear.bandwidth()
    healthy = healthy_lock(linear, ref_edges, preset, step, hold, stop)
    note(f"linear model: {bandwidth / 1e6:.3f} MHz, peaking {peaking:.2f} dB, gain under load "
         f"{opened['gain'] / 1e9:.4f} GHz/V against {linear.kvco / 1e9:.4f} in the model; from the run's state "
         f"it reads {predicted['freq_error_pct']:+.4f}% and {predicted['phase_error_ps']:.1f} ps in the hold "
         f"window, step error {linear_error:.1f}%; from the bench's preset (healthy_lock) "
         f"{healthy['freq_error_pct']:+.4f}% and {healthy['phase_error_ps']:.1f} ps (information)")

    figures = {"freq_error_pct": lock["freq_error_pct"], "phase_error_ps": lock["phase_error_ps"],
               "step_error_pct": step_error,
               "offset_removed_pct": removed_pct(lock["freq_error_pct"], preset["kept_pct"]),
               "offset_removed_linear_pct": removed_pct(predicted["freq_error_pct"], preset["kept_pct"])}
    trace = {"time": wave["time"][::4], "vctrl": wave["vctrl"][::4], "c1": wave["c1"][::4],
             "icp": wave["icp"][::4], "ref": ref_edges, "error": error, "model": modelled,
             "model_time": model_times, "model_vctrl": model_vctrl, "linear": guess, "step_time": step_at,
             "hold_start": hold_start, "stop": stop, "preset": preset["levels"], "lead": preset["lead"],
             "kept_pct": preset["kept_pct"]}
    return figures, trace


def main():
    parser = argparse.ArgumentParser(description="The transistor loop at 2.4 GHz and the model against it.")
    parser.add_argument("--corner", help="run on its own at this corner, into build/dev/loopTAG/CORNER")
    parser.add_argument("--stop", type=float, default=STOP, help="length of the closed-loop run (s)")
    parser.add_argument("--step", type=float, default=STEP, help="reference phase step (s)")
    parser.add_argument("--offset", type=float, default=OFFSET,
                        help="C1's preset above the rest voltage, as a share of the target frequency")
    parser.add_argument("--hold", type=float, default=HOLD,
                        help="hold window at the end of the run, a whole number of REF periods (s)")
    parser.add_argument("--options", default="", help="extra ngspice options of the transistor runs")
    parser.add_argument("--tmax", type=float, default=TMAX, help="maximum time step of the transistor runs (s)")
    parser.add_argument("--tag", default="", help="suffix of the run folder's name")
    loop_bench(parser.parse_args())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, sim.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Static phase error of the detector and pump over fixed mismatch seeds."""

import argparse
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dawrim import pump, ring, setting, spice
from dawrim.measure import MeasureError, edge_times, worst
from dawrim.stimulus import driven, held, pwl

CELLS = ["pfd", "cp", "lf", "bias", "ring", "tspc", "outbuf"]
MISMATCHED = ("cp", "bias")
SEEDS = 32
FIRST_SEED = 3001
WORKERS = 2
LEVELS = pump.LEVELS
EDGE_CODES = (0, 15)
R_WORDS = (-19, -43)
PERIOD = 1 / setting.F_REF

# detector events (s): one rising edge of REF and of FB in each transient, FB minus REF at the
# sources; the nominal curve takes three, a seed one
CURVE = (0.0, -50e-12, 50e-12)
EDGE = 20e-12
RELEASE = 10e-12
EVENT = 250e-12
LEAD = 30e-12
WINDOW = (EVENT - LEAD, EVENT + 450e-12)

# largest steps, the later ones for a run whose step collapsed at a driver's inner node
STEPS = (50e-12, 20e-12, 5e-12, 2e-12)

# The pump's stacked mirrors need a path to ground at every node for an operating point at -40 C.
# The kit cells' parasitic nodes hold charges near 1e-19 C, which the default chgtol leaves out of
# the step control; the step then grows until Newton fails at a driver's inner node, so chgtol is
# lowered to keep them in.
OPTIONS = spice.transient_options("rshunt=1e10", "abstol=1e-10", "chgtol=1e-16") + "\n"


# measurement

def input_offsets(t, ref, fb, vdd, spans):
    """FB minus REF at the detector's inputs, from the one rising edge of each inside each span."""
    rises = {name: edge_times(t, v, vdd / 2) for name, v in (("REF", ref), ("FB", fb))}
    out = []
    for start, stop in spans:
        found = {name: e[(e >= start) & (e < stop)] for name, e in rises.items()}
        for name, edges in found.items():
            if edges.size != 1:
                raise MeasureError(f"{edges.size} rising edges of {name} between {start:g} and {stop:g} s")
        out.append(float(found["FB"][0] - found["REF"][0]))
    return np.array(out)


def idle(t, up, down, vdd, spans):
    """UP and DN must both be low where each span starts and ends, so each event is whole."""
    for start, stop in spans:
        for name, v in (("UP", up), ("DN", down)):
            level = np.interp([start, stop], t, v)
            if np.any(level > 0.1 * vdd):
                raise MeasureError(f"{name} is not idle at {start:g} or {stop:g} s")


def net_charges(t, current, spans, period=PERIOD):
    """Net charge into the filter of one reference cycle for each event, and the idle current.

    The current at the operating point is the idle current, leakage on C1
    included. Each event's charge over its span is taken against it, and the
    idle current over a whole reference period is added.

    Trap integration leaves the current of a stiff capacitor behind the held
    node alternating in sign from step to step, so the charge is summed by
    the trapezoid rule over the run's own time points, with each span's ends
    moved to the nearest point; the alternation then cancels exactly.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2 or t[0] != 0.0:
        raise MeasureError("the run must start at zero with its operating point")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))) or np.any(np.diff(t) <= 0):
        raise MeasureError("the current or its time axis is not a clean waveform")
    leak = float(current[0])
    excess = current - leak
    charges = []
    for start, stop in spans:
        if not (t[0] <= start < stop <= t[-1]):
            raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")
        first, last = (int(np.argmin(np.abs(t - edge))) for edge in (start, stop))
        if last <= first:
            raise MeasureError(f"window {start:g} to {stop:g} s holds no step")
        charges.append(np.trapezoid(excess[first:last + 1], t[first:last + 1]))
    return np.array(charges) + leak * period, leak


def _curve(offsets, charges):
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    if x.ndim != 1 or x.shape != q.shape or x.size < 2:
        raise MeasureError("need two or more offsets, each with its charge")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(q))):
        raise MeasureError("an offset or charge is not a number")
    order = np.argsort(x)
    x, q = x[order], q[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("two events share an offset")
    slopes = np.diff(q) / np.diff(x)
    if np.any(slopes <= 0):
        raise MeasureError("the net charge does not rise with the offset")
    return x, q, slopes


def zero_offset(offsets, charges):
    """Offset at which the net charge crosses zero.

    The charge must rise with the offset. The crossing is interpolated
    between the neighbouring points that hold it, or extrapolated from the
    end segment nearest it, whose slope is that of the pump on that side.
    """
    x, q, slopes = _curve(offsets, charges)
    above = np.nonzero(q > 0)[0]
    k = x.size - 2 if not above.size else min(max(above[0] - 1, 0), x.size - 2)
    return float(x[k] - q[k] / slopes[k])


def side_slopes(offsets, charges):
    """Slopes of the net charge against the offset below and above the curve's middle point (C/s)."""
    x, q, slopes = _curve(offsets, charges)
    if x.size != 3:
        raise MeasureError("the slopes need three points")
    return float(slopes[0]), float(slopes[1])


def zero_from_point(offset, charge, slopes):
    """Offset at which the net charge crosses zero, from one point and the curve's SLOPES.

    A positive charge puts the crossing at a lower offset, on the lower
    slope, where DN widens; a negative one on the upper slope, where UP does.
    """
    lower, upper = slopes
    if not (lower > 0 and upper > 0):
        raise MeasureError("the slopes must be positive")
    if not (np.isfinite(offset) and np.isfinite(charge)):
        raise MeasureError("the offset or charge is not a number")
    return float(offset - charge / (lower if charge > 0 else upper))


def worst_case(errors):
    """The (key, error) of largest magnitude in ERRORS, a dict of static errors."""
    if not errors:
        raise MeasureError("no static error to judge")
    values = np.array(list(errors.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a static error is not a number")
    value = worst(values)
    key = list(errors)[int(np.argmax(np.abs(values)))]
    return key, value


# logic's codes

def logic_codes(includes, folder, vdd, taps, curve):
    """{R: (band, K_VCO/N, code)} as the logic sets them, from the ring under its loads."""
    cache, lock = {}, threading.Lock()

    def one(band, vctrl):
        try:
            return ring.measure(includes, band, vctrl, folder, vdd)[0]
        except MeasureError as error:
            print(f"band {band} at {vctrl:.4f} V left out: {error}", file=sys.stderr, flush=True)
            return np.nan

    with ThreadPoolExecutor(WORKERS) as runs, ThreadPoolExecutor(len(R_WORDS)) as searches:
        def measure(points):
            with lock:
                for point in points:
                    if point not in cache:
                        cache[point] = runs.submit(one, *point)
                pending = [cache[point] for point in points]
            return [job.result() for job in pending]

        chosen = {r: searches.submit(setting.choose, measure, setting.total_ratio(r), taps, curve) for r in R_WORDS}
        return {r: job.result() for r, job in chosen.items()}


# decks

def trim_bits(code):
    return {f"trim{k}": (code >> k) & 1 for k in range(4)}


def alter_code(code, vdd):
    # held() inverts its source
    return [f"alter v{name}_in dc={0.0 if bit else vdd}" for name, bit in trim_bits(code).items()]


def combos(codes):
    return [(level, code) for level in LEVELS for code in codes]


def circuit(vdd, code, release):
    """Detector, pump, bias and filter with ICP held, and one rising edge of REF and of FB.

    The edges come at the parameters tref and tfb. With RELEASE, RSTB holds
    the detector idle at the operating point and is released before them;
    otherwise RSTB is high throughout and the operating point must start from
    an idle state.
    """
    def edge(name):
        return f"PWL(0 0 {{t{name}}} 0 {{t{name}+{EDGE:.3e}}} {vdd})"

    reset = pwl([RELEASE], None, EDGE, vdd) if release else f"dc {vdd}"
    text = (f".param tref={EVENT:.6e} tfb={EVENT:.6e}\n"
            + driven("ref", edge("ref"), "REF") + driven("fb", edge("fb"), "FB")
            + driven("rst", reset, "RSTB")
            + held("tie_hi", 1) + held("tie_lo", 0)
            + "".join(held(name, bit) for name, bit in trim_bits(code).items()))
    text += ("xpfd REF FB RSTB UP UPB DN DNB VDD VSS pfd\n"
             "xcp UP UPB DN DNB trim3 trim2 trim1 trim0 IREF ICP VDD VSS cp\n"
             "xbias tie_hi IREF tie_lo tie_lo tie_hi PRESET VDD VSS bias\n"
             "xlf ICP PRESET VCTRL VSS lf\n"
             f"Vicp ICP 0 {LEVELS[0]}\n")
    nets = ("REF", "FB", "RSTB", "UP", "UPB", "DN", "DNB", "IREF", "ICP", "PRESET", "VCTRL")
    return text + "".join(f"Cw_{net} {net} VSS {{cwire}}\n" for net in nets)


def deck(title, includes, body, control):
    return (f"* {title}\n{includes}{OPTIONS}Vdd VDD 0 {{vdd}}\nVss VSS 0 0\n{body}"
            f".control\n{control}\nrusage time\necho DECK_DONE\n.endc\n.end\n")


def state_deck(includes, vdd, code):
    """Operating points of one code at every level, by a sweep of ICP, into states.raw."""
    step = LEVELS[1] - LEVELS[0]
    if not np.allclose(np.diff(LEVELS), step):
        raise ValueError("the levels must be evenly spaced for the sweep")
    control = f"set filetype=ascii\ndc vicp {LEVELS[0]} {LEVELS[-1]} {step:.6g}\nwrite states.raw"
    return deck(f"operating points, code {code}", includes, circuit(vdd, code, True), control)


def read_states(path, code):
    """{(level, code): {node: voltage}} from a sweep's raw file."""
    raw = spice.read_raw(path)
    sweep = raw.get("v(v-sweep)")
    if sweep is None or not np.allclose(sweep, LEVELS, atol=1e-9):
        raise spice.SimulationError(f"{path}: the sweep is not at the levels {LEVELS}")
    nodes = [name for name in raw if name.startswith("v(") and "#" not in name and name != "v(v-sweep)"]
    return {(level, code): {name[2:-1]: float(raw[name][k]) for name in nodes}
            for k, level in enumerate(LEVELS)}


def event_deck(title, includes, vdd, states, keys, offsets, release, snapshot=False, tmax=STEPS[0]):
    """One transient for each (level, code) of KEYS and each offset, into eventK_J.txt.

    Each operating point starts from the nominal state of its level and
    code, given as nodesets through parameters, because a solve from zero
    takes gmin and source stepping and a second or more. With SNAPSHOT the
    first transient of each key writes every node into stateK.raw.
    """
    if offsets[0]:
        raise ValueError("the first offset must be zero, as the circuit starts with both edges together")
    nodes = sorted(states[keys[0]])
    params = "".join(f".param ns{i}={states[keys[0]][node]:.9g}\n" for i, node in enumerate(nodes))
    nodesets = "".join(f".nodeset v({node})={{ns{i}}}\n" for i, node in enumerate(nodes))
    lines = ["set filetype=ascii"]
    for k, key in enumerate(keys):
        level, code = key
        for j, offset in enumerate(offsets):
            if k or j:
                if not j:
                    lines += [f"alterparam ns{i}={states[key][node]:.9g}" for i, node in enumerate(nodes)]
                lines += [f"alterparam tref={EVENT + max(-offset, 0.0):.6e}",
                          f"alterparam tfb={EVENT + max(offset, 0.0):.6e}", "reset"]
            lines += [f"alter vicp dc={level}"] + alter_code(code, vdd)
            lines += [f"tran 1p {WINDOW[1] + 2e-12:.6e} 0 {tmax:.3e}",
                      f"wrdata event{k}_{j}.txt i(vicp) v(ref) v(fb) v(up) v(dn)"]
            if snapshot and not j:
                lines.append(f"write state{k}.raw " + " ".join(f"v({node})" for node in nodes))
            lines.append("destroy all")
    body = circuit(vdd, keys[0][1], release) + params + nodesets
    return deck(title, includes, body, "\n".join(lines))


def idle_state(path):
    """Node voltages at the last stored point before the event's window, where all is idle."""
    raw = spice.read_raw(path)
    time = raw.get("time")
    if time is None:
        raise spice.SimulationError(f"{path}: no time vector")
    before = time[time <= WINDOW[0]]
    if before.size == 0:
        raise spice.SimulationError(f"{path}: no point before the event")
    return spice.node_state(raw, float(before[-1]), "")


def event_charges(folder, keys, vdd, offsets):
    """{key: (offsets at the detector, net charges, idle current)} of an event deck's run."""
    out = {}
    for k, key in enumerate(keys):
        found = []
        for j in range(len(offsets)):
            wave = spice.read_wrdata(Path(folder) / f"event{k}_{j}.txt", ["i", "ref", "fb", "up", "dn"])
            t = wave["time"]
            idle(t, wave["up"], wave["dn"], vdd, [WINDOW])
            offset = input_offsets(t, wave["ref"], wave["fb"], vdd, [WINDOW])[0]
            charge, leak = net_charges(t, wave["i"], [WINDOW])
            found.append((offset, charge[0], leak))
        x, q, leaks = (np.array(column) for column in zip(*found))
        out[key] = (x, q, float(leaks[0]))
    return out


def run_events(folder, name, make, keys, vdd, offsets):
    """Run the event deck that MAKE(tmax) writes and measure it, at a smaller largest step if it fails.

    The kit cells' inner nodes can still collapse a run's step at -40 C, or
    end it early without a message, which the measurement then refuses.
    """
    for tmax in STEPS:
        try:
            spice.run(name, make(tmax), folder)
            return event_charges(folder, keys, vdd, offsets)
        except (spice.SimulationError, MeasureError) as error:
            if tmax == STEPS[-1]:
                raise
            print(f"{folder.name}: {error.__class__.__name__} at a {tmax * 1e12:.0f} ps largest step, "
                  "run again", file=sys.stderr, flush=True)


def mismatched_netlist(netlist, vtsigma, seed):
    netlist, copies = spice.unshared(netlist, "pfd")
    return spice.mismatched(netlist, ("pfd", *copies, *MISMATCHED), vtsigma, seed)


# runs

def nominal(folder, includes, vdd, codes):
    """Nominal charge curves of every level and code, without mismatch.

    Returns {key: (slopes below and above zero, static error)} and the idle
    state of each key with RSTB high, from which the seeds start.
    """
    folder = Path(folder)

    def sweep(code):
        sub = spice.spiceinit(folder / f"states_c{code}")
        spice.run("states", state_deck(includes, vdd, code), sub)
        return read_states(sub / "states.raw", code)

    def curve(code):
        sub = spice.spiceinit(folder / f"curve_c{code}")
        keys = [(level, code) for level in LEVELS]
        found = run_events(sub, "curve", lambda tmax: event_deck(
            f"nominal charge curves, code {code}", includes, vdd, states, keys, CURVE, True, True, tmax),
            keys, vdd, CURVE)
        return ({key: (side_slopes(x, q), zero_offset(x, q)) for key, (x, q, _) in found.items()},
                {key: idle_state(sub / f"state{k}.raw") for k, key in enumerate(keys)})

    states, curves, idle_states = {}, {}, {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for found in pool.map(sweep, codes):
            states.update(found)
        for found, idles in pool.map(curve, codes):
            curves.update(found)
            idle_states.update(idles)
    return curves, idle_states


def seed_errors(folder, header, netlist, cells, vdd, vtsigma, states, curves, codes, seed):
    """{(level, code): static error (s)} and the largest idle current, for one seed."""
    folder = spice.spiceinit(Path(folder))
    path = folder / "cells.spice"
    path.write_text(mismatched_netlist(netlist, vtsigma, seed))
    includes = f".include {header}\n.include {path}\n{cells}"
    keys = combos(codes)
    found = run_events(folder, "pfdcp", lambda tmax: event_deck(
        f"detector and pump with mismatch, seed {seed}", includes, vdd, states, keys, (0.0,), False, tmax=tmax),
        keys, vdd, (0.0,))
    errors, leaks = {}, []
    for key, (offsets, charges, leak) in found.items():
        errors[key] = zero_from_point(offsets[0], charges[0], curves[key][0])
        leaks.append(leak)
    return errors, worst(leaks)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner, into build/dev/pfdcp/")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    args = parser.parse_args()

    started = time.time()
    folder, includes = spice.bench_folder("pfdcp", args.corner, CELLS)
    folder = Path(folder)
    vdd = spice.corner()["vdd"]
    vtsigma = float(spice.env("SIGNOFF_VTSIGMA"))
    cells = spice.bench_cells(folder, ["INVx1"])

    taps, _ = pump.preset_taps(includes, folder / "taps", vdd)
    curve = setting.corner_curve(spice.corner()["name"])
    chosen = logic_codes(includes, spice.spiceinit(folder / "ring"), vdd, taps, curve)
    for r, (band, gain, code) in chosen.items():
        spice.figure(f"band_r{abs(r)}", band)
        spice.figure(f"kvco_n_r{abs(r)}_mhz_v", gain / 1e6)
        spice.figure(f"code_r{abs(r)}", code)
    codes = sorted(set(EDGE_CODES) | {code for _, _, code in chosen.values()})
    spice.figure("setting_cpu_s", spice.cpu_seconds())

    curves, states = nominal(folder / "nominal", includes + cells, vdd, codes)
    key, value = worst_case({key: zero for key, (_, zero) in curves.items()})
    spice.figure("nominal_error_ps", value * 1e12)
    spice.figure("nominal_cpu_s", spice.cpu_seconds())

    netlist = Path(spice.env("SIGNOFF_NETLIST")).read_text()
    header = spice.env("SIGNOFF_HEADER")
    seeds = [FIRST_SEED + k for k in range(args.seeds)]

    def one(seed):
        return seed_errors(folder / f"seed{seed}", header, netlist, cells, vdd, vtsigma, states, curves, codes,
                           seed)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(seeds, pool.map(one, seeds)))

    errors = {(seed, *key): value for seed, (table, _) in results.items() for key, value in table.items()}
    (seed, level, code), value = worst_case(errors)
    spice.figure("static_error_ps", abs(value) * 1e12)
    spice.figure("static_error_signed_ps", value * 1e12)
    spice.figure("worst_seed", seed)
    spice.figure("worst_vctrl_v", level)
    spice.figure("worst_code", code)
    spread = [table[(level, code)] for table, _ in results.values()]
    spice.figure("worst_case_sigma_ps", np.std(spread, ddof=1) * 1e12 if len(spread) > 1 else 0.0)
    spice.figure("leak_na", worst(leak for _, leak in results.values()) * 1e9)
    spice.figure("wall_s", time.time() - started)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)

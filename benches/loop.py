"""Loop and model benches.

loop: a short fit for one setting, the whole transistor loop at 2.4 GHz, and the model against it.
model: the model's fit, then calibration and every R through the logic on the model.

Under signoff each reads the corner from the environment; with --corner it
runs on its own into build/dev/MODE/CORNER.
"""

import argparse
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from benches import cp as cp_bench
from benches import noise
from benches import ring as ring_bench
from dawrim import measure, setting, spice
from dawrim.measure import MeasureError
from dawrim.stimulus import bits, driven, pwl, tied
from model import figures, fit, sim
from model.fit import loop_filter
from model.linear import Loop, phase_step
from model.params import BANDS, CODES, ModelParameters, ParameterError
from model.pulses import pulse_positions

CELLS = ["pfd", "cp", "lf", "ring", "tspc", "cntdiv", "ebrm", "bias", "outbuf"]
F_REF = setting.F_REF
PERIOD = 1 / F_REF
S_WORD, R_WORD = setting.S_WORD, -19
RATIO = setting.total_ratio(R_WORD)
F_TARGET = F_REF * RATIO
PATTERN = 5
WORKERS = 2

# transistor runs (s)
EDGE = 20e-12
TMAX = 3e-12
TMAX_RETRY = 2e-12
START_STOP = 9e-9
START_RELEASE = 1.5e-9
START_REF = (1.0e-9, 3.2e-9)
GRID = 0.25e-9
FIRST_FB = 1.25e-9
OPEN_STOP = 3.5e-9
OPEN_SETTLE = 0.8e-9
OPEN_SPREAD = 4e-3
PFD_LEAD = 0.25e-9
STOP = 100e-9
HOLD = 40e-9
STEP = 50e-12
STEP_EDGE = PATTERN

# the model's testbench sets the filter and releases its detector this long before its first REF edge
MODEL_LEAD = 1e-9

PROBES = {"ref": "v(ref)", "refsrc": "v(ref_src)", "fb": "v(xcore.fb)", "out": "v(clkout)",
          "vctrl": "v(xcore.vctrl)", "c1": "v(xcore.xlf.c1)", "icp": "v(xcore.icp)", "p": "v(xcore.p)",
          "n": "v(xcore.n)", "ck": "v(xcore.ck)", "ckb": "v(xcore.ckb)", "rstb": "v(rstb_ebrm)",
          "released": "v(xcore.xebrm.released)"}
# the core's own supply current, in runs that give the core a supply of its own
SUPPLY_PROBE = {"supply": "i(vdd_core)"}
FILTER = ("xcore.xlf.c1", "xcore.icp", "xcore.vctrl")


def note(text):
    print(text, file=sys.stderr, flush=True)


# the setting, by the logic's rules

def scan_bands(inc, folder, vdd, vctrl, pool, target=F_TARGET):
    """Frequency at VCTRL of the bands that the search for TARGET needs; NaN for a band not run or whose
    run fails."""

    def one(band):
        try:
            return ring_bench.measure(inc, band, vctrl, Path(folder) / f"scan_b{band}", vdd)[0]
        except MeasureError as error:
            note(f"band {band} at {vctrl:.4f} V left out: {error}")
            return np.nan

    scan = setting.search_bands(lambda bands: list(pool.map(one, bands)), target, BANDS)
    if not np.any(np.isfinite(scan)):
        raise MeasureError("no band gave a frequency")
    return scan


def fit_setting(inc, folder, corner, netlist, r=R_WORD):
    """Band, trim, preset and the model's parameters for the word S_WORD, R."""
    folder = Path(folder)
    vdd = corner["vdd"]
    ratio = setting.total_ratio(r)
    target = F_REF * ratio
    lf = loop_filter(netlist, corner)
    with ThreadPoolExecutor(WORKERS) as pool:
        preset = pool.submit(cp_bench.preset_taps, inc, folder / "preset", vdd)
        detector = pool.submit(fit.pfd_reset, inc, spice.spiceinit(folder / "pfd"), vdd)
        taps, resistances = preset.result()
        scan = scan_bands(inc, folder / "scan", vdd, taps[1], pool, target)
        band = int(np.nanargmin(np.abs(scan - target)))
        ring_folder = spice.spiceinit(folder / "ring")
        row = fit.ring_row(inc + spice.bench_cells(ring_folder, ["INVx1"]), band, vdd, ring_folder,
                           scan[band])
        reset = detector.result()

    # The testbench holds the band and the trim, so the other rows are the chosen band's row,
    # scaled to their own middle-tap frequency where the search measured one, and the other codes
    # the measured code scaled by their nominal ratio; they are never read.
    ring = np.array([row * (f / scan[band]) if np.isfinite(f) else row for f in scan])
    ratios = np.array([cp_bench.ideal_ratio(code) for code in range(CODES)])
    nominal = np.outer(ratios, np.full(len(fit.PUMP_VCTRL), setting.I_1X))
    params = ModelParameters(
        vdd=vdd, pfd_reset=reset, r1=lf["r1"], c1=lf["c1"], c2=lf["c2"], r3=lf["r3"], c3=lf["c3"],
        preset_tap=taps, preset_resistance=[r + lf["rpreset"] for r in resistances],
        ring_vctrl=fit.RING_VCTRL, ring=ring, pump_vctrl=fit.PUMP_VCTRL, pump_up=nominal, pump_dn=nominal)
    kvco_over_n = (params.ring_frequency(band, taps[2]) - params.ring_frequency(band, taps[0])) / setting.TAP_STEP / ratio
    trim = setting.trim_code(kvco_over_n)
    up, down = cp_bench.trim_currents(inc, folder / "pump", vdd, fit.PUMP_VCTRL, [trim], 1)
    params = replace(params, pump_up=np.outer(ratios / ratios[trim], up[0]),
                     pump_dn=np.outer(ratios / ratios[trim], down[0]))

    try:
        v0 = params.rest_voltage(band, target)
    except ParameterError as error:
        raise MeasureError(str(error)) from None
    return {"vdd": vdd, "r": r, "target": target, "band": band, "trim": trim, "v0": v0,
            "kvco": params.ring_gain(band, v0), "kvco_over_n": kvco_over_n, "icp": params.icp(trim, v0),
            "params": params, "scan": scan, "taps": taps, "band_tap": scan[band]}


def analog_state(inc, folder, vctrl, trim, vdd):
    """Operating point of bias and pump, idle, with the filter at VCTRL.

    The loop starts with uic, and the pump's replica amplifier settles in
    hundreds of nanoseconds from zero volts, so its nodes are preset too.
    """
    return cp_bench.operating_point(inc, Path(folder) / "state", vdd, vctrl, trim)


# the whole loop

def tie_nets(band, trim, r=R_WORD):
    """Core control ports held through kit inverters, one inverter for each group and level."""
    groups = {"band": dict(zip(["band4", "band3", "band2", "band1", "band0"], bits(band, 5))),
              "trim": dict(zip(["trim3", "trim2", "trim1", "trim0"], bits(trim, 4))),
              "word": {**{f"s{i}": b for i, b in zip(range(6, -1, -1), bits(S_WORD & 127, 7))},
                       **{f"r{i}": b for i, b in zip(range(6, -1, -1), bits(r & 127, 7))},
                       "load": 1},
              "mode": {"rstb_cnt": 1, "bias_en": 1, "preset_en": 0, "preset_sel1": 0, "preset_sel0": 1}}
    return tied(groups)


def core_deck(inc, cells, setup, stop, tmax, ref=(), pfd_release=None, ebrm_release=None, preset=None,
              analog=None, state=None, snapshot=False, options="", supply=False):
    """The whole core under the bench's drivers, with the filter's three nodes at PRESET.

    Without STATE the run starts from zero volts (uic), the pump and bias at their operating
    point ANALOG. With STATE, node voltages of an earlier run, it carries on from them, and ANALOG
    replaces the pump and bias nodes when given. SNAPSHOT writes every node on a GRID for that.
    SUPPLY gives the core a supply of its own, whose current leaves out the bench's drivers.
    """
    vdd = setup["vdd"]
    nets, ties = tie_nets(setup["band"], setup["trim"], setup["r"])
    if supply:
        nets["vdd"] = "vdd_core"
    ports = ["ref", "rstb_pfd", "rstb_ebrm", "rstb_cnt", "bias_en", "preset_en", "preset_sel1",
             "preset_sel0", "trim3", "trim2", "trim1", "trim0", "band4", "band3", "band2", "band1", "band0",
             *[f"s{i}" for i in range(6, -1, -1)], *[f"r{i}" for i in range(6, -1, -1)], "load",
             "clkout", "cntclk", "vdd", "vss"]
    ref_source = pwl(ref, PERIOD / 2, EDGE, vdd) if len(ref) else "dc 0"
    pfd_source = pwl([pfd_release], None, EDGE, vdd) if pfd_release is not None else "dc 0"
    ebrm_source = pwl([ebrm_release], None, EDGE, vdd) if ebrm_release is not None else f"dc {vdd}"
    stimulus = (driven("ref", ref_source, "ref") + driven("rstb_pfd", pfd_source, "rstb_pfd")
                + driven("rstb_ebrm", ebrm_source, "rstb_ebrm"))

    fixed = {node: preset for node in FILTER}
    if state is None:
        fixed.update(ring_bench.start_state(setup["band"], vdd, instance="xcore.xring"))
        # under uic a capacitor starts at the difference of its nodes' initial values, so the
        # supplies are given theirs: with VDD taken as zero, the pump's compensation capacitor
        # from pbiasz to VDD lifted pbias to VDD + 0.48 V at the first step
        fixed.update({"vdd": vdd, **({"vdd_core": vdd} if supply else {})})
    fixed.update({f"xcore.{node}": value for node, value in (analog or {}).items()})
    kept = {node: value for node, value in (state or {}).items()
            if node not in fixed and not node.startswith("xcore.xlf.") and node != "xcore.preset"}
    initial = [f".ic v({node})={value:.9g}" for node, value in {**fixed, **kept}.items()]
    supplies = f"Vdd vdd 0 {vdd}\n" + (f"Vdd_core vdd_core 0 {vdd}\n" if supply else "")
    probes = " ".join(probe_names(supply).values())
    saving = "" if snapshot else f"save {probes}\n"
    writing = "linearize\nset filetype=ascii\nwrite snapshot.raw\n" if snapshot else ""
    return f"""dawrim loop on transistors
{inc}.include {spice.ROOT / 'blocks/pll_core.sp'}
{cells}{supplies}Vss vss 0 0
{ties}{stimulus}xcore {' '.join(nets.get(port, port) for port in ports)} pll_core
Cload clkout vss 50f
{chr(10).join(initial)}
.tran {GRID:.4e} {stop:.4e} 0 {tmax:.1e}{' uic' if state is None else ''}
.control
option method=trap klu {options}
{saving}run
wrdata core.dat {probes}
{writing}rusage trantime tranpoints
echo DECK_DONE
.endc
.end
"""


def probe_names(supply=False):
    return {**PROBES, **(SUPPLY_PROBE if supply else {})}


def run_core(inc, folder, setup, stop, **deck):
    """Run the core; a collapsed time step is retried once with a 2 ps maximum step, which the
    later runs of the bench keep."""
    folder = spice.spiceinit(Path(folder))
    tmax, options = setup["tmax"], setup["options"]
    cells = spice.bench_cells(folder, ["INVx1"])
    started = time.time()
    try:
        log = spice.run("core", core_deck(inc, cells, setup, stop, tmax, options=options, **deck), folder)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower() or tmax <= TMAX_RETRY:
            raise
        note(f"{folder.name}: time step collapsed at {tmax * 1e12:.0f} ps, run again at "
             f"{TMAX_RETRY * 1e12:.0f} ps")
        tmax = setup["tmax"] = TMAX_RETRY
        log = spice.run("core", core_deck(inc, cells, setup, stop, tmax, options=options, **deck), folder)
    wave = spice.read_wrdata(folder / "core.dat", list(probe_names(deck.get("supply", False))))
    wave["seconds"] = time.time() - started
    wave["cpu"] = spice.measured(log, "Transient analysis time")
    wave["points"] = spice.measured(log, "Transient timepoints")
    wave["tmax"] = tmax
    note(f"{folder.name}: {stop * 1e9:.1f} ns in {wave['seconds']:.0f} s, {wave['points']:.0f} points, "
         f"{wave['points'] / max(wave['cpu'], 1e-9):.1f} points per CPU second")
    return wave


def edges(wave, name, vdd):
    return measure.edge_times(wave["time"], wave[name], vdd / 2)


def start_run(inc, folder, setup):
    """From zero volts with the detector held: the ring's start, the EBRM's release, the first FB
    edges, the delay of the reference driver, and the node voltages to carry on from."""
    vdd = setup["vdd"]
    wave = run_core(inc, folder, setup, START_STOP, ref=START_REF, ebrm_release=START_RELEASE,
                    preset=setup["v0"], analog=analog_state(inc, folder, setup["v0"], setup["trim"], vdd),
                    snapshot=True)
    ring_bench.complementary(wave["time"], wave["p"], wave["n"], vdd)
    fb = edges(wave, "fb", vdd)
    fb = fb[fb > START_RELEASE]
    # the driver's own start from zero volts crosses mid-rail once, before the first pulse
    ref, source = (found[found > START_REF[0] - EDGE] for found in (edges(wave, "ref", vdd), edges(wave, "refsrc", vdd)))
    if fb.size < 2:
        raise MeasureError(f"{fb.size} FB edges after the EBRM reset in the start run, two needed")
    if ref.size != len(START_REF) or source.size != len(START_REF):
        raise MeasureError("the start run lacks its reference edges")

    # carry on from a grid point that puts the next FB edge FIRST_FB to FIRST_FB + GRID ahead
    snap = np.floor((fb[1] - FIRST_FB) / GRID) * GRID
    pulses = int(np.count_nonzero(fb <= snap))
    frequency, vctrl = measure.cycle_means(wave["time"], wave["vctrl"], edges(wave, "out", vdd), fb[0], snap)
    state = spice.node_state(spice.read_raw(Path(folder) / "snapshot.raw"), snap, "xcore.")
    note(f"start run: first FB edge {(fb[0] - START_RELEASE) * 1e12:.1f} ps after the EBRM release, "
         f"{frequency / 1e9:.6f} GHz at {vctrl * 1e3:.3f} mV, carried on from {snap * 1e9:.2f} ns "
         f"after {pulses} FB pulses, {len(state)} nodes")
    return {"first_fb": fb[0], "pulses": pulses, "snap": snap, "state": state, "f": frequency,
            "vctrl": vctrl, "ref_delay": float(np.mean(ref - source)), "wave": wave}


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


def aligned_ref(first_fb, f_vco, count, first=0, r=R_WORD):
    """Reference edges whose mean time error against the predicted FB train is zero.

    FIRST_FB is the FB edge of pulse FIRST after the EBRM reset, and the train follows the
    EBRM's pattern from there at F_VCO.
    """
    length = max(count, PATTERN)
    positions = pulse_positions(S_WORD, r, first + length)[first:]
    fb = first_fb + (positions - positions[0]) * 2.0 / f_vco
    ref = np.arange(length) * PERIOD
    return (ref + np.mean(fb[:PATTERN] - ref[:PATTERN]))[:count]


def closed_run(inc, folder, setup, start, opened, stop, step):
    """The loop closed from the start run's state, the filter at the rest voltage.

    The pump and bias nodes are solved anew at the rest voltage: carried over from the start
    run, the pump's inner nodes sit at the start run's ICP and share their charge with ICP at
    the first detector events.
    """
    count = int((stop - opened["first_fb"]) * F_REF) + 1
    ref = aligned_ref(opened["first_fb"], F_TARGET, count, start["pulses"])
    ref[STEP_EDGE:] += step
    ref = ref[ref < stop - PERIOD / 4]
    analog = analog_state(inc, folder, opened["rest"], setup["trim"], setup["vdd"])
    # a source edge starts EDGE/2 before it crosses mid-rail
    wave = run_core(inc, folder, setup, stop, ref=ref - start["ref_delay"] - EDGE / 2,
                    pfd_release=opened["first_fb"] - PFD_LEAD, preset=opened["rest"], analog=analog,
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

MODEL_WORDS = list(range(-19, -44, -1)) + [-19, -43]
RELOCK_WAIT = 100e-6


def model_bench(args):
    folder, inc = spice.bench_folder("model", args.corner, CELLS)
    corner = spice.corner()
    netlist = Path(spice.env("SIGNOFF_NETLIST")).read_text()

    started = time.time()
    params = fit.fit(folder / "fit", inc, corner, netlist)
    path = params.write(folder / "model_parameters.txt")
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

    problems = []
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



def run_label(args, corner):
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no commit"
    command = (f"benches.loop loop --corner {args.corner}" + (f" --tag {args.tag}" if args.tag else "")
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

    # At a 2 ps maximum step the closed loop takes half as many points again, which puts the
    # bench past its time in CI; unless --full is given, it stops after its start run with an
    # estimate, and the rows stay open.
    if setup["tmax"] < args.tmax and not args.full:
        points = args.stop / setup["tmax"]
        rate = start["wave"]["points"] / max(start["wave"]["cpu"], 1e-9)
        raise MeasureError(
            f"the core's runs needed a {setup['tmax'] * 1e12:.0f} ps maximum step at this corner, at which "
            f"the {args.stop * 1e9:.0f} ns closed loop takes about {points / rate / 60:.0f} CPU "
            f"minutes ({points:.0f} points at {rate:.1f} a CPU second), past the bench's time")

    mark = spice.cpu_seconds()
    opened = open_runs(inc, folder, setup, start)
    cpu["open"] = spice.cpu_seconds() - mark

    mark = spice.cpu_seconds()
    with ThreadPoolExecutor(1) as pool:
        build = pool.submit(sim.build, "loop_tb", folder / "model")
        wave = closed_run(inc, folder / "closed", setup, start, opened, args.stop, args.step)
        binary = build.result()
    cpu["closed"] = spice.cpu_seconds() - mark

    mark = spice.cpu_seconds()
    figures, trace = judge(folder, setup, opened, wave, params_path, binary, args.stop, args.step, args.hold)
    cpu["model"] = spice.cpu_seconds() - mark
    np.savez_compressed(folder / "loop.npz", corner=corner["name"], run=label, **trace)
    note("CPU seconds: " + ", ".join(f"{name} {value:.0f}" for name, value in cpu.items())
         + f"; closed-loop transient {wave['cpu']:.0f} s at a {wave['tmax'] * 1e12:.0f} ps maximum step")
    for name, value in figures.items():
        spice.figure(name, value)


def healthy_lock(linear, ref_edges, step, step_at, hold_start, stop):
    """Lock figures of the linear loop at the bench's REF edges, from rest with the same step."""
    after = ref_edges >= step_at
    error = np.zeros(ref_edges.size)
    rest = [0.0, 0.0, 0.0, 0.0]
    error[after] = phase_step(linear, rest, 0.0, step, ref_edges[after] - ref_edges[after][0])
    fb = ref_edges + error
    return measure.lock_figures(ref_edges, fb, fb, F_REF, step_at, hold_start, stop)


def judge(folder, setup, opened, wave, params_path, binary, stop, step, hold):
    """Lock figures of the closed run and the model's step response against it."""
    vdd = setup["vdd"]
    ref_edges, fb_edges, out_edges = (edges(wave, name, vdd) for name in ("ref", "fb", "out"))
    planned = wave["planned"]
    if ref_edges.size != planned.size:
        raise MeasureError(f"{ref_edges.size} REF edges at the detector, {planned.size} driven")
    # the window starts half a period before the REF edge HOLD before the last one, so it holds
    # whole pattern periods however the last edge falls against the end of the run
    cycles = int(round(hold / PERIOD))
    if ref_edges.size < cycles + STEP_EDGE + PATTERN:
        raise MeasureError(f"{ref_edges.size} REF edges, too few for a step and a hold window of {cycles}")
    step_at = ref_edges[STEP_EDGE] - PERIOD / 2
    hold_start = ref_edges[-cycles] - PERIOD / 2
    lock = measure.lock_figures(ref_edges, fb_edges, out_edges, F_TARGET, step_at, hold_start, stop)
    note(f"first FB edge {(fb_edges[0] - opened['first_fb']) * 1e12:+.2f} ps from its prediction, "
         f"REF at the detector {(ref_edges[0] - planned[0]) * 1e12:+.2f} ps from its plan")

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
                                                        wave, ref_edges, lock["error"], v_rest)
    after = ref_edges >= step_at
    if np.any(np.isnan(modelled[after])):
        raise MeasureError("the model has no detector event at some REF edge after the step")
    step_error = measure.step_error_pct(ref_edges[after], lock["error"][after], modelled[after], step,
                                        step_at, stop)

    # the linear model from the same state, as information
    correction = F_TARGET / params.ring_frequency(band, v_rest)
    linear = Loop(icp=params.icp(setup["trim"], v_rest), kvco=correction * params.ring_gain(band, v_rest),
                  r1=params.r1, c1=params.c1, c2=params.c2, r3=params.r3, c3=params.c3, f_ref=F_REF,
                  ratio=RATIO)
    times = ref_edges[after]
    state = filter_state(wave, times[0] - MODEL_LEAD) + [0.0]
    guess = lock["baseline"] + phase_step(linear, state, v_rest, step, times - times[0])
    linear_error = measure.step_error_pct(times, lock["error"][after], guess, step, step_at, stop)
    bandwidth, peaking = linear.bandwidth()
    healthy = healthy_lock(linear, ref_edges, step, step_at, hold_start, stop)
    note(f"linear model: {bandwidth / 1e6:.3f} MHz, peaking {peaking:.2f} dB, step error {linear_error:.1f}% "
         f"(information); gain under load {opened['gain'] / 1e9:.4f} GHz/V against "
         f"{linear.kvco / 1e9:.4f} in the model; from rest it reads {healthy['freq_error_pct']:+.4f}% "
         f"and {healthy['phase_error_ps']:.1f} ps in the hold window")

    figures = {"freq_error_pct": lock["freq_error_pct"], "phase_error_ps": lock["phase_error_ps"],
               "step_error_pct": step_error}
    trace = {"time": wave["time"][::4], "vctrl": wave["vctrl"][::4], "ref": ref_edges, "error": lock["error"],
             "model": modelled, "model_time": model_times, "model_vctrl": model_vctrl, "step_time": step_at,
             "hold_start": hold_start, "stop": stop}
    return figures, trace


def main():
    parser = argparse.ArgumentParser()
    modes = parser.add_subparsers(dest="mode", required=True)
    loop = modes.add_parser("loop", help="the transistor loop at 2.4 GHz and the model against it")
    loop.add_argument("--corner", help="run on its own at this corner")
    loop.add_argument("--stop", type=float, default=STOP, help="length of the closed-loop run (s)")
    loop.add_argument("--step", type=float, default=STEP, help="reference phase step (s)")
    loop.add_argument("--hold", type=float, default=HOLD, help="hold window at the end of the run, a whole number of REF periods (s)")
    loop.add_argument("--options", default="", help="extra ngspice options of the transistor runs")
    loop.add_argument("--tmax", type=float, default=TMAX, help="maximum time step of the transistor runs (s)")
    loop.add_argument("--tag", default="", help="suffix of the run folder's name, build/dev/loopTAG/CORNER")
    loop.add_argument("--full", action="store_true",
                      help="run the closed loop even where a 2 ps step takes the bench past its time in CI")
    model = modes.add_parser("model", help="fit, calibration and every R on the real-number model")
    model.add_argument("--corner", help="run on its own at this corner")
    args = parser.parse_args()

    if args.mode == "model":
        model_bench(args)
    else:
        loop_bench(args)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, sim.ModelError) as error:
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'loop'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)

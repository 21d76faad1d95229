"""The whole core on transistors: its setting by the logic's rules, its deck and its start run."""

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from dawrim import detector, measure, pump, ring, setting, spice
from dawrim.filter import loop_filter
from dawrim.measure import MeasureError
from dawrim.spice import note
from dawrim.stimulus import bits, driven, pwl, tied
from model.params import BANDS, CODES, ModelParameters, ParameterError
from model.pulses import pulse_positions

CELLS = spice.CORE_CELLS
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
PFD_LEAD = 0.25e-9
PROBES = {"ref": "v(ref)", "refsrc": "v(ref_src)", "fb": "v(xcore.fb)", "out": "v(clkout)",
          "vctrl": "v(xcore.vctrl)", "c1": "v(xcore.xlf.c1)", "icp": "v(xcore.icp)", "p": "v(xcore.p)",
          "n": "v(xcore.n)", "ck": "v(xcore.ck)", "ckb": "v(xcore.ckb)", "rstb": "v(rstb_ebrm)",
          "released": "v(xcore.xebrm.released)"}
# the core's own supply current, in runs that give the core a supply of its own
SUPPLY_PROBE = {"supply": "i(vdd_core)"}
FILTER = ("xcore.xlf.c1", "xcore.icp", "xcore.vctrl")


def scan_bands(inc, folder, vdd, vctrl, pool, target=F_TARGET):
    """Frequency at VCTRL of the bands that the search for TARGET needs; NaN for a band not run or whose
    run fails."""

    def one(band):
        try:
            return ring.measure(inc, band, vctrl, Path(folder) / f"scan_b{band}", vdd)[0]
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
        preset = pool.submit(pump.preset_taps, inc, folder / "preset", vdd)
        pulse = pool.submit(detector.pfd_reset, inc, spice.spiceinit(folder / "pfd"), vdd)
        taps, resistances = preset.result()
        scan = scan_bands(inc, folder / "scan", vdd, taps[1], pool, target)
        band = int(np.nanargmin(np.abs(scan - target)))
        ring_folder = spice.spiceinit(folder / "ring")
        row = ring.ring_row(inc + spice.bench_cells(ring_folder, ["INVx1"]), band, vdd, ring_folder,
                           scan[band])
        reset = pulse.result()

    # The testbench holds the band and the trim, so the other rows are the chosen band's row,
    # scaled to their own middle-tap frequency where the search measured one, and the other codes
    # the measured code scaled by their nominal ratio; they are never read.
    table = np.array([row * (f / scan[band]) if np.isfinite(f) else row for f in scan])
    ratios = np.array([pump.ideal_ratio(code) for code in range(CODES)])
    nominal = np.outer(ratios, np.full(len(pump.PUMP_VCTRL), setting.I_1X))
    params = ModelParameters(
        vdd=vdd, pfd_reset=reset, r1=lf["r1"], c1=lf["c1"], c2=lf["c2"], r3=lf["r3"], c3=lf["c3"],
        preset_tap=taps, preset_resistance=[r + lf["rpreset"] for r in resistances],
        ring_vctrl=ring.RING_VCTRL, ring=table, pump_vctrl=pump.PUMP_VCTRL, pump_up=nominal, pump_dn=nominal)
    f_middle, secant = setting.tap_secant(params, band)
    kvco_over_n = secant / ratio
    offset = setting.predicted_offset(target, f_middle, kvco_over_n, ratio)
    trim = setting.trim_code(kvco_over_n, offset, setting.corner_curve(corner["name"]))
    up, down = pump.trim_currents(inc, folder / "pump", vdd, pump.PUMP_VCTRL, [trim], 1)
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
    return pump.operating_point(inc, Path(folder) / "state", vdd, vctrl, trim)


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

    PRESET is one voltage for all three nodes, or three voltages for C1, ICP and VCTRL in that
    order. Without STATE the run starts from zero volts (uic), the pump and bias at their operating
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

    levels = np.atleast_1d(np.asarray(preset, dtype=float))
    if levels.size == 1:
        levels = np.repeat(levels, len(FILTER))
    if levels.shape != (len(FILTER),) or not np.all(np.isfinite(levels)):
        raise ValueError(f"a filter preset needs one or {len(FILTER)} finite voltages, not {preset!r}")
    fixed = {node: float(level) for node, level in zip(FILTER, levels)}
    if state is None:
        fixed.update(ring.start_state(setup["band"], vdd, instance="xcore.xring"))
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
{spice.transient_options(options, control=True)}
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
    ring.complementary(wave["time"], wave["p"], wave["n"], vdd)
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

"""Loop and model benches.

loop: block fits, the whole transistor loop at 2.4 GHz, and the model against it.
model: the model's fit, then calibration and every R through the logic on the model.

Under signoff each reads the corner from the environment; with --corner it
runs on its own into build/dev/MODE/CORNER.
"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import cp as cp_bench
from benches import ring as ring_bench
from dawrim import measure, spice
from dawrim.stimulus import bits, level
from dawrim.measure import MeasureError
from model import figures, fit, sim
from model.fit import loop_filter
from model.linear import Loop, phase_step
from model.pulses import pulse_positions

CELLS = ["pfd", "cp", "lf", "ring", "tspc", "cntdiv", "ebrm", "bias", "outbuf"]
BEHAVIOURAL = ("ring", "tspc", "ebrm", "cntdiv")
F_REF = 250e6
S_WORD, R_WORD = 5, -19
RATIO = 2 * (S_WORD - R_WORD) / S_WORD
F_TARGET = F_REF * RATIO
ICP_NOMINAL = 11.0e-6
KVCO_OVER_N = 100e6
TRIM_CODES = 16
EDGE = 20e-12
SETTLE = 0.5e-9  # edges before this come from the start from zero volts


def note(text):
    print(text, file=sys.stderr, flush=True)


# block fits

def ring_frequency(inc, band, vctrl, folder):
    f, _ = ring_bench.measure(inc, band, vctrl, folder, float(spice.env("SIGNOFF_VDD")))
    return f


def fit_ring(inc, folder, workers=2):
    """Band nearest the target at 0.35 V, and the control voltage and gain for the target there."""
    cache = {}

    def freq(band, vctrl):
        key = (band, vctrl)
        if key not in cache:
            cache[key] = ring_frequency(inc, band, vctrl, Path(folder) / f"ring_b{band}_{vctrl:.3f}")
        return cache[key]

    # slower bands have higher codes: bisect for the band nearest the target at 0.35 V
    f0, f31 = freq(0, 0.35), freq(31, 0.35)
    if f31 > F_TARGET:
        band = 31
    elif f0 < F_TARGET:
        band = 0
    else:
        low, high = 0, 31
        while high - low > 1:
            mid = (low + high) // 2
            if freq(mid, 0.35) > F_TARGET:
                low = mid
            else:
                high = mid
        band = min((low, high), key=lambda b: abs(freq(b, 0.35) - F_TARGET))

    # control voltage for the target, from the two points that bracket it
    pair = (0.30, 0.40)
    for _ in range(3):
        with ThreadPoolExecutor(workers) as pool:
            f_lo, f_hi = pool.map(lambda v: freq(band, v), pair)
        kvco = (f_hi - f_lo) / (pair[1] - pair[0])
        v0 = pair[0] + (F_TARGET - f_lo) / kvco
        if pair[0] - 0.05 <= v0 <= pair[1] + 0.05:
            break
        pair = (0.20, 0.30) if v0 < pair[0] else (0.40, 0.50)
    if not 0.2 <= v0 <= 0.5:
        raise spice.SimulationError(
            f"{F_TARGET/1e9:.2f} GHz needs {v0:.3f} V in band {band}, outside 0.2 to 0.5 V")
    return {"band": band, "kvco": kvco, "v0": v0, "f_lo": f_lo, "f_hi": f_hi}


def fit_pump(inc, folder, vctrl, kvco, workers=2):
    """Mean pump current at each trim code, and the code that sets the loop gain nearest nominal."""
    vdd = float(spice.env("SIGNOFF_VDD"))
    up, down = cp_bench.trim_currents(inc, Path(folder) / "pump", vdd, [vctrl], range(TRIM_CODES), workers)
    target = ICP_NOMINAL * KVCO_OVER_N / (kvco / RATIO)
    means = 0.5 * (up[:, 0] + down[:, 0])
    code = int(np.argmin([abs(np.log(m / target)) for m in means]))
    return {"trim": code, "icp": means[code], "icp_up": up[code, 0], "icp_dn": down[code, 0],
            "icp_target": target}


def analog_state(inc, folder, vctrl, trim):
    """Operating point of bias and pump, idle, with the filter at VCTRL.

    The loop starts with uic, and the pump's replica amplifier settles in
    hundreds of nanoseconds from zero volts, so its nodes are preset too.
    """
    vdd = float(spice.env("SIGNOFF_VDD"))
    return cp_bench.operating_point(inc, Path(folder) / "state", vdd, vctrl, trim)


# the whole loop

def behavioural_core(f0, kvco, v0):
    """pll_core with the ring and dividers replaced by the behavioural oscillator."""
    lines = []
    for line in (spice.ROOT / "blocks/pll_core.sp").read_text().splitlines():
        head = line.split()[0] if line.split() else ""
        if head in ("xtspc", "xebrm", "xtspc_count", "xcount", "Cw_ck", "Cw_ckb", "Cw_ckc", "Cw_ckcb"):
            continue
        if head == "xring":
            line = (f"xring VCTRL P N FB VDD VSS osc_behav f0={f0:.6e} kvco={kvco:.6e} v0={v0:.6f} "
                    f"ratio={RATIO}")
        if line.startswith(".ends"):
            lines.append("Rcount CNTCLK VSS 1meg")
        lines.append(line)
    return "\n".join(lines) + "\n.include " + str(spice.ROOT / "model/oscillator.sp") + "\n"


def ref_pwl(edges, stop, vdd):
    """A 250 MHz square wave whose rising edges are EDGES, with 20 ps edges."""
    points = [(0.0, 0.0)]
    for t in edges:
        fall = t + 0.5 / F_REF
        points += [(t - EDGE / 2, 0.0), (t + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    points = [(t, v) for t, v in points if 0 <= t < stop]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"Vref refsrc 0 pwl({text})\n"


def core_deck(inc, setup, ref_edges, stop, pfd_on, tmax=3e-12, options=""):
    vdd = setup["vdd"]
    if setup.get("behavioural"):
        core = behavioural_core(F_TARGET, setup["kvco"], setup["v0"])
        (Path(spice.env("SIGNOFF_DIR")) / "core_behavioural.sp").write_text(core)
        core_include = spice.env("SIGNOFF_DIR") + "/core_behavioural.sp"
        probes = "v(ref) v(refsrc) v(xcore.fb) v(clkout) v(xcore.vctrl) v(xcore.xlf.c1) v(xcore.icp) v(xcore.p)"
    else:
        core_include = str(spice.ROOT / "blocks/pll_core.sp")
        probes = "v(ref) v(refsrc) v(xcore.fb) v(clkout) v(xcore.vctrl) v(xcore.xlf.c1) v(xcore.icp) v(xcore.ck)"
    controls = {
        "rstb_cnt": 1, "bias_en": 1, "preset_en": 0, "preset_sel1": 0, "preset_sel0": 1, "load": 1,
    }
    for name, bit in zip(["trim3", "trim2", "trim1", "trim0"], bits(setup["trim"], 4)):
        controls[name] = bit
    for name, bit in zip(["band4", "band3", "band2", "band1", "band0"], bits(setup["band"], 5)):
        controls[name] = bit
    for i, bit in zip(range(6, -1, -1), bits(S_WORD & 127, 7)):
        controls[f"s{i}"] = bit
    for i, bit in zip(range(6, -1, -1), bits(R_WORD & 127, 7)):
        controls[f"r{i}"] = bit
    sources = "".join(level(name, bit, vdd) for name, bit in controls.items())
    v0 = setup["v0"]
    release = setup.get("pfd_release")
    if pfd_on and release is not None:
        pfd_reset = f"Vrstb_pfd rstb_pfd 0 pwl(0 0 {release:.4e} 0 {release + EDGE:.4e} {vdd})"
    else:
        pfd_reset = level("rstb_pfd", pfd_on, vdd).strip()
    # the ring starts from one stage set apart, never from common mode
    ring_start = "" if setup.get("behavioural") else f".ic v(xcore.xring.p0)={vdd} v(xcore.xring.n0)=0\n"
    ring_start += "".join(f".ic v(xcore.{name})={value:.6g}\n" for name, value in setup["analog"].items())
    ports = ("ref rstb_pfd rstb_ebrm rstb_cnt bias_en preset_en preset_sel1 preset_sel0 "
             "trim3 trim2 trim1 trim0 band4 band3 band2 band1 band0 "
             "s6 s5 s4 s3 s2 s1 s0 r6 r5 r4 r3 r2 r1 r0 load clkout cntclk vdd 0")
    return f"""dawrim loop on transistors
{inc}
.include {core_include}
Vdd vdd 0 {vdd}
{sources}
* ebrm reset held over the first clock edges so the data register holds S and R
Vrst rstb_ebrm 0 pwl(0 0 {setup['ebrm_release']:.4e} 0 {setup['ebrm_release'] + EDGE:.4e} {vdd})
* the ebrm passes a pulse every cycle while in reset, so the detector waits for its first real one
{pfd_reset}
{ref_pwl(ref_edges, stop, vdd)}
* reference through a real driver, two inverters
Nr1n refb refsrc 0 0 nmos_slvt l=20n nfin=2
Nr1p refb refsrc vdd vdd pmos_slvt l=20n nfin=2
Nr2n ref refb 0 0 nmos_slvt l=20n nfin=4
Nr2p ref refb vdd vdd pmos_slvt l=20n nfin=4
Cw_refb refb 0 {{cwire}}
xcore {ports} pll_core
Cload clkout 0 50f
.ic v(xcore.xlf.c1)={v0:.5f} v(xcore.icp)={v0:.5f} v(xcore.vctrl)={v0:.5f}
{ring_start}.tran 10p {stop:.4e} 0 {tmax:.1e} uic
.control
option method=trap klu {options}
save {probes}
run
wrdata core.dat {probes}
rusage trantime tranpoints traniter
echo DECK_DONE
.endc
.end
"""


COLUMNS = ["ref", "refsrc", "fb", "out", "vctrl", "c1", "icp", "ck"]


def run_core(inc, setup, ref_edges, stop, pfd_on, folder, options="", tmax=3e-12):
    """Run the core; a collapsed time step is retried once with a 2 ps maximum step."""
    started = time.time()
    try:
        log = spice.run("core", core_deck(inc, setup, ref_edges, stop, pfd_on, tmax, options), folder)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower() or tmax <= 2e-12:
            raise
        note(f"time step collapsed at {tmax*1e12:.0f} ps; retried with a 2 ps maximum step")
        log = spice.run("core", core_deck(inc, setup, ref_edges, stop, pfd_on, 2e-12, options), folder)
    wave = spice.read_wrdata(Path(folder) / "core.dat", COLUMNS)
    wave["seconds"] = time.time() - started
    wave["points"] = spice.measured(log, "Transient timepoints") if "Transient timepoints" in log else np.nan
    return wave


def edges(wave, name, threshold):
    found = measure.edge_times(wave["time"], wave[name], threshold)
    return found[found > SETTLE]


def prerun(inc, setup, folder, stop=12e-9):
    """Open loop (detector held in reset): oscillator frequency under full load, the first FB
    edges, and the delay of the reference driver."""
    probe_ref = np.arange(1, 3) / F_REF
    wave = run_core(inc, setup, probe_ref, stop, False, folder)
    half = setup["vdd"] / 2
    out, fb, ref, src = (edges(wave, name, half) for name in ("out", "fb", "ref", "refsrc"))
    if fb.size < 1 or ref.size != src.size or ref.size < 1:
        raise spice.SimulationError("open-loop run lacks FB or reference edges")
    # the ring's start kicks VCTRL by a few millivolts, which decays over tens of nanoseconds,
    # so the frequency is taken against the control voltage it was measured at
    window = wave["time"] >= stop / 2
    return {"f": measure.mean_frequency(out, stop / 2, stop), "vctrl": wave["vctrl"][window].mean(),
            "fb": fb, "ref_delay": np.mean(ref - src)}


def aligned_ref(first_fb, f_vco, count, uniform=False, pattern=S_WORD):
    """Reference edges whose mean time error against the predicted FB train is zero."""
    if uniform:
        positions = np.arange(count) * RATIO / 2
    else:
        positions = pulse_positions(S_WORD, R_WORD, count)
    clock = 2.0 / f_vco
    fb = first_fb + (positions - positions[0]) * clock
    ref = np.arange(count) / F_REF
    return ref + np.mean(fb[:pattern] - ref[:pattern])


def setup_loop(args, inc, folder, corner):
    if args.behavioural:
        ring = {"band": 0, "kvco": 720e6, "v0": 0.35}
    else:
        ring = fit_ring(inc, folder / "fit")
    pump = fit_pump(inc, folder / "fit", ring["v0"], ring["kvco"])
    setup = {"vdd": corner["vdd"], "band": ring["band"], "trim": pump["trim"], "v0": ring["v0"],
             "kvco": ring["kvco"], "icp": pump["icp"], "ebrm_release": 3.0e-9,
             "behavioural": args.behavioural}
    setup["analog"] = analog_state(inc, folder / "fit", setup["v0"], setup["trim"])
    for key, value in {**ring, **pump}.items():
        note(f"fit {key}: {value:.6g}")

    if args.behavioural:
        # the behavioural divider's first edge is at theta*ratio/f0
        setup["first_fb"], setup["f"] = 0.25 * RATIO / F_TARGET, F_TARGET
        setup["pfd_release"] = setup["first_fb"] - 0.25e-9
        pre = prerun(inc, setup, folder / "open")
        setup["ref_delay"] = pre["ref_delay"]
        return setup
    # open loop twice; the second run's slope under full load sets the final preset
    points = []
    for attempt in range(2):
        pre = prerun(inc, setup, folder / f"open{attempt}")
        points.append((pre["vctrl"], pre["f"]))
        note(f"open loop preset {setup['v0']:.5f} V, VCTRL {pre['vctrl']:.5f} V: {pre['f']/1e9:.6f} GHz")
        slope = ring["kvco"]
        if attempt == 1 and abs(points[1][0] - points[0][0]) > 2e-3:
            slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
            # the oscillator's gain under the loop's own load, for the model
            setup["kvco"] = slope
        setup["v0"] = pre["vctrl"] + (F_TARGET - pre["f"]) / slope
    note(f"preset {setup['v0']:.5f} V, gain under load {setup['kvco']/1e9:.4f} GHz/V")
    setup["analog"] = analog_state(inc, folder / "fit", setup["v0"], setup["trim"])
    real = pre["fb"][pre["fb"] > setup["ebrm_release"]]
    if real.size < 1:
        raise spice.SimulationError("no FB edge after the EBRM reset in the open-loop run")
    setup.update(first_fb=real[0], f=pre["f"], ref_delay=pre["ref_delay"],
                 pfd_release=real[0] - 0.25e-9)
    return setup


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
    parser = argparse.ArgumentParser()
    modes = parser.add_subparsers(dest="mode", required=True)
    loop = modes.add_parser("loop", help="the transistor loop at 2.4 GHz and the model against it")
    loop.add_argument("--corner", help="run on its own at this corner")
    loop.add_argument("--behavioural", action="store_true",
                      help="behavioural oscillator and divider in place of ring, TSPC and EBRM")
    loop.add_argument("--stop", type=float, default=150e-9)
    loop.add_argument("--step-time", type=float, default=20e-9)
    loop.add_argument("--step", type=float, default=100e-12)
    loop.add_argument("--hold", type=float, default=40e-9)
    loop.add_argument("--options", default="", help="extra ngspice options for the loop run")
    loop.add_argument("--tmax", type=float, default=3e-12, help="maximum time step of the loop run")
    loop.add_argument("--tag", default="", help="suffix of the run folder")
    model = modes.add_parser("model", help="fit, calibration and every R on the real-number model")
    model.add_argument("--corner", help="run on its own at this corner")
    args = parser.parse_args()

    if args.mode == "model":
        model_bench(args)
    else:
        loop_bench(args)


def loop_bench(args):
    if args.corner:
        name = args.corner + ("_behavioural" if args.behavioural else "") + args.tag
        folder = spice.ROOT / "build/dev/loop" / name
        cells = [c for c in CELLS if c not in BEHAVIOURAL] if args.behavioural else CELLS
        inc = spice.standalone(folder, args.corner, cells)
    else:
        folder = spice.workdir()
        inc = spice.includes()
    corner = spice.corner()
    netlist = Path(spice.env("SIGNOFF_NETLIST")).read_text()
    lf = loop_filter(netlist, corner)
    setup = setup_loop(args, inc, folder, corner)

    count = int(args.stop * F_REF) + 2
    ref = aligned_ref(setup["first_fb"], setup["f"], count, uniform=args.behavioural)
    ref = np.where(ref >= args.step_time, ref + args.step, ref)
    ref = ref[(ref > 0) & (ref < args.stop)]
    wave = run_core(inc, setup, ref - setup["ref_delay"], args.stop, True, folder / "closed", args.options,
                    args.tmax)

    half = corner["vdd"] / 2
    t = wave["time"]
    ref_edges, fb_edges, out_edges = (edges(wave, name, half) for name in ("ref", "fb", "out"))
    hold_start = args.stop - args.hold
    step_at = args.step_time
    lock = measure.lock_figures(ref_edges, fb_edges, out_edges, F_TARGET, step_at, hold_start, args.stop)

    # the model starts from the transistor state over the last reference cycle before the step
    window = (t >= step_at - 1 / F_REF) & (t < step_at)
    state = [wave["c1"][window].mean(), wave["icp"][window].mean(), wave["vctrl"][window].mean(), 0.0]
    f_step = measure.mean_frequency(out_edges, step_at - 20e-9, step_at)
    v_rest = state[2] - (f_step - F_TARGET) / setup["kvco"]
    model = Loop(icp=setup["icp"], kvco=setup["kvco"], r1=lf["r1"], c1=lf["c1"], c2=lf["c2"],
                 r3=lf["r3"], c3=lf["c3"], f_ref=F_REF, ratio=RATIO)
    after = ref_edges >= step_at
    times = ref_edges[after]
    modelled = np.full(ref_edges.size, np.nan)
    modelled[after] = lock["baseline"] + phase_step(model, state, v_rest, args.step, times - times[0])
    step_error = measure.step_error_pct(times, lock["error"][after], modelled[after],
                                        args.step, step_at, args.stop)

    np.savez_compressed(folder / "loop.npz", time=t[::4], vctrl=wave["vctrl"][::4], ref=ref_edges,
                        error=lock["error"], model=modelled, step_time=step_at, hold_start=hold_start,
                        stop=args.stop, corner=corner["name"], behavioural=args.behavioural)
    points = wave["points"]
    bandwidth, peaking = model.bandwidth()
    note(f"loop run {wave['seconds']:.0f} s for {args.stop*1e9:.0f} ns, {points:.0f} points, "
          f"{points / max(wave['seconds'], 1e-9):.1f} points/s")
    note(f"model bandwidth {bandwidth/1e6:.3f} MHz, peaking {peaking:.2f} dB")
    spice.figure("freq_error_pct", lock["freq_error_pct"])
    spice.figure("phase_error_ps", lock["phase_error_ps"])
    spice.figure("step_error_pct", step_error)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, sim.ModelError) as error:
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'loop'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)

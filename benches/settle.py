"""Settling bench: detector, pump, bias and filter on transistors, ring and dividers behavioural.

Under signoff it reads the corner from the environment; with --corner it runs
on its own into build/dev/settle/CORNER.
"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dawrim import core, measure, pump, ring, setting, spice
from dawrim.filter import loop_filter
from dawrim.measure import MeasureError
from dawrim.spice import note
from dawrim.stimulus import bits, buffered, driven, pwl, tied
from model.linear import Loop
from model.params import tuning_frequency
from model.pulses import pulse_positions

CELLS = ["pfd", "cp", "lf", "bias", "ring", "tspc", "outbuf"]
CORE = spice.ROOT / "blocks/pll_core.sp"
KEPT = ("pfd", "cp", "bias", "lf")
# the reference, pattern length, workers and edge of the core bench; another rational word
F_REF, PERIOD, S_WORD, PATTERN, WORKERS = core.F_REF, core.PERIOD, core.S_WORD, core.PATTERN, core.WORKERS
R_WORD = -31
RATIO = setting.total_ratio(R_WORD)
F_TARGET = F_REF * RATIO

# settling run (s)
EDGE = core.EDGE
EDGE_WIDTHS = 2.2
TMAX = 5e-12
# finer steps for a run whose step collapses, in turn
TMAX_RETRIES = (4e-12, 3e-12)
FIRST_REF = 3e-9
PFD_RELEASE = 2e-9
START_ERROR = 1e-9
CYCLES = 300
HOLD_CYCLES = 40

# behavioural ring and divider
TABLE_STEP = 5e-3
CHECK_CYCLES = 20
CHECK_LIMIT = 0.02

PROBES = {"ref": "v(ref)", "fb": "v(fb)", "advance": "v(advance)", "vctrl": "v(vctrl)",
          "c1": "v(xcore.xlf.c1)", "icp": "v(xcore.icp)"}


# netlists

def analog_core(text):
    """Detector, pump, bias and filter of the core netlist TEXT, as the subcircuit settle_core.

    Every other instance is left out, with the wire loads of the nets that only
    they touch. FB and VCTRL become ports for the bench's own ring and divider.
    Returns the subcircuit and its ports.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    header = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt pll_core")]
    if len(header) != 1:
        raise spice.SimulationError("no pll_core subcircuit in the core netlist")
    ports = lines[header[0]].split()[2:]
    body, nets = [], set()
    for line in lines[header[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".ends":
            break
        if head.startswith("x"):
            if words[-1].lower() in KEPT:
                body.append(line)
                nets.update(word.upper() for word in words[1:-1])
        elif head.startswith("cw_") and len(words) == 4:
            body.append(line)
        else:
            raise spice.SimulationError(f"unexpected line in pll_core: {line}")
    else:
        raise spice.SimulationError("pll_core has no .ends")
    body = [line for line in body if not line.lower().startswith("cw_") or line.split()[1].upper() in nets]
    missing = {"FB", "VCTRL"} - nets
    if missing:
        raise spice.SimulationError(f"the kept blocks do not reach {sorted(missing)}")
    used = [port for port in ports if port.upper() in nets]
    used += [port for port in ("FB", "VCTRL") if port not in used]
    subckt = f".subckt settle_core {' '.join(used)}\n" + "\n".join(body) + "\n.ends settle_core\n"
    return subckt, used


def ring_gates(netlist):
    """The ring's devices whose gate is VCTRL, every other terminal on VSS, as the filter's load."""
    body = re.search(r"^\.subckt\s+ring\b(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not body:
        raise spice.SimulationError("no ring subcircuit in the netlist")
    loads = []
    for line in body.group(1).splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("n"):
            continue
        if words[2].lower() == "vctrl":
            loads.append(f"{words[0]}_gate VSS VCTRL VSS VSS {' '.join(words[5:])}")
    if not loads:
        raise spice.SimulationError("no ring device has its gate on VCTRL")
    return "\n".join(loads) + "\n"


# behavioural ring and divider

def fb_pattern(s, r):
    """Period and rising positions of the EBRM's pulses, in output cycles (two a clock period)."""
    return 2 * (s - r), 2 * pulse_positions(s, r, s)


def fb_shape(rises, period, width, phase="x"):
    """FB as a fraction of VDD against the output PHASE, as expression text.

    Each pulse crosses mid-rail rising at its position and falling one output
    cycle (half a clock period) later, with tanh edges WIDTH cycles wide, and
    repeats every PERIOD cycles. Each pulse is a threshold on a cosine of the
    phase centred on it, so the shape is smooth and needs no wrap of the phase.
    """
    rises = np.asarray(rises, dtype=float)
    omega = 2 * np.pi / period
    level = np.cos(omega / 2)
    slope = width * omega * np.sin(omega / 2)
    terms = [f"tanh((cos({omega:.15g}*({phase} - {rise + 0.5:.12g})) - {level:.15g})/{slope:.9g})"
             for rise in rises]
    return f"0.5*({len(terms)} + " + "\n+ + ".join(terms) + ")"


def tuning_table(grid, row, vdd, step=TABLE_STEP):
    """PWL points (V, Hz) of one band's fitted tuning curve from 0 V to VDD."""
    inner = np.arange(grid[0], grid[-1] + step / 2, step)
    volts = np.concatenate(([0.0], inner, [vdd]))
    return [(v, tuning_frequency(grid, row, v)) for v in volts]


def pwl_text(points, per_line=6):
    """PWL pairs as SPICE text, continued over lines of PER_LINE pairs."""
    pairs = [f"{x:.9g}, {y:.9g}" for x, y in points]
    lines = [", ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return ",\n+ ".join(lines)


def behavioural(table, offset, vdd):
    """The ring as a phase node and the dividers as FB drawn from that phase.

    V(advance) counts the output cycles gained on a ring at the target, so the
    phase is F_TARGET time + V(advance) + OFFSET, and its size stays that of the
    loop's own error.
    """
    period, rises = fb_pattern(S_WORD, R_WORD)
    phase = f"({F_TARGET:.9g}*time + v(advance) {'-' if offset < 0 else '+'} {abs(offset):.12g})"
    shape = fb_shape(rises, period, EDGE * F_TARGET / EDGE_WIDTHS, phase)
    return (f"Bring 0 advance I = 1e-9*(pwl(v(vctrl), {pwl_text(table)}) - {F_TARGET:.9g})\n"
            "Cadvance advance 0 1n\n"
            f"Bfb fb_src 0 V = {vdd}*{shape}\n"
            + buffered("fb", "fb"))


def start_offset(f_start, first_ref=FIRST_REF, error=START_ERROR):
    """Phase OFFSET (output cycles) that puts the first pattern period of FB ERROR after REF, on
    average, with the ring at F_START."""
    _, rises = fb_pattern(S_WORD, R_WORD)
    ref = first_ref + PERIOD * np.arange(rises.size)
    return float(np.mean(rises) - f_start * (np.mean(ref) + error))


def pattern_residuals(edges, frequency, offset, rises, period):
    """Delay of each FB edge after the phase FREQUENCY t + OFFSET passed its pulse position (s).

    The edges must follow the pulses one by one, each nearest its own.
    """
    edges = np.asarray(edges, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("FB edges missing, unordered or not numbers")
    if not frequency > 0:
        raise MeasureError(f"no pattern at {frequency:g} Hz")
    phase = frequency * edges + offset
    first, last = np.floor(phase[0] / period) - 1, np.floor(phase[-1] / period) + 1
    positions = (rises[None, :] + period * np.arange(first, last + 1)[:, None]).ravel()
    nearest = np.argmin(np.abs(phase[:, None] - positions[None, :]), axis=1)
    if np.any(np.diff(nearest) != 1):
        raise MeasureError("FB edges do not follow the pulse pattern one by one")
    return (phase - positions[nearest]) / frequency


# decks

def check_deck(inc, cells, table, offset, vctrl, vdd, stop, tmax):
    return f"""dawrim settling bench, behavioural ring and divider at a held control voltage
{inc}{cells}Vdd VDD 0 {vdd}
Vss VSS 0 0
Vctrl vctrl 0 {vctrl:.9g}
{behavioural(table, offset, vdd)}Cw_fb fb VSS {{cwire}}
.ic v(advance)=0
.tran {EDGE / 2:.3e} {stop:.6e} 0 {tmax:.3e}
.control
{spice.transient_options(control=True)}
save v(fb) v(advance)
run
wrdata check.dat v(fb) v(advance)
echo DECK_DONE
.endc
.end
"""


def control_nets(ports, trim):
    """Bench net of every port of settle_core, the control inputs through kit inverters."""
    groups = {"trim": dict(zip(["trim3", "trim2", "trim1", "trim0"], bits(trim, 4))),
              "mode": {"bias_en": 1, "preset_en": 0, "preset_sel1": 0, "preset_sel0": 1}}
    nets, text = tied(groups)
    nets.update({name: name for name in ("ref", "rstb_pfd", "fb", "vctrl", "vdd", "vss")})
    unknown = [port for port in ports if port.lower() not in nets]
    if unknown:
        raise spice.SimulationError(f"settle_core ports without a bench net: {unknown}")
    return [nets[port.lower()] for port in ports], text


def settle_deck(inc, cells, core, setup, offset, stop, tmax):
    vdd, preset = setup["vdd"], setup["taps"][1]
    nets, ties = control_nets(core["ports"], setup["trim"])
    ref = (f"PULSE(0 {vdd} {FIRST_REF - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} "
           f"{PERIOD:.6e})")
    stimulus = driven("ref", ref, "ref") + driven("rstb_pfd", pwl([PFD_RELEASE], None, EDGE, vdd), "rstb_pfd")
    fixed = {"xcore.xlf.c1": preset, "xcore.icp": preset, "vctrl": preset, "advance": 0.0}
    fixed.update({f"xcore.{node}": value for node, value in setup["analog"].items()})
    initial = "\n".join(f".ic v({node})={value:.9g}" for node, value in fixed.items())
    probes = " ".join(PROBES.values())
    return f"""dawrim settling run, behavioural ring and dividers
{inc}{cells}.include {core['path']}
Vdd vdd 0 {vdd}
Vss vss 0 0
{ties}{stimulus}xcore {' '.join(nets)} settle_core
{core['gates']}{behavioural(setup['table'], offset, vdd)}{initial}
.tran {EDGE / 2:.3e} {stop:.6e} 0 {tmax:.3e}
.control
{spice.transient_options(control=True)}
save {probes}
run
wrdata settle.dat {probes}
rusage trantime tranpoints
echo DECK_DONE
.endc
.end
"""


# the setting, by the logic's rules

def choose_setting(inc, folder, corner, netlist):
    """Band, trim and preset for the target, and the chosen band's tuning curve under its own loads."""
    folder = Path(folder)
    vdd = corner["vdd"]
    taps, _ = pump.preset_taps(inc, folder / "preset", vdd)
    with ThreadPoolExecutor(WORKERS) as pool:
        scan = core.scan_bands(inc, folder / "scan", vdd, taps[1], pool, F_TARGET)
    band = int(np.nanargmin(np.abs(scan - F_TARGET)))
    ring_folder = spice.spiceinit(folder / "ring")
    row = ring.ring_row(inc + spice.bench_cells(ring_folder, ["INVx1"]), band, vdd, ring_folder, scan[band])

    def tuning(vctrl):
        return tuning_frequency(ring.RING_VCTRL, row, vctrl)

    kvco_over_n = (tuning(taps[2]) - tuning(taps[0])) / setting.TAP_STEP / RATIO
    offset = setting.predicted_offset(F_TARGET, tuning(taps[1]), kvco_over_n, RATIO)
    trim = setting.trim_code(kvco_over_n, offset, setting.corner_curve(corner["name"]))
    with ThreadPoolExecutor(WORKERS) as pool:
        currents = pool.submit(pump.trim_currents, inc, folder / "pump", vdd, [taps[1]], [trim], 1)
        analog = pool.submit(pump.operating_point, inc, folder / "state", vdd, taps[1], trim)
        up, down = currents.result()
        state = analog.result()
    # the bias output is a top-level net of the operating point's deck, so it is read from its log
    log = (folder / "state" / "state.log").read_text()
    state["iref"] = spice.measured(log, "iref")
    gain = (tuning(taps[1] + 1e-3) - tuning(taps[1] - 1e-3)) / 2e-3
    return {"vdd": vdd, "band": band, "trim": trim, "taps": taps, "scan": scan, "row": row,
            "kvco_over_n": kvco_over_n, "f_start": tuning(taps[1]), "kvco": gain,
            "icp": 0.5 * (up[0][0] + down[0][0]), "filter": loop_filter(netlist, corner), "analog": state,
            "table": tuning_table(ring.RING_VCTRL, row, vdd)}


# runs

def check_run(inc, folder, setup, tmax):
    """FB of the behavioural ring at the preset tap against the pattern: the spread of the edges'
    delays after their pulse positions, in seconds."""
    folder = spice.spiceinit(Path(folder))
    vdd, vctrl = setup["vdd"], setup["taps"][1]
    frequency = tuning_frequency(ring.RING_VCTRL, setup["row"], vctrl)
    offset = start_offset(frequency, first_ref=PERIOD)
    stop = (CHECK_CYCLES + 1) * PERIOD
    cells = spice.bench_cells(folder, ["INVx1"])
    _, tmax = run_stepped("check", lambda step: check_deck(inc, cells, setup["table"], offset, vctrl, vdd, stop, step),
                          folder, tmax)
    wave = spice.read_wrdata(folder / "check.dat", ["fb", "advance"])
    fb = measure.edge_times(wave["time"], wave["fb"], vdd / 2)
    period, rises = fb_pattern(S_WORD, R_WORD)
    delays = pattern_residuals(fb[fb > PERIOD / 2], frequency, offset, rises, period)
    if delays.size < CHECK_CYCLES - 2:
        raise MeasureError(f"{delays.size} FB edges in the check run, {CHECK_CYCLES} expected")
    spread = float(np.ptp(delays))
    note(f"behavioural FB at {vctrl * 1e3:.2f} mV: {delays.size} pulses, delay {np.mean(delays) * 1e12:.2f} ps, "
         f"spread {spread * 1e12:.3f} ps against a {1e12 / frequency:.1f} ps output period")
    if not spread < CHECK_LIMIT / frequency:
        raise MeasureError(f"behavioural FB strays {spread * 1e12:.2f} ps from the EBRM pattern")
    return spread, tmax


def run_stepped(name, deck, folder, tmax):
    """Run DECK(tmax); a run whose time step collapses is repeated at each finer step of
    TMAX_RETRIES in turn.

    Returns the run's log and the step it used, which the bench's later runs keep."""
    steps = [tmax] + [step for step in TMAX_RETRIES if step < tmax]
    for k, step in enumerate(steps):
        try:
            return spice.run(name, deck(step), folder), step
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or k == len(steps) - 1:
                raise
            note(f"{name} run: time step collapsed at {step * 1e12:.0f} ps, run again at "
                 f"{steps[k + 1] * 1e12:.0f} ps")


def settle_run(inc, folder, setup, cycles, tmax):
    folder = spice.spiceinit(Path(folder))
    core_text, ports = analog_core(CORE.read_text())
    core_path = folder / "settle_core.sp"
    core_path.write_text(core_text)
    core = {"path": core_path, "ports": ports, "gates": ring_gates(Path(spice.env("SIGNOFF_NETLIST")).read_text())}
    offset = start_offset(setup["f_start"])
    stop = FIRST_REF + (cycles - 0.5) * PERIOD
    cells = spice.bench_cells(folder, ["INVx1"])
    started = time.time()
    log, tmax = run_stepped("settle", lambda step: settle_deck(inc, cells, core, setup, offset, stop, step),
                            folder, tmax)
    wave = spice.read_wrdata(folder / "settle.dat", list(PROBES))
    wave.update(offset=offset, stop=stop, tmax=tmax, seconds=time.time() - started,
                cpu=spice.measured(log, "Transient analysis time"),
                points=spice.measured(log, "Transient timepoints"))
    note(f"settling run: {stop * 1e6:.3f} us in {wave['seconds']:.0f} s, {wave['points']:.0f} points, "
         f"{wave['points'] / max(wave['cpu'], 1e-9):.1f} points per CPU second")
    return wave


def judge(wave, vdd):
    """Lock figures over the last HOLD_CYCLES REF edges, and the run's edges."""
    t = wave["time"]
    ref = measure.edge_times(t, wave["ref"], vdd / 2)
    fb = measure.edge_times(t, wave["fb"], vdd / 2)
    ref = ref[ref > PFD_RELEASE]
    fb = fb[fb > PFD_RELEASE]
    if ref.size < HOLD_CYCLES + PATTERN:
        raise MeasureError(f"{ref.size} REF edges, too few for a hold window of {HOLD_CYCLES}")
    out = measure.phase_edges(t, F_TARGET * t + wave["advance"] + wave["offset"])
    hold_start = ref[-HOLD_CYCLES] - PERIOD / 2
    try:
        lock = measure.lock_figures(ref, fb, out, F_TARGET, None, hold_start, wave["stop"])
    except MeasureError:
        spice.figure("freq_error_pct", 100 * (measure.mean_frequency(out, hold_start, wave["stop"]) / F_TARGET - 1))
        raise
    return lock, ref, fb, hold_start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run on its own at this corner")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="REF cycles of the settling run")
    parser.add_argument("--tmax", type=float, default=TMAX, help="maximum time step (s)")
    args = parser.parse_args()

    folder, inc = spice.bench_folder("settle", args.corner, CELLS)
    corner = spice.corner()
    netlist = Path(spice.env("SIGNOFF_NETLIST")).read_text()

    setup = choose_setting(inc, folder / "setting", corner, netlist)
    lf = setup["filter"]
    loop = Loop(icp=setup["icp"], kvco=setup["kvco"], r1=lf["r1"], c1=lf["c1"], c2=lf["c2"], r3=lf["r3"],
                c3=lf["c3"], f_ref=F_REF, ratio=RATIO)
    bandwidth, peaking = loop.bandwidth()
    start_error = setup["f_start"] / F_TARGET - 1
    note(f"band {setup['band']} ({setup['scan'][setup['band']] / 1e9:.4f} GHz at the middle tap under the ring "
         f"bench's load, {setup['f_start'] / 1e9:.4f} GHz in the fitted table), K_VCO/N "
         f"{setup['kvco_over_n'] / 1e6:.1f} MHz/V, trim {setup['trim']} ({setup['icp'] * 1e6:.2f} uA at "
         f"{setup['taps'][1] * 1e3:.1f} mV); linear loop there {bandwidth / 1e6:.2f} MHz, {peaking:.2f} dB")
    note(f"setting: {spice.cpu_seconds():.0f} CPU seconds")

    spread, tmax = check_run(inc, folder / "check", setup, args.tmax)
    wave = settle_run(inc, folder / "run", setup, args.cycles, tmax)
    lock, ref, fb, hold_start = judge(wave, setup["vdd"])
    np.savez_compressed(folder / "settle.npz", corner=corner["name"], ref=ref, fb=fb, error=lock["error"],
                        error_ref=lock["ref"], time=wave["time"][::8], vctrl=wave["vctrl"][::8],
                        hold_start=hold_start, stop=wave["stop"])
    spice.figure("freq_error_pct", lock["freq_error_pct"])
    spice.figure("phase_error_ps", lock["phase_error_ps"])
    spice.figure("start_error_pct", 100 * start_error)
    spice.figure("band", setup["band"], "{:d}")
    spice.figure("trim", setup["trim"], "{:d}")
    spice.figure("fb_pattern_ps", spread * 1e12)
    spice.figure("run_cpu_s", wave["cpu"])
    spice.figure("tmax_ps", wave["tmax"] * 1e12)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Random jitter estimate at 4.8 GHz from the ring's impulse sensitivity and .noise of the blocks.

The model bench runs it at tt for the setting that the logic chose at R = -43.
With --corner it runs on its own into build/dev/noise/CORNER for a given setting.
"""

import argparse
import re
import sys
import time
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dawrim import pump, ring, spice
from dawrim.measure import MeasureError, edge_times
from dawrim.spice import note
from dawrim.stimulus import driven, pwl
from model import jitter
from model.figures import setting_loop, target_frequency
from model.params import F_REF, ModelParameters

CELLS = spice.CORE_CELLS
S_WORD, R_WORD = 5, -43
WORKERS = 2

# kicks: six nodes at eight places in the cycle, one kick every two periods
STAGE_NODES = ["p0", "p1", "p2", "p3", "p4"]
KICKED = STAGE_NODES + ["tail"]
PLACES = 8
SPACING = 2
KICK_CHARGE = 3e-15
KICK_WIDTH = 4e-12
KICK_START = 1.0e-9
SETTLE = 1.0
STEP = 1e-12

# held nodes of the frozen states, and the weights of their currents in the noise output
HELD = STAGE_NODES + ["n0", "n1", "n2", "n3", "n4", "tail"]
WEIGHTS = {node: float(k + 1) for k, node in enumerate(HELD)}
STATES = 16
SUPPLIES = {"vdd", "vss", "0"}

# .noise grid: flicker down to the band's low end, white from above the flicker corner. The decks
# leave ngspice on its default sparse solver, because KLU breaks .noise on this kit.
NOISE_START, NOISE_STOP, PER_DECADE = 1e3, 1e10, 4
WHITE_AT = 1e9
OFFSETS = np.logspace(4, 8, 161)

# .noise needs an input with an ac value, though only the output noise is read
NOISE_INPUT = "Vnin nin 0 dc 0 ac 1\nRnin nin 0 1k noisy=0\n"

# edge noise of the detector and the EBRM: kit gate stages between the ring and the pump switches,
# 11 on the feedback side (prescaler latch, clock inverter, clock gate, OA21, flip-flop, output
# pair) and 5 on the reference side (flip-flop, output pair)
GATE_STAGES = 16
FANOUT = 4
GATE_EDGE = 20e-12


# the ring's netlist

def subckt(netlist, cell):
    """Header words and body lines of subcircuit CELL, continuation lines joined."""
    lines, inside, header = [], False, None
    for raw in netlist.splitlines():
        words = raw.split()
        if not inside:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
                inside, header = True, words
            continue
        if words and words[0].lower().startswith(".ends"):
            return header, lines
        if words and words[0].startswith("+"):
            if lines:
                lines[-1] += " " + raw.strip()[1:]
            else:
                header += raw.strip()[1:].split()
            continue
        lines.append(raw)
    raise spice.SimulationError(f"no complete subcircuit {cell} in the netlist")


def probe_cell(netlist, nodes, cell="ring", name="ring_probe"):
    """A copy of CELL with its inner NODES brought out as ports after its own."""
    header, body = subckt(netlist, cell)
    text = "\n".join(body).lower()
    missing = [n for n in nodes if not re.search(rf"(?<![\w.]){re.escape(n)}(?![\w.])", text)]
    if missing:
        raise spice.SimulationError(f"{cell} has no node {missing}")
    return f".subckt {name} {' '.join(header[2:])} {' '.join(nodes)}\n" + "\n".join(body) + f"\n.ends {name}\n"


def devices(netlist, cell="ring"):
    """(name, drain, source) of every device of CELL, lower case."""
    found = []
    for line in subckt(netlist, cell)[1]:
        words = line.split()
        if words and words[0][0] in "Nn" and len(words) >= 5:
            found.append((words[0].lower(), words[1].lower(), words[3].lower()))
    if not found:
        raise spice.SimulationError(f"no devices in {cell}")
    return found


def branches(found, held):
    """The held or supply node that each end of every device's channel leads to.

    An end on an inner node (inside a stack, or a band plate) is followed through
    the other devices' channels to the nearest held or supply node.
    """
    ends = set(held) | SUPPLIES
    links = {}
    for name, drain, source in found:
        if drain != source:
            links.setdefault(drain, []).append((name, source))
            links.setdefault(source, []).append((name, drain))

    def reach(node, skip):
        queue, seen = deque([node]), {node}
        while queue:
            here = queue.popleft()
            if here in ends:
                return "vss" if here == "0" else here
            for device, other in links.get(here, []):
                if device != skip and other not in seen:
                    seen.add(other)
                    queue.append(other)
        return None

    out = {}
    for name, drain, source in found:
        if drain == source:
            continue
        a, b = reach(drain, name), reach(source, name)
        if a is not None and b is not None and a != b and not {a, b} <= {"vdd", "vss"}:
            out[name] = (a, b)
    return out


def weight(node):
    return WEIGHTS.get(node, 0.0)


# impulse sensitivity from kicks in one transient

def kick_plan(period):
    """(time, node) of every kick: each node at PLACES places in the cycle, SPACING periods apart."""
    plan = []
    for k in range(PLACES * len(KICKED)):
        place, node = divmod(k, len(KICKED))
        plan.append((KICK_START + (k * SPACING + place / PLACES) * period, KICKED[node]))
    return plan


def kick_source(node, times):
    points = [(0.0, 0.0)]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    for start in times:
        points += [(start, 0.0), (start + KICK_WIDTH / 2, peak), (start + KICK_WIDTH, 0.0)]
    return f"Ikick_{node} 0 {node} pwl(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")\n"


RECORDED = ["p", "n", "vctrl"] + HELD


def isf_deck(includes, band, vctrl, vdd, plan, stop):
    state = ring.start_state(band, vdd)
    state["vctrl"] = vctrl
    initial = " ".join(f"v({node})={level:.4g}" for node, level in state.items())
    kicks = "".join(kick_source(node, [t for t, n in plan if n == node]) for node in KICKED)
    return f"""* ring band {band} at {vctrl:.4f} V, charge kicks for its impulse sensitivity
{includes}Vdd VDD 0 {vdd}
Vss VSS 0 0
Vfilter icp 0 {vctrl}
{ring.band_bits(band)}xlf icp preset vctrl 0 lf
X1 vctrl band4 band3 band2 band1 band0 p n VDD 0 {' '.join(HELD)} ring_probe
{ring.loads()}{kicks}.ic {initial}
{spice.transient_options()}
.tran {STEP:.1e} {stop:.6e} 0 {STEP:.1e} uic
.control
run
wrdata isf.data {' '.join(f'v({name})' for name in RECORDED)}
rusage trantime tranpoints
echo DECK_DONE
.endc
.end
"""


def middle(v):
    return 0.5 * (np.max(v) + np.min(v))


def lags(wave, reference, period, start, stop):
    """Where each stage node rises in the cycle, as a fraction of a period after p0."""
    t = wave["time"]
    window = (t > start) & (t < stop)
    found = {}
    for node in STAGE_NODES:
        rises = edge_times(t[window], wave[node][window], middle(wave[node][window]))
        found[node] = float(np.median(jitter.cycle_position(rises[rises > reference[0]], reference, period)))
    return found


def sensitivity(wave, plan, vdd, guess):
    """Impulse sensitivity (rad/C) of a stage node against its own place in the cycle, and of the
    tail, with the period, the p0 rising edges that places count from and each stage's lag.

    The five stages are taken as alike, so the kicks on all five give one curve of forty points.
    """
    t = wave["time"]
    start = KICK_START - 4 * guess
    before = (t > start) & (t < KICK_START)
    reference = edge_times(t, wave["p0"], middle(wave["p0"][before]))
    kinds = [edge_times(t, wave[line], vdd / 2, rising) for line in ("p", "n") for rising in (True, False)]
    kinds = [found[found > start] for found in kinds]
    times = np.array([at for at, _ in plan]) + KICK_WIDTH / 2
    period, steps, residual = jitter.kick_steps(kinds, times, SETTLE * guess)
    if not residual < 0.1 * np.max(np.abs(steps)) * period / (2 * np.pi):
        raise MeasureError(f"edge fit residual {residual * 1e15:.1f} fs is too large against the kicks")
    if np.max(np.abs(steps)) > 0.2:
        raise MeasureError(f"a kick moved the phase by {np.max(np.abs(steps)):.3f} rad, not small")
    places = jitter.cycle_position(times, reference, period)
    lag = lags(wave, reference, period, start, KICK_START)
    nodes = np.array([node for _, node in plan])
    own = np.array([(place - lag.get(node, 0.0)) % 1.0 for place, node in zip(places, nodes)])
    table = {}
    for name, mine in (("stage", np.isin(nodes, STAGE_NODES)), ("tail", nodes == "tail")):
        order = np.argsort(own[mine])
        table[name] = (own[mine][order], steps[mine][order] / KICK_CHARGE)
    note(f"ring impulse sensitivity: period {period * 1e12:.3f} ps, fit residual {residual * 1e15:.1f} fs, "
         + ", ".join(f"{name} from {np.min(h) * 1e-15:.4f} to {np.max(h) * 1e-15:.4f}, mean "
                     f"{np.mean(h) * 1e-15:.4f}" for name, (_, h) in table.items()) + " rad/fC")
    return table, period, reference, lag


def node_sensitivity(table, lag, node, place):
    """ISF of a held node at PLACE after p0 rises; each N line is its P line half a period on."""
    if node == "tail":
        return jitter.periodic(place, *table["tail"])
    line = f"p{node[1:]}"
    if line not in lag:
        raise MeasureError(f"no impulse sensitivity for {node}")
    shift = lag[line] + (0.5 if node.startswith("n") else 0.0)
    return jitter.periodic(np.asarray(place) - shift, *table["stage"])


# frozen states and their .noise

def state_deck(includes, band, vdd, held, vctrl):
    sources = "".join(f"Vh_{node} {node} 0 {held[node]:.6f}\n" for node in HELD)
    chain, previous = "", "0"
    for node in HELD:
        chain += f"Hw_{node} w_{node} {previous} Vh_{node} {WEIGHTS[node]:g}\n"
        previous = f"w_{node}"
    return f"""* ring held at one state of its cycle
{includes}Vdd VDD 0 {vdd}
Vss VSS 0 0
Vctrl vctrl 0 {vctrl:.6f}
{NOISE_INPUT}{ring.band_bits(band)}X1 vctrl band4 band3 band2 band1 band0 p n VDD 0 {' '.join(HELD)} ring_probe
Cl_p p 0 2f
Cl_n n 0 2f
{sources}{chain}.control
noise v({previous}) Vnin dec {PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1
setplot noise1
set filetype=ascii
write noise.raw all
echo DECK_DONE
.endc
.end
"""


def split(freq, total, flicker):
    """A density's fast white part, read where flicker has gone, and the slow rest at each frequency."""
    fast = float(np.interp(np.log(WHITE_AT), np.log(freq), total - flicker))
    return np.maximum(total - fast, 0.0), max(fast, 0.0)


def contributions(raw, names):
    """Frequencies, and the slow and fast output densities (V^2/Hz) of every device in NAMES from the
    vectors of a noise1 plot; with NAMES None, those of the whole output."""
    freq = raw.get("frequency")
    if freq is None or freq.size < 2 or not np.all(np.isfinite(freq)):
        raise spice.SimulationError("noise results without a frequency sweep")
    if not freq[0] <= WHITE_AT <= freq[-1]:
        raise spice.SimulationError(f"the noise sweep does not reach {WHITE_AT:g} Hz")
    if names is None:
        if "onoise_spectrum" not in raw:
            raise spice.SimulationError("noise results without an output spectrum")
        flicker = sum(v ** 2 for k, v in raw.items() if k.startswith("onoise_") and k.endswith("_1overf"))
        slow, fast = split(freq, raw["onoise_spectrum"] ** 2, flicker)
        return freq, slow, fast
    slow, fast = {}, {}
    for name in names:
        key = f"onoise_n.x1.{name}"
        if key not in raw or f"{key}_1overf" not in raw:
            raise spice.SimulationError(f"no noise of device {name} in the results")
        if not (np.all(np.isfinite(raw[key])) and np.all(np.isfinite(raw[f"{key}_1overf"]))):
            raise spice.SimulationError(f"the noise of device {name} is not a number")
        slow[name], fast[name] = split(freq, raw[key] ** 2, raw[f"{key}_1overf"] ** 2)
    return freq, slow, fast


# pump and gates

def pump_deck(includes, vdd, code, vctrl):
    body = (pump.control_sources(vdd, code, up=1, down=1) + pump.CORE
            + f"Rpreset PRESET VSS 1meg\nVicp ICP 0 {vctrl:.6f}\nHsense sense 0 Vicp 1\n" + NOISE_INPUT)
    control = (f"noise v(sense) Vnin dec {PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1\n"
               "setplot noise1\nset filetype=ascii\nwrite noise.raw all")
    return pump.deck(f"pump output noise, code {code}, up and down on", includes, vdd, body, control)


def gate_decks(includes, vdd, vm=None):
    """A kit inverter into four others: its switching point and edge rate, or its noise there."""
    loads = "".join(f"Xload{k} VSS VDD out load{k} INVx1_tb\n" for k in range(FANOUT))
    head = f"* kit inverter into a fan-out of {FANOUT}\n{includes}Vdd VDD 0 {vdd}\nVss VSS 0 0\n"
    if vm is None:
        edges = pwl([0.2e-9], 0.4e-9, GATE_EDGE, vdd)
        return (head + "Vin in 0 0\nXdut VSS VDD in out INVx1_tb\n" + loads
                + driven("edge", edges, "ein") + "Xedut VSS VDD ein eout INVx1_tb\n"
                + "".join(f"Xeload{k} VSS VDD eout eload{k} INVx1_tb\n" for k in range(FANOUT))
                + f".control\ndc Vin 0 {vdd} 0.2m\nmeas dc vm find v(in) when v(out)={vdd / 2}\n"
                  f"tran 0.2p 1n\nwrdata edge.data v(eout)\necho DECK_DONE\n.endc\n.end\n")
    return (head + f"Vin in 0 dc {vm:.6f} ac 1\nXdut VSS VDD in out INVx1_tb\n" + loads
            + ".control\nnoise v(out) Vin dec 10 1e3 1e13\nsetplot noise2\nprint onoise_total\n"
              "echo DECK_DONE\n.endc\n.end\n")


def gate_jitter(includes, folder, vdd):
    """Rms edge-time noise of one kit gate stage: output noise at its switching point over its
    edge rate."""
    log = spice.run("gate", gate_decks(includes, vdd), spice.spiceinit(Path(folder) / "edge"))
    vm = spice.measured(log, "vm")
    wave = spice.read_wrdata(Path(folder) / "edge" / "edge.data", ["out"])
    t, v = wave["time"], wave["out"]
    rates = []
    for rising in (True, False):
        crossing = edge_times(t, v, vdd / 2, rising)
        if crossing.size != 1:
            raise MeasureError(f"{crossing.size} {'rising' if rising else 'falling'} gate edges, one expected")
        rates.append(abs(np.interp(crossing[0], t[1:], np.diff(v) / np.diff(t))))
    log = spice.run("gate", gate_decks(includes, vdd, vm), spice.spiceinit(Path(folder) / "noise"))
    sigma = spice.measured(log, "onoise_total") / min(rates)
    note(f"gate stage: switching point {vm * 1e3:.1f} mV, edge rate {min(rates) * 1e-12 * 1e3:.1f} mV/ps, "
         f"{sigma * 1e15:.2f} fs rms an edge")
    return sigma


def pump_noise(includes, folder, vdd, code, vctrl):
    """Frequencies, and the slow and white densities (A^2/Hz) of the pump's output current with up
    and down on."""
    folder = spice.spiceinit(Path(folder))
    spice.run("pump", pump_deck(includes, vdd, code, vctrl), folder)
    return contributions(spice.read_raw(folder / "noise.raw"), None)


def run_isf(includes, folder, band, vctrl, vdd, plan, stop):
    folder = spice.spiceinit(Path(folder))
    log = spice.run("isf", isf_deck(includes, band, vctrl, vdd, plan, stop), folder)
    wave = spice.read_wrdata(folder / "isf.data", RECORDED)
    note(f"kick run: {stop * 1e9:.1f} ns, {spice.measured(log, 'Transient timepoints'):.0f} points in "
         f"{spice.measured(log, 'Transient analysis time'):.0f} CPU seconds")
    return wave


def states(wave, reference, period):
    """Held voltages and VCTRL at STATES places of the last whole cycle before the first kick."""
    last = reference[reference + period < KICK_START - 0.2 * period]
    if last.size == 0:
        raise MeasureError("no whole cycle before the first kick")
    places = (np.arange(STATES) + 0.5) / STATES
    times = last[-1] + places * period
    held = [{node: float(np.interp(at, wave["time"], wave[node])) for node in HELD} for at in times]
    vctrl = [float(np.interp(at, wave["time"], wave["vctrl"])) for at in times]
    return places, held, vctrl


def state_noise(includes, folder, band, vdd, held, vctrl, names):
    folder = spice.spiceinit(Path(folder))
    spice.run("state", state_deck(includes, band, vdd, held, vctrl), folder)
    return contributions(spice.read_raw(folder / "noise.raw"), names)


def ring_densities(table, lag, places, held, vdd, branch, runs, freq):
    """Phase gains [device, state], and white [device, state] and slow [device, state, freq] current
    densities of every device of the ring."""
    names = sorted(branch)
    level = lambda node, k: vdd if node == "vdd" else 0.0 if node == "vss" else held[k][node]
    sens = lambda node, place: 0.0 if node in ("vdd", "vss") else float(node_sensitivity(table, lag, node, place))
    gains = np.zeros((len(names), len(places)))
    white = np.zeros(gains.shape)
    slow = np.zeros(gains.shape + (freq.size,))
    for k, (place, (noise_freq, slow_out, white_out)) in enumerate(zip(places, runs)):
        for d, name in enumerate(names):
            a, b = branch[name]
            scale = (weight(b) - weight(a)) ** 2
            gains[d, k] = jitter.along_current(sens(a, place), sens(b, place), level(a, k), level(b, k))
            white[d, k] = white_out[name] / scale
            slow[d, k] = jitter.on_grid(freq, noise_freq, slow_out[name]) / scale
    return gains, white, slow


def estimate(folder, includes, corner, netlist, params, band, trim, vctrl, label):
    """Random jitter figures at R = -43 for BAND, TRIM and VCTRL, and the phase noise file."""
    folder = spice.spiceinit(Path(folder))
    vdd = corner["vdd"]
    started, cpu = time.time(), spice.cpu_seconds()
    probe = folder / "ring_probe.spice"
    probe.write_text(probe_cell(netlist, HELD))
    includes = includes + f".include {probe}\n" + spice.bench_cells(folder, ["INVx1"])
    branch = branches(devices(netlist), HELD)
    loop = setting_loop(params, band, trim, S_WORD, R_WORD, vctrl)
    f0 = target_frequency(S_WORD, R_WORD)
    guess = 1 / params.ring_frequency(band, vctrl)
    plan = kick_plan(guess)
    stop = plan[-1][0] + (SPACING + 1) * guess

    with ThreadPoolExecutor(WORKERS) as pool:
        kicked = pool.submit(run_isf, includes, folder / "isf", band, vctrl, vdd, plan, stop)
        pump = pump_noise(includes, folder / "pump", vdd, trim, vctrl)
        sigma = gate_jitter(includes, folder / "gate", vdd)
        table, period, reference, lag = sensitivity(kicked.result(), plan, vdd, guess)
        places, held, vctrls = states(kicked.result(), reference, period)
        runs = list(pool.map(lambda k: state_noise(includes, folder / f"state{k}", band, vdd, held[k], vctrls[k],
                                                   sorted(branch)), range(STATES)))

    gains, white, slow = ring_densities(table, lag, places, held, vdd, branch, runs, OFFSETS)
    ring_phase = jitter.ring_phase_density(OFFSETS, gains, white, slow)
    free_ring = ring_phase * period ** 2 / (2 * np.pi) ** 2
    pump_freq, pump_slow, pump_white = pump
    duty = params.pfd_reset * F_REF
    gated = jitter.gated_density(pump_white, jitter.on_grid(OFFSETS, pump_freq, pump_slow), duty)
    detector = jitter.edge_density(np.sqrt(GATE_STAGES) * sigma, F_REF)
    out = jitter.output_densities(loop, OFFSETS, free_ring, gated, detector, corner["temp"] + 273.15)

    figures = {"rj_ps": jitter.rms(OFFSETS, out["total"]) * 1e12}
    figures.update({f"rj_{name}_ps": jitter.rms(OFFSETS, out[name]) * 1e12 for name in jitter.SOURCES})
    figures["ring_pn_1mhz_dbc"] = float(np.interp(6.0, np.log10(OFFSETS),
                                                  jitter.phase_noise_dbc(OFFSETS, free_ring, f0)))
    columns = ["ring", "pump", "r1", "r3", "detector", "total"]
    table_out = np.column_stack([OFFSETS] + [jitter.phase_noise_dbc(OFFSETS, out[c], f0) for c in columns]
                                + [jitter.phase_noise_dbc(OFFSETS, free_ring, f0)])
    np.savetxt(folder / "phase_noise.txt", table_out, fmt="%.6e",
               header=f"{label}\nphase noise at 4.8 GHz (dBc/Hz), estimate from simulated sensitivities "
                      f"and device noise\nfrequency_hz {' '.join(columns)} free_ring")
    note(f"jitter estimate at band {band}, trim {trim}, VCTRL {vctrl * 1e3:.1f} mV: "
         f"{time.time() - started:.0f} s wall, {spice.cpu_seconds() - cpu:.0f} s CPU; pump on for "
         f"{duty * 100:.2f}% of the cycle, bandwidth {loop.bandwidth()[0] / 1e6:.2f} MHz")
    note("rj_ps is an estimate from simulated sensitivities (charge kicks) and device noise (.noise), "
         "not a transient noise run")
    return figures


def setting_at(settings, r=R_WORD):
    """Band, trim and VCTRL that the logic chose at R, from the model sweep's first write of it."""
    for setting in settings:
        if setting["r"] == r:
            if not setting["locked"]:
                raise MeasureError(f"the model never locked at R = {r}")
            return setting["band"], setting["trim"], setting["vctrl"]
    raise MeasureError(f"the sweep holds no write of R = {r}")


def main():
    parser = argparse.ArgumentParser(description="Random jitter estimate at 4.8 GHz for one setting.")
    parser.add_argument("--corner", required=True, help="run on its own at this corner")
    parser.add_argument("--params", help="model parameter file (default tests/cases/model_CORNER.txt)")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True, help="control voltage at 4.8 GHz (V)")
    args = parser.parse_args()

    folder, includes = spice.bench_folder("noise", args.corner, CELLS)
    corner = spice.corner()
    netlist = Path(spice.env("SIGNOFF_NETLIST")).read_text()
    params = ModelParameters.read(args.params or spice.ROOT / f"tests/cases/model_{args.corner}.txt")
    label = f"dawrim.noise --corner {args.corner}, {spice.commit()}, {corner['name']}"
    for name, value in estimate(folder, includes, corner, netlist, params, args.band, args.trim, args.vctrl,
                                label).items():
        spice.figure(name, value)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)

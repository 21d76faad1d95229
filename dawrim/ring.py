"""Ring oscillator runs under the ring's own loads, and their frequency measurement."""

from pathlib import Path

import numpy as np

from dawrim import spice
from dawrim.measure import MeasureError, edge_times, mean_frequency
from dawrim.stimulus import held
from model.params import BANDS
from tools import ring_netlist

# runs
START = 2e-9
PERIODS = 6
STEPS_PER_PERIOD = 64
STEP_MIN, STEP_MAX = 1e-12, 3e-12
RETRY_SHARE = 2 / 3
STAGES = ["p0", "p1", "p2", "p3", "p4"]

# loads: the output buffer drives 50 fF; the EBRM prescaler drives ten flip-flop and one
# clock-gate pins on Q and one clock gate on QB; the count prescaler one flip-flop pin.
# Pin capacitances are from the kit's SLVT Liberty at TT.
LOADS = {"clkout": "50f", "ck": "7.3f", "ckb": "2.36f", "ckc": "0.49f"}


class RingError(RuntimeError):
    pass


def frequency(t, v, vdd, start=START, periods=PERIODS):
    """Frequency of V from its rising edges after START.

    The wave must swing rail to rail and hold its period within 3%,
    so a dying, common-mode or harmonic start is not taken for a clean one.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = edge_times(t, v, vdd / 2)
    edges = edges[edges >= start]
    if edges.size < periods + 1:
        raise MeasureError(f"{edges.size} rising edges after {start:g} s, {periods + 1} needed")
    window = (t >= edges[0]) & (t <= edges[-1])
    if v[window].min() > 0.1 * vdd or v[window].max() < 0.9 * vdd:
        raise MeasureError("output does not swing rail to rail")
    periods_seen = np.diff(edges)
    if periods_seen.std() > 0.03 * periods_seen.mean():
        raise MeasureError("period varies by more than 3%")
    return (edges.size - 1) / (edges[-1] - edges[0])


def settling(t, v, vdd, start=START):
    """Relative change of frequency from the first to the second half of the window after START."""
    edges = edge_times(t, v, vdd / 2)
    edges = edges[edges >= start]
    if edges.size < 7:
        raise MeasureError(f"{edges.size} rising edges after {start:g} s, 7 needed")
    half = edges.size // 2
    first = mean_frequency(edges[: half + 1], edges[0], edges[half])
    second = mean_frequency(edges[half:], edges[half], edges[-1])
    return second / first - 1


def complementary(t, p, n, vdd, start=START):
    """P and N must be in antiphase: a common-mode ring fails here."""
    rise = edge_times(t, p, vdd / 2)
    fall = edge_times(t, n, vdd / 2, rising=False)
    rise = rise[rise >= start]
    fall = fall[fall >= start]
    if rise.size < 2 or fall.size < 2:
        raise MeasureError("too few edges to compare P and N")
    period = np.mean(np.diff(rise))
    # a rise within half a period of either end has its partner outside the run
    rise = rise[(rise >= fall[0] - period / 2) & (rise <= fall[-1] + period / 2)]
    skew = np.array([np.min(np.abs(fall - r)) for r in rise])
    if np.max(skew) > 0.15 * period:
        raise MeasureError(f"P and N are not complementary (skew {np.max(skew) * 1e12:.1f} ps)")
    return skew


def ring_delay(t, stages, vdd, start=START):
    """Sum of the stage delays around the ring, in periods.

    STAGES are the waveforms of one line, each stage driven by the one
    before and the first by the last. The delay of a stage runs from a rise
    at its input to the next fall at its output. A ring in its fundamental
    mode gives half a period however its stages share it; the third mode
    gives one and a half. Edges are taken at the middle of each stage's own
    swing, since the ring's low level is the tail's and not VSS.
    """
    if len(stages) < 3:
        raise MeasureError("fewer than three stages")
    t = np.asarray(t, dtype=float)
    late = t >= start
    if late.sum() < 2:
        raise MeasureError("no waveform after the start")
    middles = [0.5 * (np.max(v[late]) + np.min(v[late])) for v in map(np.asarray, stages)]
    rises = [edge_times(t, v, m) for v, m in zip(stages, middles)]
    falls = [edge_times(t, v, m, rising=False) for v, m in zip(stages, middles)]
    first = rises[0][rises[0] >= start]
    if first.size < 3:
        raise MeasureError("too few edges to time the stages")
    period = np.median(np.diff(first))
    total = 0.0
    for k in range(len(stages)):
        rise = rises[k - 1][rises[k - 1] >= start]
        fall = falls[k]
        delays = [fall[fall > r][0] - r for r in rise if np.any(fall > r)]
        if not delays:
            raise MeasureError(f"stage {k} does not follow its input")
        total += float(np.median(delays))
    ratio = total / period
    if not 0.35 < ratio < 0.65:
        raise MeasureError(f"stages add up to {ratio:.2f} of a period, not the fundamental mode")
    return ratio


def loads():
    """The ring's next stages and wire loads on P, N and VCTRL, as in the core."""
    lumped = "".join(f"Cl_{net} {net} 0 {value}\n" for net, value in LOADS.items())
    wires = "".join(f"Cw_{net} {net} 0 {{cwire}}\n" for net in
                    ("p", "n", "vctrl", "clkout", "ck", "ckb", "ckc", "ckcb"))
    return ("xout p n clkout VDD 0 outbuf\n"
            "xtspc p n ck ckb VDD 0 tspc\n"
            "xtspc_count p n ckc ckcb VDD 0 tspc\n" + lumped + wires)


def band_bits(band):
    """BAND on the ring's band inputs, each through a kit inverter."""
    return "".join(held(f"band{i}", band >> i & 1) for i in range(5))


def start_state(band, vdd, start="zero", instance="x1"):
    """Initial voltages of the band plates and, for a common-mode start, the ring's lines."""
    state = {f"{instance}.{node}": level for node, level in ring_netlist.plates(band, vdd).items()}
    state.update({f"{instance}.{node}": level for node, level in ring_nodes(start, vdd).items()})
    return state


def ring_nodes(start, vdd):
    """Initial ring node voltages of a start: 'zero', or 'common' with P and N lines equal."""
    if start == "zero":
        return {}
    if start == "common":
        return {f"{side}{k}": vdd if k % 2 else 0.0 for side in "pn" for k in range(5)}
    raise ValueError(f"unknown start {start}")


def deck(includes, band, vctrl, stop, step, start, vdd, wave, preset=None):
    state = start_state(band, vdd, start)
    state["vctrl"] = vctrl if preset is None else preset
    initial = " ".join(f"v({node})={level:.4g}" for node, level in state.items())
    return f"""* ring band {band} at {vctrl} V, {start} start
{includes}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vring vring 0 {{vdd}}
Vfilter icp 0 {vctrl}
{band_bits(band)}xlf icp preset vctrl 0 lf
X1 vctrl band4 band3 band2 band1 band0 p n vring 0 ring
{loads()}.ic {initial}
{spice.transient_options()}
.tran {step * 1e12:.3f}p {stop * 1e9:.4f}n 0 {step * 1e12:.3f}p uic
.control
run
wrdata {wave} v(p) v(n) i(Vring) v(vctrl) v(x1.p0) v(x1.p1) v(x1.p2) v(x1.p3) v(x1.p4)
echo DECK_DONE
.endc
.end
"""


def guess(band, vdd):
    """Rough frequency of BAND at 0.35 V, for the run length and step."""
    return 5.6e9 * 0.968 ** band * (vdd / 0.7) ** 4


def simulate(includes, band, vctrl, folder, vdd, start, stop=None, f_guess=None, preset=None, tag=""):
    """Run one band in a folder of its own and return its waveform.

    The step is a 64th of a period. A run that ends too early is repeated
    long enough, one whose step proves too coarse is repeated finer, and one
    that aborts is repeated at two thirds of the step. PRESET is VCTRL's initial
    voltage when it differs from VCTRL, the filter's input.
    """
    name = f"ring_{start}_{band}_{vctrl:.3f}{tag}"
    folder = spice.spiceinit(Path(folder) / name)
    cells = spice.bench_cells(folder, ["INVx1"])
    f = f_guess or guess(band, vdd)
    step = float(np.clip(1 / (STEPS_PER_PERIOD * f), STEP_MIN, STEP_MAX))
    length = stop or START + (PERIODS + 2) / f
    for attempt in range(4):
        try:
            spice.run(name, deck(includes + cells, band, vctrl, length, step, start, vdd, "wave.data", preset),
                      folder)
        except spice.SimulationError:
            # the kit's models abort now and then at a large step: at ff nearly every run of the
            # CI run of commit 848dff9 was repeated at half its first step (2.3 to 3 ps), and band
            # 10 at 0.2 V aborted within 0.3 ns at 2.5 and 3 ps but ran whole at 2 ps, so the retry
            # takes two thirds of the step, where half took a third more points
            if attempt == 3 or step <= STEP_MIN:
                raise
            step = max(STEP_MIN, step * RETRY_SHARE)
            continue
        wave = spice.read_wrdata(folder / "wave.data", ["p", "n", "i", "vctrl"] + STAGES)
        edges = edge_times(wave["time"], wave["p"], vdd / 2)
        edges = edges[edges >= START]
        if edges.size < 2:
            return wave
        seen = (edges.size - 1) / (edges[-1] - edges[0])
        coarse = step * seen * STEPS_PER_PERIOD > 1.3 and step > STEP_MIN
        short = stop is None and edges.size < PERIODS + 1
        if not (coarse or short):
            return wave
        if coarse:
            step = float(np.clip(1 / (STEPS_PER_PERIOD * seen), STEP_MIN, STEP_MAX))
        if short:
            length = START + (PERIODS + 2) / seen
    raise spice.SimulationError(f"band {band} at {vctrl} V did not run to a measurable end")


def check(wave, vdd):
    """Frequency, power, settling and largest P to N skew (in periods) of a run that must
    oscillate differentially."""
    t = wave["time"]
    f = frequency(t, wave["p"], vdd)
    skew = complementary(t, wave["p"], wave["n"], vdd)
    ring_delay(t, [wave[node] for node in STAGES], vdd)
    keep = t >= START
    power = -vdd * np.trapezoid(wave["i"][keep], t[keep]) / (t[keep][-1] - t[keep][0])
    return f, power, settling(t, wave["p"], vdd), float(np.max(skew) * f)


def measure(includes, band, vctrl, folder, vdd, start="zero", f_guess=None):
    """Frequency (Hz) and supply power (W) of one band at one VCTRL.

    INCLUDES are the header and netlist .include lines (spice.standalone
    or spice.includes) and must hold ring, tspc, outbuf and lf; FOLDER is the
    run folder, VDD the corner's supply. The power is that of the ring and
    its restorers.
    """
    f, power = check(simulate(includes, band, vctrl, folder, vdd, start, f_guess=f_guess), vdd)[:2]
    return f, power


# The tuning curve bends between 0.2 and 0.5 V: quadratics through 0.2, 0.35 and 0.5 V alone missed
# the local gain near the middle by up to 17%, and a spline through these five points follows it
# within 3.2% from 0.23 to 0.47 V.
RING_VCTRL = (0.2, 0.3, 0.35, 0.4, 0.5)

# ring staircase (s)
RING_START = 1.5e-9
RING_SETTLE = 0.3e-9
RING_PERIODS = 2
RING_FIRST_GUESS = 4e9
RING_GUESS_FACTOR = 0.75
# a collapsed step is run again finer; 3 ps, at half the CPU time, read the table 0.06 to 0.12%
# low and moved the logic's band choices at ss
RING_STEPS = ("2p", "1p")
RING_EDGE = 50e-12


def staircase(plateau, volts=RING_VCTRL):
    """PWL points of VCTRL over VOLTS and the (start, stop) of each plateau's measurement."""
    points = [(0.0, volts[0])]
    windows = []
    start = RING_START
    for k, vctrl in enumerate(volts):
        if k:
            points += [(start, volts[k - 1]), (start + RING_EDGE, vctrl)]
            start += RING_EDGE
        windows.append((start, start + plateau))
        start += plateau
    return points, windows


def ring_deck(includes, band, vdd, plateau, name, step, volts=RING_VCTRL):
    points, windows = staircase(plateau, volts)
    pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    initial = " ".join(f"v({node})={level:.4g}" for node, level in start_state(band, vdd).items())
    deck = f"""* ring band {band} over its control staircase, with its own loads
{includes}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vctrl vctrl 0 pwl({pwl})
{band_bits(band)}x1 vctrl band4 band3 band2 band1 band0 p n VDD 0 ring
{loads()}.ic {initial}
{spice.transient_options()}
.tran 1p {windows[-1][1]:.6e} 0 {step} uic
.control
run
wrdata {name}.data v(p)
echo DECK_DONE
.endc
.end
"""
    return deck, windows


def staircase_run(includes, band, vdd, plateau, name, folder, volts=RING_VCTRL):
    """Run BAND over the staircase of VOLTS, again at a finer step where the step collapses; the
    measurement windows and the step that ran."""
    for k, step in enumerate(RING_STEPS):
        deck, windows = ring_deck(includes, band, vdd, plateau, name, step, volts)
        try:
            spice.run(name, deck, folder)
            return windows, step
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or k == len(RING_STEPS) - 1:
                raise
            spice.note(f"ring band {band}: the time step collapsed at {step}s, run again at {RING_STEPS[k + 1]}s")


def ring_row(includes, band, vdd, folder, guess):
    """Frequency of BAND at every staircase voltage.

    GUESS (Hz) sets the plateau length; a plateau with too few periods is
    run again, longer, from the slowest frequency seen.
    """
    for _ in range(3):
        plateau = RING_SETTLE + (RING_PERIODS + 1.5) / guess
        name = f"ring_b{band}"
        windows, _ = staircase_run(includes, band, vdd, plateau, name, folder)
        wave = spice.read_wrdata(Path(folder) / f"{name}.data", ["p"])
        t, v = wave["time"], wave["p"]
        row, short = [], False
        for start, stop in windows:
            inside = (t >= start) & (t <= stop)
            edges = edge_times(t[inside], v[inside], vdd / 2)
            edges = edges[edges >= start + RING_SETTLE]
            if edges.size < RING_PERIODS + 1:
                short = True
                if edges.size >= 2:
                    guess = min(guess, (edges.size - 1) / (edges[-1] - edges[0]))
                else:
                    guess /= 3
                break
            row.append(ring_frequency(t[inside], v[inside], vdd, start + RING_SETTLE))
        if not short:
            return np.array(row)
        spice.note(f"ring band {band}: a plateau was short, run again for {guess / 1e9:.2f} GHz")
    raise MeasureError(f"band {band}: too few periods on a plateau after three runs")


def ring_table(includes, vdd, folder, pool):
    """Frequency of every band at RING_VCTRL.

    Higher codes are mostly slower, so a band's plateaus are sized from the
    band two codes below it, which always starts first. Sizing them from
    whichever band happened to be done made the table depend on the order
    in which the runs ended.
    """
    rows = []
    for band in range(BANDS):
        earlier = rows[band - 2] if band >= 2 else None
        rows.append(pool.submit(ring_band, includes, band, vdd, folder, earlier))
    return np.array([row.result() for row in rows])


def ring_band(includes, band, vdd, folder, earlier):
    guess = RING_FIRST_GUESS if earlier is None else RING_GUESS_FACTOR * earlier.result()[0]
    return ring_row(includes, band, vdd, folder, guess)


def ring_frequency(t, v, vdd, settle):
    """The ring bench's own frequency measurement over one plateau."""
    return frequency(t, v, vdd, start=settle, periods=RING_PERIODS)

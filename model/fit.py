"""Block measurements at one corner and the model's parameter file.

Under signoff it reads the corner from the environment and writes into the
run folder; with --corner it runs on its own into build/dev/fit/CORNER.
"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import cp as cp_bench
from benches import digital
from benches import ring as ring_bench
from dawrim import spice
from dawrim.measure import MeasureError, edge_times
from model.params import BANDS, CODES, ModelParameters

CELLS = ["pfd", "cp", "lf", "ring", "tspc", "cntdiv", "ebrm", "bias", "outbuf"]
# The tuning curve bends between 0.2 and 0.5 V, and quadratics through 0.2, 0.35 and 0.5 V alone
# missed the local gain near the middle by up to 17%.
RING_VCTRL = (0.2, 0.3, 0.35, 0.4, 0.5)
PUMP_VCTRL = (0.1, 0.2, 0.35, 0.5, 0.6)
# four ngspice runs at a time: a planted circuit fault reruns this bench at three corners at once,
# and twelve runs keep eight cores busy where nine left them idle a quarter of the time
WORKERS = 4

# ring staircase (s)
RING_START = 1.5e-9
RING_SETTLE = 0.3e-9
RING_PERIODS = 2
RING_FIRST_GUESS = 4e9
RING_GUESS_FACTOR = 0.75
RING_STEP = "2p"
RING_STEP_RETRY = "1p"
RING_EDGE = 50e-12


def note(text):
    print(text, file=sys.stderr, flush=True)


# filter values from the netlist

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip(), re.I)
    if not match:
        raise spice.SimulationError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def filter_values(netlist, params):
    """Resistors and capacitors of the lf subcircuit, evaluated with the corner's parameters."""
    body = re.search(r"^\.subckt\s+lf\b(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not body:
        raise spice.SimulationError("no lf subcircuit in the netlist")
    values = {}
    for line in body.group(1).splitlines():
        parts = line.split()
        if len(parts) < 4 or parts[0][0].upper() not in "RC" or parts[0].lower().startswith("cw"):
            continue
        value = 1.0
        for term in parts[3].strip("{}'").split("*"):
            term = term.strip()
            value *= params[term] if term in params else spice_number(term)
        values[parts[0].upper()] = (parts[1].lower(), parts[2].lower(), value)
    return values


def loop_filter(netlist, corner):
    """R1, C1, C2, R3, C3 and the preset's series resistance (0 when there is none)."""
    params = {k: corner[k] for k in ("rscale", "cscale", "cwire")}
    found = {"rpreset": 0.0}
    for name, (a, b, value) in filter_values(netlist, params).items():
        pins = {a, b}
        if name.startswith("R") and pins == {"icp", "c1"}:
            found["r1"] = value
        elif name.startswith("R") and pins == {"icp", "vctrl"}:
            found["r3"] = value
        elif name.startswith("R") and pins == {"preset", "c1"}:
            found["rpreset"] = value
        elif name.startswith("C") and "c1" in pins:
            found["c1"] = value
        elif name.startswith("C") and "icp" in pins:
            found["c2"] = value
        elif name.startswith("C") and "vctrl" in pins:
            found["c3"] = value
    missing = {"r1", "r3", "c1", "c2", "c3"} - set(found)
    if missing:
        raise spice.SimulationError(f"lf subcircuit lacks {sorted(missing)}")
    return found


# ring: every band over a staircase of control voltages

def staircase(plateau):
    """PWL points of VCTRL and the (start, stop) of each plateau's measurement."""
    points = [(0.0, RING_VCTRL[0])]
    windows = []
    start = RING_START
    for k, vctrl in enumerate(RING_VCTRL):
        if k:
            points += [(start, RING_VCTRL[k - 1]), (start + RING_EDGE, vctrl)]
            start += RING_EDGE
        windows.append((start, start + plateau))
        start += plateau
    return points, windows


def ring_deck(includes, band, vdd, plateau, name, step=RING_STEP):
    points, windows = staircase(plateau)
    pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    initial = " ".join(f"v({node})={level:.4g}" for node, level in ring_bench.start_state(band, vdd).items())
    deck = f"""* ring band {band} over its control staircase, with its own loads
{includes}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vctrl vctrl 0 pwl({pwl})
{ring_bench.band_bits(band)}x1 vctrl band4 band3 band2 band1 band0 p n VDD 0 ring
{ring_bench.loads()}.ic {initial}
.option method=trap
.tran 1p {windows[-1][1]:.6e} 0 {step} uic
.control
run
wrdata {name}.data v(p)
echo DECK_DONE
.endc
.end
"""
    return deck, windows


def ring_row(includes, band, vdd, folder, guess):
    """Frequency of BAND at every staircase voltage.

    GUESS (Hz) sets the plateau length; a plateau with too few periods is
    run again, longer, from the slowest frequency seen.
    """
    for _ in range(3):
        plateau = RING_SETTLE + (RING_PERIODS + 1.5) / guess
        name = f"ring_b{band}"
        deck, windows = ring_deck(includes, band, vdd, plateau, name)
        try:
            spice.run(name, deck, folder)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            note(f"ring band {band}: the time step collapsed, run again with a {RING_STEP_RETRY}s step")
            deck, windows = ring_deck(includes, band, vdd, plateau, name, RING_STEP_RETRY)
            spice.run(name, deck, folder)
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
        note(f"ring band {band}: a plateau was short, run again for {guess / 1e9:.2f} GHz")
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
    return ring_bench.frequency(t, v, vdd, start=settle, periods=RING_PERIODS)


# detector

def pfd_reset(includes, folder, vdd):
    """The detector bench's reset pulse, in seconds."""
    figures = dict(digital.bench_pfd(folder, includes + spice.bench_cells(folder, ["INVx1"]), vdd))
    return figures["pfd_reset_ps"] * 1e-12


# the fit

def fit(folder, includes, corner, netlist):
    """Measure every block and return the model's parameters."""
    folder = Path(folder)
    vdd = corner["vdd"]
    lf = loop_filter(netlist, corner)
    with ThreadPoolExecutor(WORKERS) as pool:
        pump = pool.submit(cp_bench.trim_currents, includes, spice.spiceinit(folder / "pump"), vdd,
                           PUMP_VCTRL, range(CODES), 1)
        preset = pool.submit(cp_bench.preset_taps, includes, spice.spiceinit(folder / "preset"), vdd)
        detector = pool.submit(pfd_reset, includes, spice.spiceinit(folder / "pfd"), vdd)
        ring_folder = spice.spiceinit(folder / "ring")
        ring = ring_table(includes + spice.bench_cells(ring_folder, ["INVx1"]), vdd, ring_folder, pool)
        up, down = pump.result()
        taps, resistances = preset.result()
        reset = detector.result()
    return ModelParameters(
        vdd=vdd, pfd_reset=reset, r1=lf["r1"], c1=lf["c1"], c2=lf["c2"], r3=lf["r3"], c3=lf["c3"],
        preset_tap=taps, preset_resistance=[r + lf["rpreset"] for r in resistances],
        ring_vctrl=RING_VCTRL, ring=ring, pump_vctrl=PUMP_VCTRL, pump_up=up, pump_dn=down)


def main():
    parser = argparse.ArgumentParser(description="Fit the real-number model at one corner.")
    parser.add_argument("--corner", help="run on its own at this corner")
    parser.add_argument("--out", help="parameter file to write, with a header naming this command "
                                      "(needs --corner)")
    args = parser.parse_args()
    if args.out and not args.corner:
        parser.error("--out needs --corner")

    folder, includes = spice.bench_folder("fit", args.corner, CELLS)
    corner = spice.corner()
    netlist = Path(spice.env("SIGNOFF_NETLIST")).read_text()

    started = time.time()
    params = fit(folder, includes, corner, netlist)
    if args.out:
        command = f"build/venv/bin/python -m model.fit --corner {args.corner} --out {args.out}"
        path = params.write(args.out, [f"Generated by the model fit at the {args.corner} corner; do not edit.",
                                       f"Regenerate with: {command}"])
    else:
        path = params.write(folder / "model_parameters.txt")
    note(f"fit at {corner['name']}: {time.time() - started:.0f} s wall, {spice.cpu_seconds():.0f} s CPU, "
         f"parameters in {path}")

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Charge pump, bias and preset decks, and the currents and taps read from them."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dawrim import spice
from dawrim.measure import MeasureError
from dawrim.stimulus import driven

CODES = tuple(range(16))
LEVELS = (0.20, 0.35, 0.50)
NOMINAL_CODE = 8
NOMINAL_LEVEL = 0.35
WORKERS = 2
TEST_CURRENT = 2e-6

# OSDI devices that carry no current get no gmin at -40 C, and the
# operating point then fails at random codes. 10 GOhm on every node
# removes that and moves the figures by picoamps. These decks leave out
# the transient solver default, because the noise estimate runs .noise
# through them and KLU breaks .noise on this kit.
OPTIONS = ".option rshunt=1e10\n"


def ideal_ratio(code):
    return 2.0 ** ((2 * code - 15) / 15)


def thevenin(v_open, v_loaded, current):
    """Output resistance from the drop that a test current pulled from the node causes."""
    if current == 0:
        raise MeasureError("test current is zero")
    resistance = (v_open - v_loaded) / current
    if not resistance > 0:
        raise MeasureError(f"output does not drop under load: {resistance:g} ohm")
    return resistance


def control_sources(vdd, code, preset_en=0, preset_sel=1, enable=1, up=0, down=0, sources=None):
    """Every control input through two kit inverters.

    Inputs hold DC levels that a deck can alter, except those given a
    source text in SOURCES.
    """
    levels = {"EN": enable, "PRESET_EN": preset_en, "PRESET_SEL1": preset_sel >> 1,
              "PRESET_SEL0": preset_sel & 1, "UP": up, "UPB": 1 - up, "DN": down, "DNB": 1 - down}
    levels.update({f"TRIM{k}": (code >> k) & 1 for k in range(4)})
    sources = sources or {}
    return "".join(driven(name.lower(), sources.get(name, f"dc {vdd * bit}"), name)
                   for name, bit in levels.items())


def alter(name, bit, vdd):
    return f"alter V{name.lower()} dc={vdd * bit}"


def deck(title, includes, vdd, body, control):
    return (f"* {title}\n{includes}{OPTIONS}"
            f"Vdd VDD 0 {vdd}\nVss VSS 0 0\n{body}"
            f".control\n{control}\necho DECK_DONE\n.endc\n.end\n")


CORE = ("xbias EN IREFB PRESET_EN PRESET_SEL1 PRESET_SEL0 PRESET VDD VSS bias\n"
        "Vmeter IREFC IREFB 0\n"
        "xcp UP UPB DN DNB TRIM3 TRIM2 TRIM1 TRIM0 IREFC ICP VDD VSS cp\n")


def pump_deck(includes, vdd, code, levels):
    """Up current with UP on, down current with DN on, at each control voltage, ICP held."""
    lines = []
    for k, level in enumerate(levels):
        lines += [f"alter Vicp dc={level}",
                  alter("UP", 1, vdd), alter("UPB", 0, vdd), alter("DN", 0, vdd), alter("DNB", 1, vdd),
                  "op", f"let up{k} = i(Vicp)", f'echo "up{k} = $&up{k}"',
                  f"let iref{k} = i(Vmeter)", f'echo "iref{k} = $&iref{k}"',
                  alter("UP", 0, vdd), alter("UPB", 1, vdd), alter("DN", 1, vdd), alter("DNB", 0, vdd),
                  "op", f"let dn{k} = -i(Vicp)", f'echo "dn{k} = $&dn{k}"']
    body = control_sources(vdd, code) + CORE + "Rpreset PRESET VSS 1meg\nVicp ICP 0 0.35\n"
    return deck(f"pump currents, code {code}", includes, vdd, body, "\n".join(lines))


def run_pump(includes, folder, vdd, code, levels):
    log = spice.run("pump", pump_deck(includes, vdd, code, levels), folder)
    up = [spice.measured(log, f"up{k}") for k in range(len(levels))]
    down = [spice.measured(log, f"dn{k}") for k in range(len(levels))]
    iref = [spice.measured(log, f"iref{k}") for k in range(len(levels))]
    return up, down, iref


def pump_table(includes, folder, vdd, levels, codes, workers=WORKERS):
    """Up, down and reference currents (A) as arrays [code, level]."""
    folder = spice.spiceinit(Path(folder))
    includes = includes + spice.bench_cells(folder, ["INVx1"])

    def one(code):
        return run_pump(includes, Path(folder) / f"pump_c{code}", vdd, code, levels)

    with ThreadPoolExecutor(workers) as pool:
        rows = list(pool.map(one, codes))
    up, down, iref = (np.array([row[k] for row in rows]) for k in range(3))
    return up, down, iref


def trim_currents(includes, folder, vdd, vctrls, codes, workers=WORKERS):
    """Up and down currents (A) of every code at every control voltage, as arrays [code, vctrl]."""
    up, down, _ = pump_table(includes, folder, vdd, tuple(vctrls), tuple(codes), workers)
    return up, down


def operating_point(includes, folder, vdd, vctrl, code):
    """Node voltages of bias and pump with both switches off and the preset off, ICP at VCTRL.

    Keys are the nodes' names below the core (xcp.NODE, xbias.NODE).
    """
    folder = spice.spiceinit(Path(folder))
    includes = includes + spice.bench_cells(folder, ["INVx1"])
    body = (control_sources(vdd, code) +
            "xbias EN IREF PRESET_EN PRESET_SEL1 PRESET_SEL0 ICP VDD VSS bias\n"
            "xcp UP UPB DN DNB TRIM3 TRIM2 TRIM1 TRIM0 IREF ICP VDD VSS cp\n"
            f"Vicp ICP 0 {vctrl}\n")
    log = spice.run("state", deck("pump and bias state", includes, vdd, body, "op\nprint all"), folder)
    state = {name: float(value)
             for name, value in re.findall(r"^(x(?:cp|bias)\.\w+) = ([-+0-9.eE]+)$", log, re.M)}
    if not any(k.startswith("xcp.") for k in state) or not any(k.startswith("xbias.") for k in state):
        raise spice.SimulationError("no pump or bias node in the operating point")
    return state


def preset_deck(includes, vdd):
    lines = []
    for sel in range(4):
        lines += [alter("PRESET_SEL1", sel >> 1, vdd), alter("PRESET_SEL0", sel & 1, vdd),
                  "alter Itest dc=0", "op", f'echo "tap{sel} = $&v(PRESET)"',
                  f"alter Itest dc={TEST_CURRENT}", "op", f'echo "loaded{sel} = $&v(PRESET)"']
    body = (control_sources(vdd, NOMINAL_CODE, preset_en=1) + CORE +
            "Vicp ICP 0 0.35\nxlf ICPF PRESET VCTRL VSS lf\nItest PRESET 0 dc 0\n")
    return deck("preset taps", includes, vdd, body, "\n".join(lines))


def preset_taps(includes, folder, vdd):
    """Tap voltage and output resistance of each PRESET_SEL code 0 to 3, as two lists."""
    folder = spice.spiceinit(Path(folder))
    includes = includes + spice.bench_cells(folder, ["INVx1"])
    log = spice.run("taps", preset_deck(includes, vdd), folder)
    taps = [spice.measured(log, f"tap{sel}") for sel in range(4)]
    loaded = [spice.measured(log, f"loaded{sel}") for sel in range(4)]
    return taps, [thevenin(a, b, TEST_CURRENT) for a, b in zip(taps, loaded)]


PUMP_VCTRL = (0.1, 0.2, 0.35, 0.5, 0.6)

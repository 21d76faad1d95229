"""Loop filter values read from the netlist at a corner's spread."""

import re

from dawrim import spice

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

"""Run ngspice decks inside a signoff run folder and read their results."""

import argparse
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# every block of the core, as the benches that run the whole core list them
CORE_CELLS = ["pfd", "cp", "lf", "ring", "tspc", "cntdiv", "ebrm", "bias", "outbuf"]
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"


class SimulationError(RuntimeError):
    pass


def note(text):
    """A bench's progress line, on standard error so that signoff reads figures alone."""
    print(text, file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def corner():
    """Corner values that signoff sets for a command bench."""
    return {
        "name": env("SIGNOFF_CORNER"),
        "process": env("SIGNOFF_PROCESS"),
        "vdd": float(env("SIGNOFF_VDD")),
        "temp": float(env("SIGNOFF_TEMP")),
        "rscale": float(env("SIGNOFF_RSCALE")),
        "cscale": float(env("SIGNOFF_CSCALE")),
        "cwire": float(env("SIGNOFF_CWIRE")),
    }


def spiceinit(path):
    # one thread a run, and the kit's devices through OSDI
    path.mkdir(parents=True, exist_ok=True)
    text = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n" f"osdi {OSDI}\n"
    target = path / ".spiceinit"
    # Runs share folders, and an ngspice that read the file while another run rewrote it
    # started without the kit's models; the file is written once, whole, by a rename.
    if not target.is_file() or target.read_text() != text:
        part = path / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        part.write_text(text)
        os.replace(part, target)
    return path


def workdir():
    return spiceinit(Path(env("SIGNOFF_DIR")))


def includes():
    return f".include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"


def block_bench(name, cells, figures):
    """A command bench of one block group: FIGURES(folder, includes, corner) gives (name, value)
    pairs, printed with the bench's CPU time. With --corner it runs on its own into build/dev/NAME/."""
    from dawrim.measure import MeasureError

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner, into build/dev/NAME/CORNER")
    args = parser.parse_args()
    try:
        folder, inc = bench_folder(name, args.corner, cells)
        for label, value in figures(spiceinit(folder / name), inc, corner()):
            figure(label, value)
    except (MeasureError, SimulationError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    figure("cpu_s", cpu_seconds())


def bench_folder(name, corner_name, cells):
    """Run folder and includes: signoff's, or with CORNER_NAME a standalone build/dev/NAME/CORNER."""
    if corner_name:
        folder = ROOT / "build/dev" / name / corner_name
        return folder, standalone(folder, corner_name, cells)
    return workdir(), includes()


# Transient decks step by the trapezoidal rule on the KLU solver. A deck that runs .noise must
# keep ngspice's default solver, because KLU breaks .noise on this kit.
SOLVER = ("method=trap", "klu")


def transient_options(*extra, control=False):
    """The option line of a transient deck: the solver default and then the deck's own EXTRA
    options. With CONTROL it is the option command of a .control block."""
    words = " ".join([*SOLVER, *(word for word in extra if word)])
    return f"{'option' if control else '.option'} {words}"


def run(name, deck, folder=None):
    """Write DECK as NAME.sp, run it in batch mode and return its log.

    The kit's models can abort a transient with exit code 0, so the log
    must carry the deck's own end marker as well.
    """
    folder = spiceinit(Path(folder)) if folder else workdir()
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    if "echo DECK_DONE" not in deck:
        raise SimulationError(f"deck {name} has no end marker")
    path.write_text(deck)
    with open(log, "w") as out:
        status = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT
        ).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "DECK_DONE" not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise SimulationError(f"ngspice run {name} did not finish (exit {status}):\n{tail}")
    for bad in ("simulation(s) aborted", "Timestep too small", "timestep too small",
                "Transient op failed", "could not be simulated"):
        if bad in text:
            raise SimulationError(f"ngspice run {name}: {bad}")
    return text


def read_wrdata(path, columns):
    """Read a wrdata file whose vectors share one time axis.

    wrdata writes a time column before every vector, so the file has
    2*len(columns) numbers a row.
    """
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"no waveform in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(
            f"{path}: {data.shape[1]} columns for {len(columns)} vectors"
        )
    out = {"time": data[:, 0]}
    for i, name in enumerate(columns):
        out[name] = data[:, 2 * i + 1]
    return out


def mismatched(netlist, cells, vtsigma, seed):
    """NETLIST with a threshold offset on every device of the subcircuits CELLS.

    Each device draws its own offset, of sigma VTSIGMA/sqrt(nfin), from a
    generator seeded with SEED, in the order of the netlist.
    """
    rng = np.random.default_rng(seed)
    out, inside, found = [], False, set()
    for line in netlist.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1] in cells
            if inside:
                found.add(words[1])
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("+"):
            raise SimulationError(f"continued line in a mismatched cell: {line}")
        elif inside and head.startswith("n"):
            code, mark, comment = line.partition("$")
            size = re.search(r"\bnfin=(\d+)\b", code, re.I)
            if not size or re.search(r"\bdelvtrand=", code, re.I):
                raise SimulationError(f"device without nfin, or with its own offset: {line}")
            offset = rng.normal(0.0, vtsigma / np.sqrt(int(size.group(1))))
            line = f"{code.rstrip()} delvtrand={offset:.6e}" + (f" {mark}{comment}" if mark else "")
        out.append(line)
    missing = set(cells) - found
    if missing:
        raise SimulationError(f"cells not in the netlist: {sorted(missing)}")
    return "\n".join(out) + "\n"


def unshared(netlist, cell):
    """NETLIST with a private copy of every subcircuit that CELL instantiates, and the copies' names.

    A device in a shared subcircuit would take one threshold offset for all
    its instances, so two flip-flops of one cell would match exactly. Each
    instance X of SUB inside CELL is pointed to a copy named SUB_X.
    """
    lines = netlist.splitlines()
    bodies, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1]
            bodies[current] = [line]
        elif current:
            bodies[current].append(line)
            if head == ".ends":
                current = None
    if cell not in bodies:
        raise SimulationError(f"cell {cell} is not in the netlist")

    out, copies, inside = [], {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("+"):
            raise SimulationError(f"continued line in {cell}: {line}")
        elif inside and head.startswith("x"):
            index = max(k for k, word in enumerate(words) if "=" not in word)
            sub = words[index]
            if sub in bodies:
                name = f"{sub}_{words[0]}"
                if name in bodies or name in copies:
                    raise SimulationError(f"subcircuit {name} exists already")
                copies[name] = sub
                words[index] = name
                line = " ".join(words)
        out.append(line)

    for name, sub in copies.items():
        body = bodies[sub]
        if any(row.split()[:1] and row.split()[0].lower().startswith("x") for row in body[1:]):
            raise SimulationError(f"subcircuit {sub} holds instances of its own")
        first = body[0].split()
        out += [" ".join([first[0], name] + first[2:])] + body[1:-1] + [".ends"]
    return "\n".join(out) + "\n", list(copies)


def read_raw(path):
    """Vectors of a real ASCII raw file that ngspice wrote, by name."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"no raw file {path}")
    head, found, body = path.read_text(errors="replace").partition("Values:\n")
    if not found:
        raise SimulationError(f"{path}: no Values section")
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line and not line[:1].isspace())
    if fields.get("Flags", "").strip() != "real":
        raise SimulationError(f"{path}: not a real ASCII raw file")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: no variable or point count") from None
    lines = head.splitlines()
    listed = lines[lines.index("Variables:") + 1:] if "Variables:" in lines else []
    names = [line.split()[1] for line in listed if len(line.split()) >= 2]
    words = body.split()
    if len(names) != count or len(words) != points * (count + 1):
        raise SimulationError(f"{path}: {len(names)} names and {len(words)} numbers for "
                              f"{count} vectors of {points} points")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SimulationError(f"{path}: points out of order")
    return {name: table[:, i + 1] for i, name in enumerate(names)}


def node_state(raw, at, prefix):
    """Voltages of the nodes whose names start with PREFIX, at the stored point AT (s).

    Device-internal nodes (names holding #) are left out: they cannot take an
    initial condition, and the operating point solves them from the rest.
    """
    time = raw.get("time")
    if time is None or time.size == 0:
        raise SimulationError("raw data without a time vector")
    index = int(np.argmin(np.abs(time - at)))
    if abs(time[index] - at) > 1e-13:
        raise SimulationError(f"no stored point at {at:g} s")
    state = {}
    for name, values in raw.items():
        if name.startswith("v(") and name.endswith(")"):
            node = name[2:-1]
            if node.startswith(prefix) and "#" not in node:
                state[node] = float(values[index])
    if not state:
        raise SimulationError(f"no node under {prefix} in the raw data")
    return state


def measured(log, name):
    """Value of a .meas or print line 'name = value' in an ngspice log."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise SimulationError(f"no value for {name} in the log")
    return float(match.group(1))


def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def commit():
    """The tree's commit as git describes it, marked dirty when it has changes."""
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit"


def figure(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}")
    sys.stdout.flush()


# decks outside signoff: the project's tests and make targets

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
KIT_CELLS = KIT / "netlist/asap7sc7p5t_28_SL.sp"
LIMITS = ROOT / "signoff/dawrim.limits.toml"


def corners():
    import tomllib

    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def kit_subckts(names):
    """Kit cell subcircuits, their parasitic nets included, with N device names."""
    wanted = set(names)
    blocks, current, keep = [], [], False
    for line in KIT_CELLS.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            name = line.split()[1]
            keep = name in wanted or name.split("%")[0].removeprefix("PM_") in wanted
            current = []
        if keep:
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            current.append(line)
            if line.lower().startswith(".ends"):
                blocks.append("\n".join(current))
                keep = False
    found = {b.split()[1] for b in blocks}
    missing = wanted - found
    if missing:
        raise SimulationError(f"kit cells not found: {sorted(missing)}")
    return "\n".join(blocks) + "\n"


def bench_cells(folder, names):
    """Kit cells for a bench's own drivers, renamed CELL_tb, as an include line.

    The renamed copies never clash with what a block uses or with what
    signoff puts in the netlist.
    """
    text = kit_subckts([f"{name}_ASAP7_75t_SL" for name in names])
    for name in names:
        text = text.replace(f"{name}_ASAP7_75t_SL", f"{name}_tb")
    path = Path(folder) / "bench_cells.spice"
    path.write_text(text)
    return f".include {path}\n"


def standalone(folder, corner_name, cells, extra=None):
    """Header and netlist for a deck run outside signoff; returns includes."""
    folder = spiceinit(Path(folder))
    spec = corners()[corner_name]
    params = dict(spec["params"], vdd=spec["vdd"])
    params.update(extra or {})
    header = [
        f"* {corner_name}",
        f".include {KIT / 'models/ngspice'}/7nm_{spec['process'].upper()}.pm",
        f".temp {spec['temp']}",
    ] + [f".param {k}={v}" for k, v in params.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")

    text = "".join((ROOT / "blocks" / f"{c}.sp").read_text() for c in cells)
    used = set(re.findall(r"\b(\w+_ASAP7_75t_SL)\b", text))
    (folder / "cells.spice").write_text(text + (kit_subckts(used) if used else ""))
    os.environ.update(
        SIGNOFF_HEADER=str(folder / "header.spice"),
        SIGNOFF_NETLIST=str(folder / "cells.spice"),
        SIGNOFF_DIR=str(folder),
        SIGNOFF_CORNER=corner_name,
        SIGNOFF_PROCESS=spec["process"],
        SIGNOFF_VDD=str(spec["vdd"]),
        SIGNOFF_TEMP=str(spec["temp"]),
        **{f"SIGNOFF_{k.upper()}": str(v) for k, v in spec["params"].items()},
    )
    return includes()

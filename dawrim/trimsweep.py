"""Pump trim of the control logic over the quantization interval of its band counts, judged by the
bandwidth and peaking of the linear loop at the band and code that the RTL chose."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

import numpy as np

from model.figures import setting_loop, target_frequency
from model.params import BANDS, ModelParameters, ParameterError

CORNERS = ("tt", "ss", "ff")
S_WORD = 5
SWEEP = [*range(-19, -44, -1), *range(-42, -18)]
TOP = "pll_trim_sweep_tb"

# CNTCLK is the ring over 16. A band entry counts its edges over 256 REF cycles at the middle tap,
# a gain entry its whole periods over 2048 cycles from the low tap to the high one.
DIVIDE = 16
BAND_WINDOW = 1.024e-6
GAIN_WINDOW = 8.192e-6
BAND_LIMIT = 2047
GAIN_LIMIT = 1023
UNITY = 16384

# count phases in eighths of an edge; a case is described by its counts that read otherwise than at 1/2
EIGHTHS = 8
NOMINAL = 4
# bands nearest the target whose calibrated entries are stepped, besides the present band
NEAREST = 2
# refused cases printed for each corner
SHOWN = 10


class SweepError(RuntimeError):
    pass


def measured(count, phase):
    """Entry that a window reads for a count of COUNT edges whose first edge comes PHASE of an
    edge period after the window opens."""
    return math.floor(count + phase)


def readings(count):
    """Entries of COUNT over its quantization interval, each with the number of eighths that
    read it."""
    found = {}
    for k in range(EIGHTHS):
        value = measured(count, k / EIGHTHS)
        found[value] = found.get(value, 0) + 1
    return found


def nominal(count):
    return measured(count, NOMINAL / EIGHTHS)


@dataclass
class Corner:
    name: str
    params: ModelParameters
    edges: list     # true band counts, edges
    gains: list     # gain entries, whole counts


def read_corner(name, path):
    """Band counts and gain entries of one committed parameter set."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    try:
        params = ModelParameters.read(path)
    except ParameterError as error:
        raise SweepError(str(error)) from None
    low, middle, high = params.preset_tap[:3]
    edges = [2 * params.ring_frequency(b, middle) / DIVIDE * BAND_WINDOW for b in range(BANDS)]
    gains = [round((params.ring_frequency(b, high) - params.ring_frequency(b, low)) / DIVIDE * GAIN_WINDOW)
             for b in range(BANDS)]
    if not all(0 < e < BAND_LIMIT for e in edges) or not all(0 < g <= GAIN_LIMIT for g in gains):
        raise SweepError(f"{path}: a band or gain count is outside its entry")
    return Corner(name, params, edges, gains)


# the RTL's answers

@dataclass(frozen=True)
class Pick:
    band: int
    tap: int
    out_of_reach: bool
    keep: bool


@dataclass(frozen=True)
class Trim:
    code: int
    out_of_range: bool


FIELDS = {"table": 1, "ratio": 1, "search": 4, "check": 4, "trim": 2}
RESULT = re.compile(r"(\d+) (table|ratio|search|check|trim)((?: \d+)*)")


def ctrl_parameters(files):
    """KVN_NOMINAL and TRIM_TOLERANCE_PCT as pll_ctrl sets them for its trim."""
    ctrl = [Path(f) for f in files if Path(f).name == "pll_ctrl.sv"]
    if len(ctrl) != 1:
        raise SweepError("the sources hold no single pll_ctrl.sv")
    text = ctrl[0].read_text()
    values = {}
    for name in ("KVN_NOMINAL", "TRIM_TOLERANCE_PCT"):
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise SweepError(f"pll_ctrl.sv sets {name} {len(found)} times")
        values[name] = int(found[0])
    return {"KVN_NOMINAL": values["KVN_NOMINAL"], "TOLERANCE_PCT": values["TRIM_TOLERANCE_PCT"]}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SweepError(f"{name} is not installed")
    return path


def stimulus_lines(operations):
    """Lines of a stimulus file for OPERATIONS, each operation numbered by its place, under the
    table it reads."""
    lines = []
    groups = {}
    for number, operation in enumerate(operations):
        if operation[0] == "ratio":
            lines.append(f"ratio {number} {operation[1]} {operation[2]}")
        else:
            groups.setdefault(operation[1], []).append((number, operation))
    for table_number, (table, members) in enumerate(groups.items(), len(operations)):
        lines.append(f"table {table_number} " + " ".join(str(v) for v in table))
        for number, (kind, _, *inputs) in members:
            lines.append(f"{kind} {number} " + " ".join(str(v) for v in inputs))
    return lines


def parse_results(text, operations):
    """Answers of the testbench to OPERATIONS, in their order, and the curve of each table."""
    answers = {}
    curves = []
    closing = None
    for line in text.splitlines():
        if not line.strip() or "$finish called" in line:
            continue
        if line.startswith("cases "):
            closing = line
            continue
        found = RESULT.fullmatch(line.strip())
        if found is None:
            raise SweepError(f"the trim sweep testbench printed an unparsed line: {line!r}")
        number, kind, values = int(found[1]), found[2], [int(v) for v in found[3].split()]
        if len(values) != FIELDS[kind]:
            raise SweepError(f"unparsed line from the trim sweep testbench: {line!r}")
        if kind == "table":
            curves.append(values[0])
            continue
        if number >= len(operations) or operations[number][0] != kind or number in answers:
            raise SweepError(f"the trim sweep testbench answered a case it was not given: {line!r}")
        if kind == "ratio":
            answers[number] = values[0]
        elif kind == "trim":
            answers[number] = Trim(values[0], bool(values[1]))
        else:
            answers[number] = Pick(values[0], values[1], bool(values[2]), bool(values[3]))
    if len(answers) != len(operations):
        raise SweepError(f"the trim sweep testbench answered {len(answers)} of {len(operations)} cases")
    lines = len(operations) + len(curves)
    if closing != f"cases {lines}":
        raise SweepError(f"the trim sweep testbench closed with {closing!r} after {lines} lines")
    return [answers[k] for k in range(len(operations))], curves


class Simulator:
    """The testbench compiled once in Icarus, run on one stimulus file a round."""

    def __init__(self, folder, files, testbench):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / f"{TOP}.vvp"
        self.stimulus = self.folder / f"{TOP}_stimulus.txt"
        files = [Path(f) for f in files] + [Path(testbench)]
        for path in files:
            if not path.is_file():
                raise SweepError(f"{path} is missing")
        command = [tool("iverilog"), "-g2012", "-Wall", "-s", TOP, "-o", str(self.binary)]
        for key, value in ctrl_parameters(files).items():
            command.append(f"-P{TOP}.{key}={value}")
        build = subprocess.run(command + [str(f) for f in files], capture_output=True, text=True)
        if build.returncode != 0:
            raise SweepError(f"iverilog failed for {TOP}:\n{build.stderr[-3000:]}")
        self.answers = {}
        self.curves = {}
        self.rounds = 0

    def simulate(self, lines):
        """What the testbench printed for the stimulus LINES."""
        self.stimulus.write_text("\n".join(lines) + "\n")
        run = subprocess.run([tool("vvp"), "-n", str(self.binary), f"+stimulus={self.stimulus}"],
                             cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{TOP}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
            raise SweepError(f"{TOP} failed (exit {run.returncode}):\n{(run.stdout + run.stderr)[-3000:]}")
        errors = [line for line in run.stdout.splitlines() if line.startswith("error")]
        if errors:
            raise SweepError(f"{TOP} refused its stimulus: {errors[0]}")
        return run.stdout

    def run(self, operations):
        operations = [op for op in dict.fromkeys(operations) if op not in self.answers]
        if not operations:
            return
        answers, curves = parse_results(self.simulate(stimulus_lines(operations)), operations)
        self.answers.update(zip(operations, answers))
        tables = list(dict.fromkeys(op[1] for op in operations if op[0] != "ratio"))
        self.curves.update(zip(tables, curves))
        self.rounds += 1


# the sequence, replayed for each variant of the counts

# A write runs again from its start until it ends. A count it has not read yet splits its variant
# into the entries that count can read (Fork), and an answer the RTL has not given yet stops it
# until the next testbench run (Pending), which answers every stopped write at once.

class Fork(Exception):
    def __init__(self, name, count):
        super().__init__(name)
        self.name = name
        self.count = count


class Pending(Exception):
    def __init__(self, operation):
        super().__init__(operation[0])
        self.operation = operation


@dataclass
class Variant:
    values: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    weight: int = 1

    def split(self, name, count):
        return [Variant({**self.values, name: value}, {**self.counts, name: count}, self.weight * eighths)
                for value, eighths in readings(count).items()]

    def departed(self):
        return sum(value != nominal(self.counts[name]) for name, value in self.values.items())

    def departures(self):
        """The counts that read otherwise than at phase 1/2, in words."""
        words = []
        for name, value in sorted(self.values.items(), key=str):
            if value != nominal(self.counts[name]):
                what = f"band {name[1]} entry" if isinstance(name, tuple) else f"{name} count"
                words.append(f"{what} {value} for {self.counts[name]:.2f}")
        return ", ".join(words) or "every count as at phase 1/2"


@dataclass
class Outcome:
    band: int
    code: int = -1
    kept: bool = False
    refused: str = ""


class Trial:
    """One replay of a write for one variant: every count the write reads comes from the variant,
    and every answer from the RTL's answers so far."""

    def __init__(self, corner, variant, answers, concerned):
        self.corner = corner
        self.variant = variant
        self.answers = answers
        self.concerned = concerned

    def count(self, name, edges):
        if name not in self.variant.values:
            raise Fork(name, edges)
        return self.variant.values[name]

    def entry(self, band):
        if band in self.concerned:
            return self.count(("calibration", band), self.corner.edges[band])
        return nominal(self.corner.edges[band])

    def table(self):
        return tuple(self.entry(b) for b in range(BANDS)) + tuple(self.corner.gains)

    def ask(self, *operation):
        if operation not in self.answers:
            raise Pending(operation)
        return self.answers[operation]

    # calibrated entry of BAND over a new count of it, the count named NAME
    def scale(self, band, name):
        return self.ask("ratio", self.entry(band), self.count(name, self.corner.edges[band]))

    def search(self, turns, scale):
        return self.ask("search", self.table(), turns, scale)

    def check(self, band, turns, scale):
        return self.ask("check", self.table(), band, turns, scale)

    def trim(self, band, turns, scale, kept=False):
        found = self.ask("trim", self.table(), band, turns, scale)
        if found.out_of_range:
            return Outcome(band, found.code, kept, "out of range at the trim")
        return Outcome(band, found.code, kept)


@dataclass(frozen=True)
class State:
    band: int
    mode: str       # cold, closed or halted


def settle(trial, turns, scale, fresh):
    """Search every band and trim the one found; a band other than FRESH, the one that set the
    scale, is measured again first (CONFIRM)."""
    found = trial.search(turns, scale)
    if found.out_of_reach:
        return Outcome(fresh if fresh is not None else found.band, refused="out of reach at the search")
    band = found.band
    if fresh is not None and band != fresh:
        scale = trial.scale(band, "confirm")
        if trial.check(band, turns, scale).out_of_reach:
            return Outcome(band, refused="out of reach at the confirm")
    return trial.trim(band, turns, scale)


def recover(trial, band, turns):
    """REMEASURE of BAND, which sets the scale, then the search."""
    return settle(trial, turns, trial.scale(band, "remeasure"), band)


def write(trial, state, turns):
    """One write from STATE. With the loop closed the present band is kept if the check passes,
    and trimmed with the scale last set by a count of that band."""
    if state.mode == "cold":
        return settle(trial, turns, UNITY, None)
    if state.mode == "closed":
        scale = trial.scale(state.band, "scale")
        if trial.check(state.band, turns, scale).keep:
            return trial.trim(state.band, turns, scale, kept=True)
    return recover(trial, state.band, turns)


def keep_at(trial, band, turns):
    """A write while BAND is in use, judged only where the check keeps the band. Whatever the
    history that left BAND in use, the write is kept or not by the band's own entries."""
    scale = trial.scale(band, "scale")
    if trial.check(band, turns, scale).keep:
        return trial.trim(band, turns, scale, kept=True)
    return None


@dataclass
class Job:
    corner: Corner
    family: str
    index: int
    sequence: object
    concerned: frozenset
    present: object = None
    finished: list = field(default_factory=list)


def concerned_bands(corner, turns, present=None):
    target = 64 * turns / S_WORD
    nearest = sorted(range(BANDS), key=lambda b: abs(corner.edges[b] - target))[:NEAREST]
    return frozenset(nearest + ([] if present is None else [present]))


def run_jobs(jobs, simulator):
    """Every variant of every job to its outcome, one testbench run for each round of answers."""
    work = [(job, Variant()) for job in jobs]
    while work:
        waiting, operations = [], []
        while work:
            job, variant = work.pop()
            trial = Trial(job.corner, variant, simulator.answers, job.concerned)
            try:
                outcome = job.sequence(trial)
            except Fork as fork:
                work += [(job, v) for v in variant.split(fork.name, fork.count)]
            except Pending as pending:
                operations.append(pending.operation)
                waiting.append((job, variant))
            else:
                job.finished.append((variant, outcome))
        if operations:
            simulator.run(operations)
        work = waiting


# the sweep

TURN = SWEEP.index(min(SWEEP))


@dataclass
class Extreme:
    value: float
    where: str


@dataclass
class Summary:
    corner: str
    curve: int
    writes: int
    recoveries: int
    kept_writes: int    # writes from every band once in use, to every R
    variants: int       # phase variants judged, in eighths of every count read
    entries: int        # distinct sets of entries among them
    low: Extreme        # bandwidth, Hz
    high: Extreme
    peaking: Extreme    # dB
    refused: list

    def lines(self):
        text = [f"trim sweep at {self.corner} (curve {self.curve}): {len(SWEEP)} settings, {self.writes} writes, "
                f"{self.recoveries} recoveries and {self.kept_writes} writes from every band once in use, "
                f"{self.variants} count phases in {self.entries} sets of entries judged, "
                f"{len(self.refused)} refused",
                f"  lowest bandwidth {self.low.value / 1e6:.3f} MHz: {self.low.where}",
                f"  highest bandwidth {self.high.value / 1e6:.3f} MHz: {self.high.where}",
                f"  highest peaking {self.peaking.value:.2f} dB: {self.peaking.where}"]
        return text + [f"  refused, {line}" for line in self.refused[:SHOWN]]


def setting_words(index, family="write"):
    if family == "kept write":
        return f"R = {SWEEP[index]}"
    return f"R = {SWEEP[index]} on the way {'down' if index <= TURN else 'up'}"


def sweep(folder, files, testbench, paths):
    """Summary of each corner of PATHS (corner name to parameter file) over the sweep.

    Each write starts from every state (band in use, loop closed or halted) that some phase
    variant of the write before it left, and each band left in use is also recovered after a lost
    lock. Every write and recovery is replayed for every phase of each count it reads: the
    calibrated entries of the present band and of the two bands nearest the target, the count
    that set the present scale, the remeasure and the confirm. Last, every band that was ever in
    use is given a write to every R, judged where the band is kept, since another order of writes
    can leave any of them in use at any target.
    """
    corners = [read_corner(name, path) for name, path in paths.items()]
    if not corners:
        raise SweepError("no parameter set to sweep")
    simulator = Simulator(folder, files, testbench)
    states = {c.name: {State(0, "cold")} for c in corners}
    finished = {c.name: [] for c in corners}
    used = {c.name: set() for c in corners}

    for index in range(len(SWEEP) + 1):
        jobs = []
        for corner in corners:
            for state in sorted(states[corner.name], key=lambda s: (s.mode, s.band)):
                if index < len(SWEEP):
                    turns = S_WORD + abs(SWEEP[index])
                    present = None if state.mode == "cold" else state.band
                    jobs.append(Job(corner, "write", index, partial(write, state=state, turns=turns),
                                    concerned_bands(corner, turns, present), present))
                if index > 0 and state.mode == "closed":
                    turns = S_WORD + abs(SWEEP[index - 1])
                    jobs.append(Job(corner, "recovery", index - 1, partial(recover, band=state.band, turns=turns),
                                    concerned_bands(corner, turns, state.band), state.band))
        run_jobs(jobs, simulator)

        states = {c.name: set() for c in corners}
        for job in jobs:
            finished[job.corner.name].append(job)
            if job.family == "write":
                states[job.corner.name] |= {State(outcome.band, "halted" if outcome.refused else "closed")
                                            for _, outcome in job.finished}
        for corner in corners:
            used[corner.name] |= {s.band for s in states[corner.name] if s.mode == "closed"}

    jobs = []
    for corner in corners:
        for band in sorted(used[corner.name]):
            for index in range(TURN + 1):
                turns = S_WORD + abs(SWEEP[index])
                jobs.append(Job(corner, "kept write", index, partial(keep_at, band=band, turns=turns),
                                concerned_bands(corner, turns, band), band))
    run_jobs(jobs, simulator)
    for job in jobs:
        finished[job.corner.name].append(job)

    return [summarize(corner, finished[corner.name], simulator) for corner in corners]


def summarize(corner, jobs, simulator):
    judged = {}
    found, refused = [], []
    variants = entries = 0
    for job in jobs:
        for variant, outcome in job.finished:
            if outcome is None:
                continue
            variants += variant.weight
            entries += 1
            start = "" if job.present is None else f" from band {job.present}"
            where = (f"{job.family} of {setting_words(job.index, job.family)}{start} to band {outcome.band}"
                     f"{' (kept)' if outcome.kept else ''}, {variant.departures()}")
            if outcome.refused:
                refused.append(f"{outcome.refused}: {where}")
                continue
            r = SWEEP[job.index]
            key = (outcome.band, outcome.code, r)
            if key not in judged:
                judged[key] = judge(corner.params, *key)
            if judged[key] is None:
                refused.append(f"band {outcome.band} does not reach the target: {where}")
                continue
            bandwidth, peaking, vctrl = judged[key]
            found.append((bandwidth, peaking, variant.departed(), f"{where}; code {outcome.code} at {vctrl:.3f} V"))
    if not found:
        raise SweepError(f"no case of the trim sweep at {corner.name} was judged")

    # of equal cases, the one nearest phase 1/2 is named
    low = min(found, key=lambda x: (x[0], x[2]))
    high = max(found, key=lambda x: (x[0], -x[2]))
    peak = max(found, key=lambda x: (x[1], -x[2]))
    table = tuple(nominal(e) for e in corner.edges) + tuple(corner.gains)
    if table not in simulator.curves:
        raise SweepError(f"the tables of {corner.name} at phase 1/2 were never written")
    return Summary(corner.name, simulator.curves[table], sum(j.family == "write" for j in jobs),
                   sum(j.family == "recovery" for j in jobs), sum(j.family == "kept write" for j in jobs),
                   variants, entries,
                   Extreme(low[0], low[3]), Extreme(high[0], high[3]), Extreme(peak[1], peak[3]), refused)


def judge(params, band, code, r):
    """Bandwidth (Hz), peaking (dB) and control voltage of the linear loop at the rest voltage of
    the target on BAND, or None if the band does not reach it."""
    try:
        vctrl = params.rest_voltage(band, target_frequency(S_WORD, r))
    except ParameterError:
        return None
    bandwidth, peaking = setting_loop(params, band, code, S_WORD, r, vctrl).bandwidth()
    if not (np.isfinite(bandwidth) and np.isfinite(peaking)):
        raise SweepError(f"the loop of band {band}, code {code} at R = {r} has no bandwidth")
    return float(bandwidth), float(peaking), vctrl


def trim_figures(summaries):
    """Lowest and highest bandwidth (MHz) and highest peaking (dB) over SUMMARIES. A refused case
    leaves no loop to judge, so it reads as a bandwidth of zero."""
    low = min(0.0 if s.refused else s.low.value for s in summaries)
    return low / 1e6, max(s.high.value for s in summaries) / 1e6, max(s.peaking.value for s in summaries)

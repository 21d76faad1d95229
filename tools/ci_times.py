"""Wall and CPU time of every bench run of a sign-off, as the Markdown table of the README.

    python -m tools.ci_times build/signoff/dawrim > times.md

A run starts when the sign-off writes its header.spice and ends with the last line of its
command.log. CPU is the cpu_s that the bench printed, or the loop bench's sum of its parts.
Times are minutes from the first run's start.
"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")


class TimesError(RuntimeError):
    pass


def cpu_seconds(log):
    """CPU seconds a bench printed: cpu_s, or the loop bench's 'CPU seconds:' parts summed."""
    found = re.findall(r"^cpu_s = ([0-9.eE+-]+)$", log, re.M)
    if len(found) == 1:
        return float(found[0])
    parts = re.findall(r"^CPU seconds: (.*?);", log, re.M)
    if len(found) == 0 and len(parts) == 1:
        values = re.findall(r"[a-z]+ ([0-9.]+)", parts[0])
        if values:
            return sum(float(v) for v in values)
    raise TimesError("no single cpu_s or CPU seconds line")


def runs(folder):
    """(bench, corner, start, end, cpu) of every run under FOLDER/spec, start and end in epoch seconds."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec} is missing")
    found = []
    for run in sorted(spec.glob("*/*")):
        header, log = run / "header.spice", run / "command.log"
        if not (header.is_file() and log.is_file()):
            raise TimesError(f"{run} has no header.spice or command.log")
        try:
            cpu = cpu_seconds(log.read_text())
        except TimesError as error:
            raise TimesError(f"{log}: {error}") from None
        found.append((run.parent.name, run.name, header.stat().st_mtime, log.stat().st_mtime, cpu))
    if not found:
        raise TimesError(f"no bench run under {spec}")
    return found


def table(found):
    """Markdown rows: bench, then start and end minutes of each corner, then CPU seconds."""
    origin = min(start for _, _, start, _, _ in found)
    benches = {}
    for bench, corner, start, end, cpu in found:
        benches.setdefault(bench, {})[corner] = (start - origin, end - origin, cpu)
    order = sorted(benches, key=lambda name: min(v[0] for v in benches[name].values()))
    lines = ["| Bench | tt | ss | ff | CPU (s) |", "|---|---|---|---|---|"]
    for bench in order:
        runs_ = benches[bench]
        cells = [f"{runs_[c][0] / 60:.1f} to {runs_[c][1] / 60:.1f}" if c in runs_ else "" for c in CORNERS]
        cpu = ", ".join(f"{runs_[c][2]:.0f}" for c in CORNERS if c in runs_)
        lines.append(f"| `{bench}` | " + " | ".join(cells) + f" | {cpu} |")
    total = sum(cpu for *_, cpu in found)
    lines.append(f"| All runs | | | | {total:.0f} ({total / 60:.0f} minutes) |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(runs(argv[0])))
    except TimesError as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

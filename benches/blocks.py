"""Blocks bench: EBRM, detector, prescaler, dividers, pump, bias, preset and output buffer."""

import argparse
import sys

from benches import cp, digital, ebrm
from dawrim import spice
from dawrim.measure import MeasureError

CELLS = ["pfd", "cp", "lf", "ring", "tspc", "cntdiv", "ebrm", "bias", "outbuf"]

# each group runs at most two ngspice runs at a time, and the groups run in turn
GROUPS = {"pump": cp.figures, "digital": digital.figures, "ebrm": ebrm.figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner, into build/dev/blocks/")
    parser.add_argument("--only", action="append", choices=sorted(GROUPS), help="run this group alone")
    args = parser.parse_args(argv)

    folder, includes = spice.bench_folder("blocks", args.corner, CELLS)
    corner = spice.corner()

    for name in args.only or GROUPS:
        sub = spice.spiceinit(folder / name)
        for figure, value in GROUPS[name](sub, includes, corner):
            spice.figure(figure, value)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)

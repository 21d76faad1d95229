#!/usr/bin/env python3
"""Tuning curves of every band at tt for doc/plots/ring_tuning.png."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches import ring  # noqa: E402
from dawrim import spice  # noqa: E402

VCTRLS = (0.2, 0.35, 0.5)


def main():
    # a ring bench run folder at tt, by default the standalone one
    folder = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else spice.ROOT / "build/dev/ring/tt"
    includes = spice.standalone(folder, "tt", ring.CELLS)
    vdd = spice.corners()["tt"]["vdd"]

    # reuse the bench's 0.2 and 0.5 V runs when they are there
    saved = folder / "ring_bands.json"
    table = {}
    if saved.exists():
        for band, row in json.loads(saved.read_text()).items():
            for vctrl, values in row.items():
                table.setdefault(int(band), {})[float(vctrl)] = values[0]
    todo = [v for v in VCTRLS if any(v not in table.get(b, {}) for b in ring.BANDS)]
    for band, vctrl, value, error in ring.sweep(includes, folder, vdd, vctrls=todo) if todo else []:
        if error:
            sys.exit(f"band {band} at {vctrl} V: {error}")
        table.setdefault(band, {})[vctrl] = value[0]

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.cm.viridis([b / 31 for b in ring.BANDS])
    for band in ring.BANDS:
        f = [table[band][v] / 1e9 for v in VCTRLS]
        ax.plot(VCTRLS, f, marker=".", color=colours[band], linewidth=1)
    for target in (2.4, 4.8):
        ax.axhline(target, color="grey", linestyle=":", linewidth=0.8)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("Ring tuning, 32 bands, tt 0.70 V 25 °C", fontsize=10)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    out = spice.ROOT / "doc/plots/ring_tuning.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    main()

"""Lock transient plot from a loop run: control voltage and five-cycle mean phase error."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from dawrim.measure import sliding_means  # noqa: E402


def main(source, target):
    run = np.load(source)
    ref, error, model = run["ref"], run["error"], run["model"]
    kind = "behavioural oscillator and divider" if bool(run["behavioural"]) else "transistors"

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot(run["time"] * 1e9, run["vctrl"] * 1e3, lw=0.8)
    top.set_ylabel("VCTRL (mV)")
    top.set_title(f"Loop at {run['corner']}, 2.4 GHz, {kind}", fontsize=9)

    centres = ref[2:-2] * 1e9
    bottom.plot(centres, sliding_means(error, 5) * 1e12, lw=1.2, label="ngspice run")
    after = ~np.isnan(model)
    if after.sum() >= 5:
        bottom.plot(ref[after][2:-2] * 1e9, sliding_means(model[after], 5) * 1e12, "--", lw=1.0,
                    label="linear model")
    bottom.axvspan(float(run["hold_start"]) * 1e9, float(run["stop"]) * 1e9, color="0.9", label="hold window")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("5-cycle mean error (ps)")
    bottom.legend(fontsize=7, loc="lower right")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
        axis.tick_params(labelsize=8)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN.npz OUT.png")
    main(sys.argv[1], sys.argv[2])

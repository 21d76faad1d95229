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
    hold = (float(run["hold_start"]) * 1e9, float(run["stop"]) * 1e9)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    top.plot(run["time"] * 1e9, run["vctrl"] * 1e3, lw=0.6, label="transistors")
    top.plot(run["model_time"] * 1e9, run["model_vctrl"] * 1e3, lw=1.0, label="real-number model")
    top.set_ylabel("VCTRL (mV)")
    top.set_title(f"Loop at 2.4 GHz, transistors against the real-number model\n{run['run']}", fontsize=8)

    bottom.plot(ref[2:-2] * 1e9, sliding_means(error, 5) * 1e12, lw=1.2, label="transistors")
    known = ~np.isnan(model)
    bottom.plot(ref[known][2:-2] * 1e9, sliding_means(model[known], 5) * 1e12, "--", lw=1.0,
                label="real-number model")
    bottom.axvline(float(run["step_time"]) * 1e9, color="0.5", lw=0.6)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("5-cycle mean error (ps)")
    for axis in (top, bottom):
        axis.axvspan(*hold, color="0.9", label="hold window" if axis is bottom else None)
        axis.grid(True, lw=0.3)
        axis.tick_params(labelsize=8)
    top.legend(fontsize=7, loc="upper right")
    bottom.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m tools.plot_lock RUN.npz OUT.png")
    main(sys.argv[1], sys.argv[2])

"""Phase noise at 4.8 GHz by source, from the phase_noise.txt of a model bench run at tt."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"ring": "ring", "pump": "pump", "r1": "R1", "r3": "R3", "detector": "detector and EBRM",
          "total": "total"}


def read(source):
    with open(source) as handle:
        header = [line[1:].strip() for line in handle if line.startswith("#")]
    if len(header) < 3:
        raise ValueError(f"{source}: no run, title and column lines")
    columns = header[-1].split()
    data = np.loadtxt(source, ndmin=2)
    if columns[0] != "frequency_hz" or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise ValueError(f"{source}: columns do not match the header, or a value is not a number")
    return header[0], {name: data[:, k] for k, name in enumerate(columns)}


def main(source, target):
    run, table = read(source)
    freq = table["frequency_hz"]
    fig, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, label in LABELS.items():
        axis.semilogx(freq, table[name], lw=2.0 if name == "total" else 1.0,
                      color="k" if name == "total" else None, label=label)
    axis.semilogx(freq, table["free_ring"], "k:", lw=0.8, label="ring alone, loop open")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise at 4.8 GHz by source, estimate from simulated sensitivities and "
                   f"device noise\n{run}", fontsize=8)
    axis.set_ylim(max(np.min(table["total"]) - 50, -170), np.max(table["free_ring"][freq >= 1e5]) + 10)
    axis.grid(True, which="both", lw=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m tools.plot_phase_noise RUN/jitter/phase_noise.txt OUT.png")
    main(sys.argv[1], sys.argv[2])

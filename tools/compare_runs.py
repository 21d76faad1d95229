"""Largest difference of the five-cycle mean phase error between two loop runs."""

import sys

import numpy as np

from dawrim.measure import MeasureError, sliding_means


def difference_ps(first, second, stop, tolerance=20e-12, pattern=5):
    """Compare the errors at the reference edges that both runs share, up to STOP."""
    ref_a, err_a = first
    ref_b, err_b = second
    a = ref_a <= stop
    b = ref_b <= stop
    if a.sum() != b.sum() or not np.allclose(ref_a[a], ref_b[b], atol=tolerance):
        raise MeasureError("the runs do not share their reference edges")
    return 1e12 * np.max(np.abs(sliding_means(err_a[a], pattern) - sliding_means(err_b[b], pattern)))


def main(path_a, path_b):
    runs = [np.load(path) for path in (path_a, path_b)]
    stop = min(float(run["stop"]) for run in runs)
    value = difference_ps(*[(run["ref"], run["error"]) for run in runs], stop)
    print(f"five-cycle mean error differs by at most {value:.2f} ps up to {stop*1e9:.0f} ns")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: compare_runs.py RUN_A.npz RUN_B.npz")
    main(sys.argv[1], sys.argv[2])

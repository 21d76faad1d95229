"""Random jitter of the loop at its output, estimated from simulated sensitivities and device noise.

The loop is the state model of model/linear.py, x = [v1, v2, v3, e], where e is
the time error of the oscillator's edges (s). Every source enters it as an
input u of one-sided density S_u, and reaches the output as

    S_e(f) = |c (j 2 pi f I - A)^-1 b|^2 S_u(f),    c = [0, 0, 0, 1]

    source              b                                   S_u
    pump current        [0, 1/C2, 0, 0]                     A^2/Hz, gated by the detector
    R1                  [1/(R1 C1), -1/(R1 C2), 0, 0]       4kT R1, in series with R1
    R3                  [0, -1/(R3 C2), 1/(R3 C3), 0]       4kT R3, in series with R3
    detector and EBRM   [0, Icp f_ref/C2, 0, 0]             s^2/Hz of the edge times
    ring                [0, 0, 0, 1]                        (2 pi f)^2 S_e of the free ring

The ring's own phase follows dphi/dt = sum over nodes of h_k(t) i_k(t), where
h_k is the impulse sensitivity of node k in rad/C and i_k the noise current
into it. A device's noise current leaves one node and enters another, so its
gain is g = h_to - h_from, taken along its DC current. Over one cycle of J
states, white noise of density W adds mean_j(g^2 W), and slow noise of density
F(f) (flicker, and what else falls off before the carrier) adds its cycle mean,
(mean_j(g sqrt F))^2:

    S_phi(f) = [sum_d mean_j(g^2 W) + sum_d (mean_j(g sqrt(F(f))))^2] / (2 pi f)^2

Single-sideband phase noise is L(f) = S_phi/2 with S_phi = (2 pi f0)^2 S_e.
"""

import numpy as np

from dawrim.measure import MeasureError
from model.linear import BOLTZMANN, state_gain

F_LOW = 1e4
F_HIGH = 1e8
SOURCES = ("ring", "pump", "r1", "r3", "detector")


def checked_density(freq, density, name="density"):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or density.shape != freq.shape or freq.size < 2:
        raise MeasureError(f"{name} needs one value at each frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError(f"{name} holds a value that is not a number")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError(f"{name}: frequencies must be positive and rise")
    if np.any(density < 0):
        raise MeasureError(f"{name} is negative somewhere")
    return freq, density


def rms(freq, density, f_low=F_LOW, f_high=F_HIGH):
    """Square root of the one-sided DENSITY integrated from F_LOW to F_HIGH."""
    freq, density = checked_density(freq, density)
    if not (freq[0] <= f_low < f_high <= freq[-1] * (1 + 1e-9)):
        raise MeasureError(f"the spectrum does not cover {f_low:g} to {f_high:g} Hz")
    inside = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inside], [f_high]))
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300))))
    return float(np.sqrt(np.trapezoid(values, grid)))


def on_grid(freq, known_freq, known_density):
    """KNOWN_DENSITY, given at KNOWN_FREQ, interpolated in log-log onto FREQ."""
    known_freq, known_density = checked_density(known_freq, known_density)
    freq = np.asarray(freq, dtype=float)
    if freq.min() < known_freq[0] * (1 - 1e-9) or freq.max() > known_freq[-1] * (1 + 1e-9):
        raise MeasureError("the density is wanted outside the frequencies it was given at")
    return np.exp(np.interp(np.log(freq), np.log(known_freq), np.log(np.maximum(known_density, 1e-300))))


def phase_noise_dbc(freq, time_density, f0):
    """L(f) in dBc/Hz of a time-error density (s^2/Hz) at carrier F0."""
    freq, time_density = checked_density(freq, time_density)
    return 10 * np.log10(np.maximum((2 * np.pi * f0) ** 2 * time_density / 2, 1e-300))


def time_density(dbc, f0):
    """Time-error density (s^2/Hz) of phase noise DBC (dBc/Hz) at carrier F0."""
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10) / (2 * np.pi * f0) ** 2


# the loop's transfer of each source

def inputs(loop):
    r1, r3, c1, c2, c3 = loop.r1, loop.r3, loop.c1, loop.c2, loop.c3
    return {"pump": [0.0, 1 / c2, 0.0, 0.0],
            "r1": [1 / (r1 * c1), -1 / (r1 * c2), 0.0, 0.0],
            "r3": [0.0, -1 / (r3 * c2), 1 / (r3 * c3), 0.0],
            "detector": [0.0, loop.icp * loop.f_ref / c2, 0.0, 0.0],
            "ring": [0.0, 0.0, 0.0, 1.0]}


def transfer(loop, source, freq):
    """|gain|^2 from SOURCE's input to the output time error at FREQ."""
    freq = np.asarray(freq, dtype=float)
    gain = np.abs(state_gain(loop.matrix(), inputs(loop)[source], [0.0, 0.0, 0.0, 1.0], freq)) ** 2
    if source == "ring":
        gain = gain * (2 * np.pi * freq) ** 2
    return gain


def output_densities(loop, freq, ring, pump, detector, temperature):
    """Output time-error density (s^2/Hz) of every source at FREQ, and their sum as 'total'.

    RING is the free ring's time-error density and PUMP the pump's gated current
    density at FREQ; DETECTOR is the white density of the detector's and EBRM's
    edge times (s^2/Hz).
    """
    kt4 = 4 * BOLTZMANN * temperature
    drive = {"ring": np.asarray(ring, dtype=float), "pump": np.asarray(pump, dtype=float),
             "r1": kt4 * loop.r1, "r3": kt4 * loop.r3, "detector": float(detector)}
    for name, value in drive.items():
        if not np.all(np.isfinite(value)) or np.any(np.asarray(value) < 0):
            raise MeasureError(f"the {name} density is missing or negative")
    out = {name: transfer(loop, name, freq) * drive[name] for name in SOURCES}
    out["total"] = sum(out[name] for name in SOURCES)
    return out


# the ring

def ring_phase_density(freq, gains, white, slow):
    """One-sided phase density S_phi (rad^2/Hz) of the free ring at FREQ.

    GAINS [device, state] are the phase gains (rad/C) of each device's noise
    current along its DC current at the cycle's states, WHITE [device, state]
    the white current densities (A^2/Hz), SLOW [device, state, freq] the slow
    densities at FREQ.
    """
    freq = np.asarray(freq, dtype=float)
    gains = np.asarray(gains, dtype=float)
    white = np.asarray(white, dtype=float)
    slow = np.asarray(slow, dtype=float)
    if gains.ndim != 2 or white.shape != gains.shape or slow.shape != gains.shape + freq.shape:
        raise MeasureError("gains, white and slow densities do not match in shape")
    if not (np.all(np.isfinite(gains)) and np.all(np.isfinite(white)) and np.all(np.isfinite(slow))):
        raise MeasureError("a ring gain or density is not a number")
    if np.any(white < 0) or np.any(slow < 0):
        raise MeasureError("a ring density is negative")
    fast = np.sum(np.mean(gains ** 2 * white, axis=1))
    coherent = np.sum(np.mean(gains[:, :, None] * np.sqrt(slow), axis=1) ** 2, axis=0)
    return (fast + coherent) / (2 * np.pi * freq) ** 2


def along_current(h_from, h_to, v_from, v_to):
    """Phase gain of a device's noise current between two nodes, taken along its DC current.

    The current leaves the node at the higher voltage, so for V_FROM above V_TO
    the gain is H_TO - H_FROM.
    """
    return np.sign(np.asarray(v_from) - np.asarray(v_to)) * (np.asarray(h_to) - np.asarray(h_from))


def kick_steps(edges, kicks, settle, drift=5):
    """Period and the phase step (rad) of every kick, from the edge times of one run.

    EDGES holds one array of times for each kind of edge (the rise and the fall of
    each output). Between kicks every kind follows t = t_kind + n T + d(n) + offset,
    where d is a slow drift of the frequency, a polynomial of order DRIFT in n
    without its first two terms. Even and odd periods count as kinds of their own,
    because the prescaler loads its clock differently in its two states. Edges
    within SETTLE after a kick are left out. A kick after which the edges come
    earlier advances the phase, a positive step. Returns the period, the steps and
    the rms residual of the fit.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0) or not np.all(np.isfinite(kicks)):
        raise MeasureError("kick times must be a rising list")
    kinds = 2 * len(edges)
    counts, kind_of, segments, times = [], [], [], []
    for kind, found in enumerate(edges):
        found = np.asarray(found, dtype=float)
        if found.ndim != 1 or found.size < 3 or not np.all(np.isfinite(found)) or np.any(np.diff(found) <= 0):
            raise MeasureError(f"edge kind {kind} needs at least three rising times")
        count = np.round((found - found[0]) / np.median(np.diff(found)))
        segment = np.searchsorted(kicks, found)
        keep = (segment == 0) | (found - kicks[np.maximum(segment - 1, 0)] >= settle)
        counts.append(count[keep])
        kind_of.append(2 * kind + count[keep].astype(int) % 2)
        segments.append(segment[keep])
        times.append(found[keep])
    count, kind_of, segment, times = map(np.concatenate, (counts, kind_of, segments, times))
    if np.any(np.bincount(segment, minlength=kicks.size + 1) == 0):
        raise MeasureError("every kick needs settled edges after it, and the run edges before the first")

    scaled = 2 * (count - count.min()) / max(np.ptp(count), 1) - 1
    columns = [count] + [scaled ** order for order in range(2, drift + 1)]
    columns += [kind_of == k for k in range(kinds)] + [segment == k for k in range(1, kicks.size + 1)]
    matrix = np.column_stack(columns).astype(float)
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - times) ** 2)))
    period = solution[0]
    offsets = np.concatenate(([0.0], solution[-kicks.size:]))
    return period, -2 * np.pi * np.diff(offsets) / period, residual


def cycle_position(times, reference, period):
    """Fraction of a period (0 to 1) by which each of TIMES follows the last REFERENCE edge before it."""
    times = np.asarray(times, dtype=float)
    reference = np.asarray(reference, dtype=float)
    index = np.searchsorted(reference, times) - 1
    if reference.size < 1 or np.any(index < 0):
        raise MeasureError("a time has no reference edge before it")
    return ((times - reference[index]) / period) % 1.0


def periodic(position, known_position, known_value):
    """Values at POSITION (fractions of a period) from samples over one period, linearly."""
    known_position = np.asarray(known_position, dtype=float)
    known_value = np.asarray(known_value, dtype=float)
    if known_position.size < 3 or known_value.shape != known_position.shape:
        raise MeasureError("a periodic function needs three or more samples")
    if not (np.all(np.isfinite(known_position)) and np.all(np.isfinite(known_value))):
        raise MeasureError("a sample is not a number")
    return np.interp(np.asarray(position, dtype=float) % 1.0, known_position % 1.0, known_value, period=1.0)


# pump and logic

def gated_density(white, slow, duty):
    """Current density of a source that is on for the fraction DUTY of every cycle.

    White noise keeps DUTY of its density. Slow noise passes as its mean over
    the cycle, DUTY squared.
    """
    if not 0 < duty <= 1:
        raise MeasureError(f"duty {duty:g} is not a fraction of a cycle")
    return duty * np.asarray(white, dtype=float) + duty ** 2 * np.asarray(slow, dtype=float)


def edge_density(sigma, f_ref):
    """White density (s^2/Hz) of independent edge-time errors of rms SIGMA, one every reference cycle."""
    if not (np.isfinite(sigma) and sigma >= 0 and f_ref > 0):
        raise MeasureError("edge noise needs a finite rms and a reference frequency")
    return 2 * sigma ** 2 / f_ref

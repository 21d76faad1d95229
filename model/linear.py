"""Linear phase-domain model of the Dawrim loop.

State x = [v1, v2, v3, e]: C1 node, pump node (C2), control voltage (C3) and
the time error e = t_FB - t_REF at the phase detector.

    C1 dv1/dt = (v2 - v1)/R1
    C2 dv2/dt = Icp f_ref e - (v2 - v1)/R1 - (v2 - v3)/R3
    C3 dv3/dt = (v2 - v3)/R3
    de/dt     = -Kvco (v3 - v0) / f_target

The pump term is the mean current of a tri-state detector: a lagging FB
(e > 0) leaves UP on for e each reference period. v0 is the control voltage
at which the oscillator runs exactly at f_target.
"""

from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

BOLTZMANN = 1.380649e-23


def state_gain(a, b, c, freq):
    """Gain from u to y = c x of dx/dt = a x + b u at each of FREQ (Hz), complex."""
    a = np.atleast_2d(np.asarray(a, dtype=float))
    b = np.asarray(b, dtype=float)
    c = np.asarray(c, dtype=float)
    eye = np.eye(a.shape[0])
    return np.array([c @ np.linalg.solve(2j * np.pi * f * eye - a, b) for f in np.atleast_1d(freq)])


def band_noise(a, b, c, density, f_low, f_high, points=4000):
    """Rms of the output y = c x of dx/dt = a x + b u, for u of one-sided DENSITY (unit^2/Hz),
    integrated from F_LOW to F_HIGH."""
    if not 0 < f_low < f_high or density < 0:
        raise ValueError("need 0 < f_low < f_high and a density of zero or more")
    freq = np.logspace(np.log10(f_low), np.log10(f_high), points)
    gain = state_gain(a, b, c, freq)
    return float(np.sqrt(np.trapezoid(np.abs(gain) ** 2 * density, freq)))


@dataclass
class Loop:
    icp: float          # A
    kvco: float         # Hz/V
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    f_ref: float = 250e6
    ratio: float = 9.6  # f_target / f_ref

    @property
    def f_target(self):
        return self.f_ref * self.ratio

    def matrix(self):
        r1, r3, c1, c2, c3 = self.r1, self.r3, self.c1, self.c2, self.c3
        return np.array([
            [-1 / (r1 * c1), 1 / (r1 * c1), 0.0, 0.0],
            [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2), self.icp * self.f_ref / c2],
            [0.0, 1 / (r3 * c3), -1 / (r3 * c3), 0.0],
            [0.0, 0.0, -self.kvco / self.f_target, 0.0],
        ])

    def open_loop(self, freq):
        """Loop gain at FREQ (Hz), from time error back to time error."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        r1, r3, c1, c2, c3 = self.r1, self.r3, self.c1, self.c2, self.c3
        z1 = r1 + 1 / (s * c1)
        zc2 = 1 / (s * c2)
        z_shunt = 1 / (1 / z1 + 1 / zc2 + 1 / (r3 + 1 / (s * c3)))
        # pump node to control voltage through R3 and C3
        divider = (1 / (s * c3)) / (r3 + 1 / (s * c3))
        return self.icp * self.f_ref * z_shunt * divider * self.kvco / self.f_target / s

    def crossover(self):
        freq = np.logspace(4, 9, 4000)
        gain = np.abs(self.open_loop(freq))
        return freq[np.argmax(gain < 1)]

    def closed_loop(self, freq):
        g = self.open_loop(freq)
        return g / (1 + g)

    def bandwidth(self):
        """-3 dB frequency of the closed loop and its peaking in dB."""
        freq = np.logspace(4, 9, 8000)
        mag = np.abs(self.closed_loop(freq))
        peak_db = 20 * np.log10(mag.max())
        return freq[np.argmax(mag < 1 / np.sqrt(2))], max(peak_db, 0.0)

    def resistor_jitter(self, f_low=1e4, f_high=1e8, temperature=300.0):
        """Rms time error at the output (s) from the thermal noise of R1 and of R3, as a pair.

        Each resistor's noise is a voltage source of density 4kTR in series
        with it, which adds v/R to the current of its branch.
        """
        r1, r3, c1, c2, c3 = self.r1, self.r3, self.c1, self.c2, self.c3
        a = self.matrix()
        error = [0.0, 0.0, 0.0, 1.0]
        through_r1 = [1 / (r1 * c1), -1 / (r1 * c2), 0.0, 0.0]
        through_r3 = [0.0, -1 / (r3 * c2), 1 / (r3 * c3), 0.0]
        kt4 = 4 * BOLTZMANN * temperature
        return (band_noise(a, through_r1, error, kt4 * r1, f_low, f_high),
                band_noise(a, through_r3, error, kt4 * r3, f_low, f_high))

    def response(self, state, v0, times):
        """States at TIMES (s, from 0) starting from STATE, with the oscillator exact at V0."""
        a = self.matrix()
        # shift the origin so the system is homogeneous: v = v0 at rest, e = 0
        x0 = np.asarray(state, dtype=float) - np.array([v0, v0, v0, 0.0])
        times = np.asarray(times, dtype=float)
        out = np.empty((times.size, 4))
        for i, t in enumerate(times):
            out[i] = expm(a * t) @ x0
        out[:, :3] += v0
        return out


def phase_step(loop, state, v0, step, ref_times):
    """Time error at each of REF_TIMES after the reference is delayed by STEP at time 0.

    STATE holds the loop at the step, its time error taken before the step.
    """
    start = np.array(state, dtype=float)
    start[3] -= step
    return loop.response(start, v0, ref_times)[:, 3]

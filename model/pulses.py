"""EBRM pulse pattern: the accumulator rule of the divider, cycle by cycle."""

import numpy as np


def wrap7(value):
    return ((value + 64) % 128) - 64


def pattern(s, r, cycles):
    """Pass and phase of each EBRM clock cycle after reset.

    ACC starts at 0. A cycle whose ACC is not negative adds R and passes a
    pulse; the residue picks the early (CLKB) phase when 2*ACC >= S.
    Returns arrays: passes (bool), early (bool), acc (the value the cycle
    started with).
    """
    acc = 0
    passes, early, values = [], [], []
    for _ in range(cycles):
        values.append(acc)
        select = acc < 0
        passes.append(not select)
        early.append((not select) and 2 * acc >= s)
        acc = wrap7(acc + (s if select else r))
    return np.array(passes), np.array(early), np.array(values)


def pulse_positions(s, r, pulses):
    """Rising-edge positions of the first PULSES output pulses, in clock periods.

    A late pulse rises on the clock edge that ends its cycle; an early one
    half a period before it.
    """
    cycles = int(np.ceil(pulses * (s - r) / s)) + s - r
    passes, early, _ = pattern(s, r, cycles)
    index = np.nonzero(passes)[0][:pulses]
    return index + 1 - 0.5 * early[index]


def ideal_error(s, r, pulses):
    """Edge error of each pulse against a uniform train of the same mean rate, in clock periods."""
    pos = pulse_positions(s, r, pulses)
    k = np.arange(pos.size)
    ideal = k * (s - r) / s
    error = pos - ideal
    return error - error[: (pos.size // s) * s].mean()

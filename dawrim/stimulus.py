"""Bench stimulus: logic levels, pulse trains and drivers of kit cells."""

import numpy as np

# bench drivers are renamed copies of kit cells, so they never clash with a block's own
DRIVER_TB = "INVx1_tb"


def level(name, bit, vdd):
    """A DC source that holds node NAME at logic BIT."""
    return f"V{name} {name} 0 {vdd if bit else 0}\n"


def bits(value, width):
    """The WIDTH low bits of VALUE, most significant first."""
    return [(value >> i) & 1 for i in reversed(range(width))]


def pwl(rises, high, rise, vdd, invert=False):
    """PWL text of pulses that start at RISES and stay high for HIGH, with edges of RISE.

    HIGH is one width for every pulse or a width for each. A HIGH of None
    leaves the last pulse high.
    """
    low_level, high_level = (vdd, 0.0) if invert else (0.0, vdd)
    widths = [None] * len(rises) if high is None else np.broadcast_to(high, len(rises))
    points = [(0.0, low_level)]
    for start, width in zip(rises, widths):
        points += [(start, low_level), (start + rise, high_level)]
        if width is not None:
            points += [(start + width, high_level), (start + width + rise, low_level)]
    return "PWL(" + " ".join(f"{a:.6e} {b:.4g}" for a, b in points) + ")"


def clock(period, count, delay=50e-12):
    return delay + period * np.arange(count)


def driven(name, source, net, cells=(DRIVER_TB, DRIVER_TB)):
    """A PWL source reaching NET through two kit inverters, the cells CELLS in order."""
    return f"V{name} {name}_src 0 {source}\n" + buffered(name, net, cells)


def buffered(name, net, cells=(DRIVER_TB, DRIVER_TB)):
    """Node NAME_src reaching NET through two kit inverters, for a source that the deck writes itself."""
    return (f"X{name}1 VSS VDD {name}_src {name}_mid {cells[0]}\n"
            f"X{name}2 VSS VDD {name}_mid {net} {cells[1]}\n")


def held(name, bit):
    """Node NAME held at logic BIT through a kit inverter, from a DC source."""
    return (f"V{name}_in {name}_in 0 {{{'0' if bit else 'vdd'}}}\n"
            f"X{name}_in VSS VDD {name}_in {name} {DRIVER_TB}\n")


def tied(groups):
    """Ports held at their bits, one kit inverter for each group and level.

    GROUPS maps a group's name to {port: bit}. Returns the net that each port
    is tied to, and the deck text.
    """
    nets, text = {}, ""
    for group, ports in groups.items():
        for bit in sorted(set(ports.values())):
            name = f"{group}_{'hi' if bit else 'lo'}"
            text += held(name, bit)
            nets.update({port: name for port, value in ports.items() if value == bit})
    return nets, text

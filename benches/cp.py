#!/usr/bin/env python3
"""Testbenches of the charge pump, its bias and the preset."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dawrim import spice
from dawrim.filter import loop_filter
from dawrim.measure import MeasureError, window_mean, worst
from dawrim.pump import CODES, CORE, LEVELS, NOMINAL_CODE, NOMINAL_LEVEL, WORKERS, alter, control_sources, deck, ideal_ratio, preset_taps, pump_table
from dawrim.stimulus import pwl

ICP_R1 = 0.132

# preset taps at 0.7 V for PRESET_SEL 0 to 2; code 3 selects 0.45 V as well
TAPS = (0.25, 0.35, 0.45)
SEEDS = 32
FIRST_SEED = 1001

# pulses into the filter (s): one long up pulse, one long down pulse, then
# lock-like cycles where both pulse together for the detector's reset time
EDGE = 20e-12
UP_PULSE, DN_PULSE, PULSE_WIDTH = 5e-9, 12e-9, 2e-9
LOCK_START, LOCK_PERIOD, LOCK_WIDTH, LOCK_CYCLES = 20e-9, 4e-9, 60e-12, 8

# preset steps of 0.1 V, 0.35 to 0.45 and back
SETTLE_STOP = 0.4e-6
SETTLE_BAND = 2e-3
DRIVE_WINDOW = 5e-9

# measurement

def mismatch_pct(up, down):
    """Difference of the up and down currents against their mean, in percent (signed)."""
    up, down = float(up), float(down)
    if not (up > 0 and down > 0):
        raise MeasureError(f"pump currents must be positive: up {up:g}, down {down:g}")
    return 100.0 * (up - down) / (0.5 * (up + down))


def trim_ratio(current, nominal_current):
    """Current against the 1x point, which lies 2^(1/15) below code 8."""
    if not nominal_current > 0:
        raise MeasureError("code 8 current must be positive")
    return current / (nominal_current / ideal_ratio(NOMINAL_CODE))


def trim_errors_pct(currents):
    """Error of each code's current against the trim law, normalised at code 8, in percent."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (len(CODES),) or not np.all(currents > 0):
        raise MeasureError("need a positive current for each of the 16 codes")
    law = np.array([ideal_ratio(code) for code in CODES])
    return 100.0 * (currents / currents[NOMINAL_CODE] / (law / law[NOMINAL_CODE]) - 1.0)


def sigma_pct(values):
    """Sample standard deviation against the mean, in percent."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("need two or more finite values")
    if not values.mean() > 0:
        raise MeasureError("mean must be positive")
    return 100.0 * values.std(ddof=1) / values.mean()


def settle_time(t, v, final, tol, start):
    """Time after START from which V stays within TOL of FINAL.

    The run must end inside the band, or the waveform has not settled.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("bad waveform")
    outside = np.nonzero((np.abs(v - final) > tol) & (t >= start))[0]
    if outside.size and outside[-1] == t.size - 1:
        raise MeasureError("waveform ends outside the settling band")
    if not outside.size:
        return 0.0
    k = outside[-1]
    # interpolate the last crossing into the band
    edge = final + np.sign(v[k] - final) * tol
    frac = (edge - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + frac * (t[k + 1] - t[k]) - start)


# decks


def mismatch_deck(includes, vdd):
    lines = [alter("UP", 1, vdd), alter("UPB", 0, vdd), "op", "let up = i(Vicp)", 'echo "up = $&up"',
             alter("UP", 0, vdd), alter("UPB", 1, vdd), alter("DN", 1, vdd), alter("DNB", 0, vdd),
             "op", "let dn = -i(Vicp)", 'echo "dn = $&dn"']
    body = (control_sources(vdd, NOMINAL_CODE) + CORE +
            f"Rpreset PRESET VSS 1meg\nVicp ICP 0 {NOMINAL_LEVEL}\n")
    return deck("pump current with mismatch", includes, vdd, body, "\n".join(lines))


def pump_sigma(folder, vdd, vtsigma, seeds=SEEDS, workers=WORKERS):
    """Standard deviation of the mean pump current over fixed mismatch seeds, in percent."""
    folder = spice.spiceinit(Path(folder))
    netlist = Path(spice.env("SIGNOFF_NETLIST")).read_text()
    header = spice.env("SIGNOFF_HEADER")
    cells = spice.bench_cells(folder, ["INVx1"])

    def one(k):
        sub = spice.spiceinit(folder / f"seed{k}")
        path = sub / "cells.spice"
        path.write_text(spice.mismatched(netlist, ("cp", "bias"), vtsigma, FIRST_SEED + k))
        includes = f".include {header}\n.include {path}\n{cells}"
        log = spice.run("mismatch", mismatch_deck(includes, vdd), sub)
        return 0.5 * (spice.measured(log, "up") + spice.measured(log, "dn"))

    with ThreadPoolExecutor(workers) as pool:
        currents = list(pool.map(one, range(seeds)))
    return sigma_pct(currents)


def pulse_deck(includes, vdd, code):
    # one long pulse of each, then lock cycles where both pulse for the detector's reset time
    starts = LOCK_START + LOCK_PERIOD * np.arange(LOCK_CYCLES)
    widths = np.concatenate(([PULSE_WIDTH], np.full(LOCK_CYCLES, LOCK_WIDTH)))
    up, down = np.concatenate(([UP_PULSE], starts)), np.concatenate(([DN_PULSE], starts))
    sources = {"UP": pwl(up, widths, EDGE, vdd), "UPB": pwl(up, widths, EDGE, vdd, invert=True),
               "DN": pwl(down, widths, EDGE, vdd), "DNB": pwl(down, widths, EDGE, vdd, invert=True)}
    stop = starts[-1] + LOCK_PERIOD
    body = (control_sources(vdd, code, sources=sources) + CORE +
            "Vm ICP ICPF 0\nxlf ICPF PRESET VCTRL VSS lf\n"
            f".ic v(xlf.c1)={NOMINAL_LEVEL} v(ICPF)={NOMINAL_LEVEL} v(VCTRL)={NOMINAL_LEVEL}\n")
    control = f"tran 1p {stop:.6e} 0 5p\nwrdata pulses.txt i(Vm)"
    return deck(f"pulses into the filter, code {code}", includes, vdd, body, control), stop


def pulse_figures(includes, folder, vdd, code=NOMINAL_CODE):
    """Current of the long pulses, and the net charge a lock cycle leaves, from one transient."""
    folder = spice.spiceinit(Path(folder))
    includes = includes + spice.bench_cells(folder, ["INVx1"])
    text, stop = pulse_deck(includes, vdd, code)
    spice.run("pulses", text, folder)
    wave = spice.read_wrdata(Path(folder) / "pulses.txt", ["i"])
    t, i = wave["time"], wave["i"]
    # the charge of a pulse is its mean current over a window that holds it, against the idle current
    idle = window_mean(t, i, UP_PULSE - 2e-9, UP_PULSE - 0.2e-9)
    span = PULSE_WIDTH + 2e-9
    up = (window_mean(t, i, UP_PULSE - 0.5e-9, UP_PULSE + span) - idle) * (span + 0.5e-9) / PULSE_WIDTH
    down = -(window_mean(t, i, DN_PULSE - 0.5e-9, DN_PULSE + span) - idle) * (span + 0.5e-9) / PULSE_WIDTH
    # skip the first lock cycles while the dump and replica nodes recover
    begin = LOCK_START + 2 * LOCK_PERIOD - LOCK_PERIOD / 8
    end = stop - LOCK_PERIOD / 8
    charge = (window_mean(t, i, begin, end) - idle) * LOCK_PERIOD
    return up, down, charge


def leak_deck(includes, vdd):
    holds = [tap * vdd / 0.7 for tap in TAPS]
    lines = [f'alter Vhold dc={v}\nop\nlet leak{k} = i(Vhold)\necho "leak{k} = $&leak{k}"'
             for k, v in enumerate(holds)]
    lines.append(alter("EN", 0, vdd) + '\nop\nlet iref_off = i(Vmeter)\necho "iref_off = $&iref_off"')
    body = control_sources(vdd, NOMINAL_CODE) + CORE + "Vicp ICP 0 0.35\nVhold PRESET 0 0.35\n"
    return deck("preset off", includes, vdd, body, "\n".join(lines))


def preset_off(includes, folder, vdd):
    """Current from the disabled preset into C1 at each tap (A), and I_REF with EN low."""
    folder = spice.spiceinit(Path(folder))
    includes = includes + spice.bench_cells(folder, ["INVx1"])
    log = spice.run("leak", leak_deck(includes, vdd), folder)
    # i(Vhold) counts the current that the preset pushes into the held node
    return [spice.measured(log, f"leak{k}") for k in range(3)], spice.measured(log, "iref_off")


def settle_deck(includes, vdd, start, select):
    """C1 released at START with the preset on and PRESET_SEL at SELECT.

    A select edge through the kit inverters needs time steps of 20 ps or
    less to converge, which a 0.4 us run can't afford, so the step is
    made by starting C1 away from the tap instead.
    """
    body = (control_sources(vdd, NOMINAL_CODE, preset_en=1, preset_sel=select) + CORE +
            "Vicp ICP 0 0.35\nVm PRESET PRESETF 0\nxlf ICPF PRESETF VCTRL VSS lf\n"
            f".ic v(xlf.c1)={start} v(ICPF)={start} v(VCTRL)={start}\n")
    control = f"tran 0.1n {SETTLE_STOP:.6e} 0 0.5n\nwrdata settle.txt v(xlf.c1) i(Vm)"
    return deck(f"preset into C1 from {start:.3f} V", includes, vdd, body, control)


def preset_step(includes, folder, vdd, start, select):
    """Settling time of C1 to within the band of its final value, and the largest early current."""
    folder = spice.spiceinit(Path(folder))
    includes = includes + spice.bench_cells(folder, ["INVx1"])
    spice.run("settle", settle_deck(includes, vdd, start, select), folder)
    wave = spice.read_wrdata(folder / "settle.txt", ["v", "i"])
    t, v, i = wave["time"], wave["v"], wave["i"]
    final = window_mean(t, v, SETTLE_STOP - 20e-9, SETTLE_STOP)
    early = t <= DRIVE_WINDOW
    return settle_time(t, v, final, SETTLE_BAND, 0.0), float(np.max(np.abs(i[early])))


def filter_r1(corner):
    return loop_filter(Path(spice.env("SIGNOFF_NETLIST")).read_text(), corner)["r1"]


def figures(folder, includes, corner):
    """Pump, bias and preset figures as (name, value) pairs."""
    vdd = corner["vdd"]
    folder = Path(folder)
    out = []

    up, down, iref = pump_table(includes, folder, vdd, LEVELS, CODES)
    mean = 0.5 * (up + down)
    middle = LEVELS.index(NOMINAL_LEVEL)
    nominal = mean[NOMINAL_CODE, middle]
    out.append(("cp_mismatch_pct", worst(mismatch_pct(u, d) for u, d in zip(up.flat, down.flat))))
    out.append(("icp_ua", nominal * 1e6))
    out.append(("icp_r1_error_pct", 100.0 * (nominal * filter_r1(corner) / ICP_R1 - 1.0)))
    out.append(("iref_ua", iref[NOMINAL_CODE, middle] * 1e6))
    for k, level in enumerate(LEVELS):
        out.append((f"icp_ua_{round(level * 100):03d}", mean[NOMINAL_CODE, k] * 1e6))
    errors = trim_errors_pct(mean[:, middle])
    out.append(("trim_error_pct", worst(errors)))
    out += [(f"trim_ratio_{code}", trim_ratio(mean[code, middle], nominal)) for code in CODES]
    # droop of the current at the ends of the control range, for codes 2 to 13
    droop = 100.0 * (mean[2:14] / mean[2:14, middle:middle + 1] - 1.0)
    out.append(("icp_flatness_pct", worst(droop.flat)))

    if corner["name"] == "tt":
        vtsigma = float(spice.env("SIGNOFF_VTSIGMA"))
        out.append(("icp_sigma_pct", pump_sigma(folder / "mismatch", vdd, vtsigma)))

    with ThreadPoolExecutor(WORKERS) as pool:
        pulses = pool.submit(pulse_figures, includes, folder / "pulses", vdd)
        taps = pool.submit(preset_taps, includes, folder / "taps", vdd)
        off = pool.submit(preset_off, includes, folder / "leak", vdd)
        rise = pool.submit(preset_step, includes, folder / "rise", vdd, TAPS[1] * vdd / 0.7, 2)
        fall = pool.submit(preset_step, includes, folder / "fall", vdd, TAPS[2] * vdd / 0.7, 1)
        up_pulse, down_pulse, charge = pulses.result()
        taps, resistances = taps.result()
        leaks, iref_off = off.result()
        steps = (rise.result(), fall.result())

    out += [("pulse_up_ua", up_pulse * 1e6), ("pulse_dn_ua", down_pulse * 1e6),
            ("lock_charge_ac", charge * 1e18), ("lock_offset_ps", charge / nominal * 1e12)]
    errors = [tap - target * vdd / 0.7 for tap, target in zip(taps, TAPS)]
    out.append(("preset_error_mv", worst(errors) * 1e3))
    out += [(f"preset_v{sel}", taps[sel]) for sel in range(4)]
    out.append(("preset_r_ohm", max(resistances)))
    out.append(("preset_leak_na", max(abs(x) for x in leaks) * 1e9))
    out.append(("iref_off_na", iref_off * 1e9))
    out.append(("preset_settle_ns", max(settle for settle, _ in steps) * 1e9))
    out.append(("preset_drive_ua", min(drive for _, drive in steps) * 1e6))
    return out


if __name__ == "__main__":
    spice.block_bench("pump", spice.CORE_CELLS, figures)

#!/usr/bin/env python3
"""Pump currents, trim range and preset figures of the charge pump, bias and filter."""

from pathlib import Path

import numpy as np

from dawrim import spice
from dawrim.measure import MeasureError, window_mean, worst
from dawrim.stimulus import level

LEVELS = (0.20, 0.35, 0.50)
CODES = (0, 8, 15)
NOMINAL_CODE = 8
TAPS = (0.25, 0.35, 0.45)
SETTLE_TOL = 0.005
R1 = 30e3

# pump windows (s): both off, up held, both off, down held
UP_ON, UP_OFF, DN_ON, DN_OFF, STOP = 10e-9, 25e-9, 30e-9, 45e-9, 50e-9
AVERAGE = 10e-9
PRESET_ON, PRESET_STOP = 10e-9, 1.5e-6
OFF_STOP = 200e-9
LOCK_PERIOD, LOCK_WIDTH, LOCK_CYCLES = 4e-9, 60e-12, 12


# measurement helpers

def mismatch_pct(up, down):
    """Difference of the up and down currents against their mean, in percent (signed)."""
    up, down = float(up), float(down)
    if up <= 0 or down <= 0:
        raise MeasureError(f"pump currents must be positive: up {up:g}, down {down:g}")
    return 100.0 * (up - down) / (0.5 * (up + down))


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


def trim_ratio(current, nominal_current):
    """Current against the 1x point.

    The trim runs I = I_1x * 2^((2*code - 15)/15), so code 8 lies 2^(1/15) above 1x.
    """
    if nominal_current <= 0:
        raise MeasureError("code 8 current must be positive")
    return current / (nominal_current / 2 ** (1 / 15))


def pulse_pwl(starts, width, edge, high, inverted=False):
    """PWL points of pulses of WIDTH starting at STARTS, or their complement."""
    low, top = (high, 0.0) if inverted else (0.0, high)
    points = [(0.0, low)]
    for start in starts:
        if start <= points[-1][0]:
            raise MeasureError("pulses overlap or are out of order")
        points += [(start, low), (start + edge, top), (start + width, top), (start + width + edge, low)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


# decks

DRIVER = """.subckt drive A Y VDD VSS
Nn Y A VSS VSS nmos_slvt l=20n nfin=2
Np Y A VDD VDD pmos_slvt l=20n nfin=2
Cy Y VSS 0.5f
.ends
"""


def pump_deck(includes, vdd, code, vicp, out, up=None, down=None, stop=STOP):
    """Pump with ICP held at VICP; UP and DOWN are lists of pulse starts and widths."""
    bits = [(code >> k) & 1 for k in (3, 2, 1, 0)]
    edge = 20e-12
    up = up or ([UP_ON], UP_OFF - UP_ON)
    down = down or ([DN_ON], DN_OFF - DN_ON)
    up_pwl = pulse_pwl(up[0], up[1], edge, vdd)
    upb_pwl = pulse_pwl(up[0], up[1], edge, vdd, inverted=True)
    dn_pwl = pulse_pwl(down[0], down[1], edge, vdd)
    dnb_pwl = pulse_pwl(down[0], down[1], edge, vdd, inverted=True)
    return f"""* pump currents, code {code}, icp {vicp} V
{includes}
{DRIVER}
VDD VDD 0 {{vdd}}
VSS VSS 0 0
{level("EN", 1, vdd)}
{level("T3", bits[0], vdd)}
{level("T2", bits[1], vdd)}
{level("T1", bits[2], vdd)}
{level("T0", bits[3], vdd)}
Vup upin 0 pwl({up_pwl})
Vupb upbin 0 pwl({upb_pwl})
Vdn dnin 0 pwl({dn_pwl})
Vdnb dnbin 0 pwl({dnb_pwl})
* each phase through two equal stages, so a pair stays aligned
xu1 upin up_mid VDD VSS drive
xu2 up_mid UP VDD VSS drive
xu3 upbin upb_mid VDD VSS drive
xu4 upb_mid UPB VDD VSS drive
xd1 dnin dn_mid VDD VSS drive
xd2 dn_mid DN VDD VSS drive
xd3 dnbin dnb_mid VDD VSS drive
xd4 dnb_mid DNB VDD VSS drive
xb EN IREF 0 0 0 PRESET VDD VSS bias
xc UP UPB DN DNB T3 T2 T1 T0 IREF ICP VDD VSS cp
Vpreset PRESET 0 0.35
VICP hold 0 {vicp}
Rhold hold ICP 100
Chold ICP 0 0.47p
.options method=trap reltol=1e-4
.control
tran 1p {stop} 0 5p
wrdata {out} i(VICP)
echo DECK_DONE
.endc
.end
"""


def preset_deck(includes, vdd, code, out):
    s1, s0 = (code >> 1) & 1, code & 1
    edge = 20e-12
    return f"""* preset divider into the filter, code {code}
{includes}
{DRIVER}
VDD VDD 0 {{vdd}}
VSS VSS 0 0
{level("EN", 1, vdd)}
{level("S1", s1, vdd)}
{level("S0", s0, vdd)}
Vpe pein 0 pwl(0 0 {PRESET_ON} 0 {PRESET_ON + edge} {vdd})
xp1 pein peb VDD VSS drive
xp2 peb PE VDD VSS drive
xb EN IREF PE S1 S0 PRESET VDD VSS bias
VIREF IREF 0 0.25
Vmeter PRESET LFP 0
xl ICP LFP VCTRL VSS lf
.ic v(xl.c1)=0 v(ICP)=0 v(VCTRL)=0
.options method=trap reltol=1e-4
.control
tran 100p {PRESET_STOP} 0 1n uic
wrdata {out} v(xl.c1) i(Vmeter)
echo DECK_DONE
.endc
.end
"""


def static_deck(includes, vdd, enable):
    """Reference current and the disabled preset's leakage.

    EN low leaves every node of the chain held by leakage alone, where the
    operating point stalls at -40 C, so EN is taken low in a transient
    from the enabled state and the current read after it has decayed.
    """
    holds = "\n".join(
        f"alter Vhold dc={tap}\nop\necho leak{k} $&i(Vhold)" for k, tap in enumerate(TAPS)
    )
    if enable:
        source = level("EN", 1, vdd)
        run = f"op\necho iref $&i(Vmeter)\n{holds}"
    else:
        source = f"Ven enin 0 pwl(0 {vdd} 5n {vdd} 5.02n 0)\nxe1 enin en_mid VDD VSS drive\nxe2 en_mid EN VDD VSS drive"
        run = (f"tran 10p {OFF_STOP} 0 200p\n"
               f"meas tran iref avg i(Vmeter) from={OFF_STOP - 20e-9} to={OFF_STOP}")
    return f"""* reference current and disabled preset, enable {enable}
{includes}
{DRIVER}
VDD VDD 0 {{vdd}}
VSS VSS 0 0
{source}
{level("PE", 0, vdd)}
{level("S1", 1, vdd)}
{level("S0", 0, vdd)}
{level("T3", 1, vdd)}
{level("T2", 0, vdd)}
{level("T1", 0, vdd)}
{level("T0", 0, vdd)}
{level("UP", 0, vdd)}
{level("UPB", 1, vdd)}
{level("DN", 0, vdd)}
{level("DNB", 1, vdd)}
xb EN IREF PE S1 S0 PRESET VDD VSS bias
Vmeter IREF IREFC 0
xc UP UPB DN DNB T3 T2 T1 T0 IREFC ICP VDD VSS cp
VICP ICP 0 0.35
Vhold PRESET 0 0.35
.options method=trap reltol=1e-4
.control
{run}
echo DECK_DONE
.endc
.end
"""


def echoed(log, name):
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] == name:
            try:
                return float(parts[1])
            except ValueError:
                raise MeasureError(f"{name}: unreadable value {parts[1]!r}") from None
    raise MeasureError(f"no value for {name} in the log")


# measurements

def pump_currents(includes, vdd, folder):
    results = {}
    for code in CODES:
        for level in LEVELS:
            name = f"pump_c{code}_{int(round(level * 100)):03d}"
            out = f"{name}.txt"
            spice.run(name, pump_deck(includes, vdd, code, level, out), folder)
            wave = spice.read_wrdata(Path(folder) / out, ["i"])
            up = window_mean(wave["time"], wave["i"], UP_OFF - AVERAGE, UP_OFF)
            down = -window_mean(wave["time"], wave["i"], DN_OFF - AVERAGE, DN_OFF)
            idle = window_mean(wave["time"], wave["i"], UP_ON - AVERAGE, UP_ON)
            results[code, level] = (up, down, idle)
    return results


def lock_offset(includes, vdd, folder):
    """Net charge a cycle with UP and DN pulsed together, as an offset in ps."""
    starts = [k * LOCK_PERIOD for k in range(1, LOCK_CYCLES + 1)]
    pulses = (starts, LOCK_WIDTH)
    stop = (LOCK_CYCLES + 1) * LOCK_PERIOD
    name = "lock"
    deck = pump_deck(includes, vdd, NOMINAL_CODE, 0.35, f"{name}.txt", pulses, pulses, stop)
    spice.run(name, deck, folder)
    wave = spice.read_wrdata(Path(folder) / f"{name}.txt", ["i"])
    # skip the first cycles, as the dump and replica nodes settle
    begin = 4 * LOCK_PERIOD - LOCK_PERIOD / 8
    end = stop - LOCK_PERIOD / 8
    charge = window_mean(wave["time"], wave["i"], begin, end) * LOCK_PERIOD
    return charge


def preset_runs(includes, vdd, folder):
    results = {}
    for code in range(4):
        name = f"preset_c{code}"
        out = f"{name}.txt"
        spice.run(name, preset_deck(includes, vdd, code, out), folder)
        wave = spice.read_wrdata(Path(folder) / out, ["v", "i"])
        t = wave["time"]
        final = window_mean(t, wave["v"], PRESET_STOP - 50e-9, PRESET_STOP)
        settle = settle_time(t, wave["v"], final, SETTLE_TOL, PRESET_ON)
        start = (t >= PRESET_ON) & (t <= PRESET_ON + 2e-9)
        if not np.any(start):
            raise MeasureError("no samples just after the preset enable")
        drive = float(np.max(wave["i"][start]))
        results[code] = (final, settle, drive)
    return results


def figures(folder, includes, corner):
    """Pump, bias and preset figures as (name, value) pairs."""
    vdd = corner["vdd"]
    out = []
    pump = pump_currents(includes, vdd, folder)
    up, down, _ = pump[NOMINAL_CODE, 0.35]
    out += [("up_ua", up * 1e6), ("dn_ua", down * 1e6)]
    for vicp in LEVELS:
        u, d, _ = pump[NOMINAL_CODE, vicp]
        tag = f"{int(round(vicp * 100)):03d}"
        out += [(f"up_ua_{tag}", u * 1e6), (f"dn_ua_{tag}", d * 1e6)]
    out.append(("mismatch_pct", worst(mismatch_pct(u, d) for u, d, _ in pump.values())))
    out.append(("idle_na", worst(i for *_, i in pump.values()) * 1e9))
    nominal = pump[NOMINAL_CODE, 0.35][0]
    out.append(("trim_min_ratio", trim_ratio(pump[0, 0.35][0], nominal)))
    out.append(("trim_max_ratio", trim_ratio(pump[15, 0.35][0], nominal)))
    out.append(("icp_r1_mv", nominal * R1 * corner["rscale"] * 1e3))
    charge = lock_offset(includes, vdd, folder)
    out += [("lock_charge_ac", charge * 1e18), ("lock_offset_ps", charge / nominal * 1e12)]

    log = spice.run("static_on", static_deck(includes, vdd, 1), folder)
    out.append(("iref_ua", echoed(log, "iref") * 1e6))
    out.append(("preset_leak_na", worst(echoed(log, f"leak{k}") for k in range(len(TAPS))) * 1e9))
    log = spice.run("static_off", static_deck(includes, vdd, 0), folder)
    out.append(("iref_off_na", spice.measured(log, "iref") * 1e9))

    preset = preset_runs(includes, vdd, folder)
    out.append(("preset_settle_ns", max(preset[k][1] for k in range(3)) * 1e9))
    out.append(("preset_error_mv", worst(preset[k][0] - TAPS[k] for k in range(3)) * 1e3))
    out.append(("preset_drive_ua", min(preset[k][2] for k in range(3)) * 1e6))
    out += [(f"preset_v{k}", preset[k][0]) for k in range(4)]
    return out

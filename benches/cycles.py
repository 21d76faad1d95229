"""Ten reference cycles of the whole core on transistors, started in lock at 4.8 GHz.

Under signoff the bench reads the corner from the environment; with --corner it
runs on its own into build/dev/cycles/CORNER.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from dawrim import core, ebrm, measure, spice
from dawrim.filter import loop_filter
from dawrim.measure import MeasureError
from dawrim.spice import note

R_WORD = -43
CYCLES = 10

# FB lags REF by this much at the start, so the pump must raise VCTRL
PHASE_ERROR = 100e-12

# filter voltages are averaged over this long at each end, which takes out the ring's ripple
FILTER_WINDOW = 0.25e-9

# The RTL leaves reset between its CK edges 5 and 6. A release at the EBRM's pin this close to a
# CK edge may be taken on either edge, so the synchroniser's output names the edge instead.
RTL_RELEASE = 5.5
RELEASE_GUARD = 30e-12

# A correction counts only with at least this share of the charge that a linear pump gives for the
# run's own errors, because the ring's coupling into VCTRL and leakage move the filter too.
CHARGE_SHARE = 0.5


# pulse train against the RTL

def joined(early, late, seam, period=None):
    """Edges of a run that stopped at SEAM and of the run that carried on from there.

    LATE counts from the seam. With PERIOD, the gap across the seam must lie within half and one
    and a half periods, so an edge that both runs saw, or that neither did, fails.
    """
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float) + seam
    edges = np.concatenate([early[early < seam], late[late >= seam]])
    if period is not None:
        before, after = early[early < seam], late[late >= seam]
        if before.size == 0 or after.size == 0:
            raise MeasureError("no edge on one side of the seam")
        gap = after[0] - before[-1]
        if not 0.5 * period < gap < 1.5 * period:
            raise MeasureError(f"edges {gap * 1e12:.1f} ps apart across the seam, against a "
                               f"{period * 1e12:.1f} ps period")
    return edges


def capture_edge(clk, release, released, guard=RELEASE_GUARD):
    """Index of the CK edge on which the EBRM's first reset flip-flop takes the release.

    That is the first CK edge after RELEASE, the time at the EBRM's reset pin, unless RELEASE lies
    within GUARD of an edge. Then the synchroniser names it: its output rises after the edge that
    follows the capture (RELEASED, rising times), and the edge must be one of the two beside the
    release.
    """
    clk = np.asarray(clk, dtype=float)
    if clk.size < 2 or not np.isfinite(release):
        raise MeasureError("too few CK edges, or no release, to name the EBRM's first cycle")
    after = int(np.searchsorted(clk, release))
    if after == 0 or after >= clk.size:
        raise MeasureError("the release lies outside the CK edges")
    if min(clk[after] - release, release - clk[after - 1]) >= guard:
        return after
    candidates = (after, after + 1) if clk[after] - release < guard else (after - 1, after)
    rises = np.asarray(released, dtype=float)
    rises = rises[rises > release]
    if rises.size == 0:
        raise MeasureError("the EBRM's synchroniser output never rose after the release")
    index = int(np.searchsorted(clk, rises[0])) - 2
    if index not in candidates:
        raise MeasureError(f"the synchroniser took the release on CK edge {index}, not on edge "
                           f"{candidates[0]} or {candidates[1]} beside it")
    return index


def compare_train(clk, clkb, fb, capture, rtl):
    """Cycles whose FB pulse or phase differ from the RTL's, from the cycle of the release on.

    CLK, CLKB and FB are the rising edges of the transistor run, CAPTURE the CK edge that took the
    release (capture_edge), and RTL the RTL's own edges (benches.ebrm.rtl_events) in its periods.
    Returns the error count and both sequences.
    """
    clk = np.asarray(clk, dtype=float)
    first = capture - 1
    cycles = clk.size - first - 1
    if first < 0 or cycles < 1:
        raise MeasureError("no whole CK cycle after the release")
    period = float(np.median(np.diff(clk[first:])))
    measured = ebrm.cycle_sequence(clk, clkb, fb, clk[first] - period / 4, cycles)
    expected = ebrm.cycle_sequence(rtl["clk"], rtl["clkb"], rtl["fb"], RTL_RELEASE - 0.25, cycles)
    return ebrm.count_errors(measured, expected), measured, expected


def rtl_train(folder, cycles):
    """RTL edges for CYCLES cycles from its release, in its periods."""
    schedule = ebrm.steady_schedule(R_WORD, ref=int(RTL_RELEASE))
    return ebrm.rtl_events(folder, schedule, core.S_WORD, cycles + int(RTL_RELEASE) + 3)


# loop figures

def filter_charge(t, nodes, capacitance, begin, end, window=FILTER_WINDOW):
    """Charge that entered the filter from BEGIN to END, by the voltage of each capacitor.

    NODES maps a node to its waveform and CAPACITANCE the same node to the capacitance from it to
    ground. Each voltage is averaged over WINDOW before BEGIN and before END.
    """
    total = 0.0
    for node, value in capacitance.items():
        if node not in nodes:
            raise MeasureError(f"no waveform of the filter node {node}")
        v = nodes[node]
        total += value * (measure.window_mean(t, v, end - window, end)
                          - measure.window_mean(t, v, begin - window, begin))
    return total


def expected_charge(errors, icp):
    """Charge that a linear tri-state pump of current ICP delivers for the time errors ERRORS (FB - REF)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("no time errors, or one is not a number")
    current = float(np.asarray(icp, dtype=float))
    if not (np.isfinite(current) and current > 0):
        raise MeasureError(f"pump current {current:g} A is not a positive number")
    charge = current * float(np.sum(errors))
    if charge == 0:
        raise MeasureError("no time error to correct")
    return charge


def correction_sign(errors, icp, charge, vctrl_move, share=CHARGE_SHARE):
    """1 when the filter's net CHARGE has the sign of the charge that a pump of ICP delivers for the
    run's time ERRORS and at least SHARE of its size, and VCTRL moves the same way; -1 when both go
    the other way, the charge as large; otherwise 0.

    A positive error (FB later than REF) needs a faster ring, so positive charge and a rising VCTRL.
    """
    expected = expected_charge(errors, icp)
    charge, vctrl_move = np.asarray([charge, vctrl_move], dtype=float)
    if not (np.isfinite(charge) and np.isfinite(vctrl_move)):
        raise MeasureError("charge or VCTRL move is not a number")
    ratio = charge / expected
    direction = np.sign(vctrl_move) * np.sign(expected)
    if ratio >= share and direction > 0:
        return 1
    if ratio <= -share and direction < 0:
        return -1
    return 0


def supply_power(t, current, vdd, start, stop):
    """Mean power from a supply of VDD whose source current is CURRENT (negative when it delivers)."""
    return -vdd * measure.window_mean(t, current, start, stop)


# runs

def closed_run(inc, folder, setup, start):
    """Ten cycles from the start run's state, the filter at the rest voltage and REF PHASE_ERROR
    ahead of the predicted FB train."""
    vdd = setup["vdd"]
    fb = core.edges(start["wave"], "fb", vdd)
    fb = fb[fb > start["snap"]]
    if fb.size < 1:
        raise MeasureError("no FB edge after the start run's snapshot")
    first_fb = fb[0] - start["snap"]
    rest = start["vctrl"] + (setup["target"] - start["f"]) / setup["kvco"]
    ref = core.aligned_ref(first_fb, setup["target"], CYCLES, start["pulses"], setup["r"]) - PHASE_ERROR
    release = min(ref[0], first_fb) - core.PFD_LEAD
    stop = ref[0] + CYCLES * core.PERIOD
    analog = core.analog_state(inc, folder, rest, setup["trim"], vdd)
    # a source edge starts EDGE/2 before it crosses mid-rail
    wave = core.run_core(inc, folder, setup, stop, ref=ref - start["ref_delay"] - core.EDGE / 2,
                         pfd_release=release, preset=rest, analog=analog, state=start["state"], supply=True)
    note(f"closed loop: preset {rest * 1e3:.3f} mV, first FB edge predicted {first_fb * 1e9:.4f} ns, "
         f"REF {PHASE_ERROR * 1e12:.0f} ps ahead, detector released at {release * 1e9:.4f} ns")
    return wave, release


def count_figures(folder, setup, start, wave):
    """EBRM pulse train of the start and closed runs against the RTL."""
    vdd = setup["vdd"]
    early, snap = start["wave"], start["snap"]
    rstb = core.edges(early, "rstb", vdd)
    rstb = rstb[rstb > core.START_RELEASE - core.EDGE]
    if rstb.size != 1:
        raise MeasureError(f"{rstb.size} rising edges of the EBRM's reset in the start run, one expected")

    clk_early, clk_late = core.edges(early, "ck", vdd), core.edges(wave, "ck", vdd)
    period = float(np.median(np.diff(clk_early[clk_early > rstb[0]])))
    clk = joined(clk_early, clk_late, snap, period)
    clkb = joined(core.edges(early, "ckb", vdd), core.edges(wave, "ckb", vdd), snap, period)
    fb = joined(core.edges(early, "fb", vdd), core.edges(wave, "fb", vdd), snap)
    capture = capture_edge(clk, rstb[0], core.edges(early, "released", vdd))

    rtl = rtl_train(Path(folder) / "rtl", clk.size - capture)
    errors, measured, expected = compare_train(clk, clkb, fb, capture, rtl)
    note(f"EBRM: released at {rstb[0] * 1e9:.4f} ns, taken on CK edge {capture}, {measured.size} cycles "
         f"compared, {np.count_nonzero(measured)} FB pulses")
    if errors:
        note(f"measured {''.join(map(str, measured))}")
        note(f"expected {''.join(map(str, expected))}")
    return errors, measured.size


def loop_figures(setup, wave, release, netlist, corner):
    vdd = setup["vdd"]
    t = wave["time"]
    ref_edges, fb_edges = core.edges(wave, "ref", vdd), core.edges(wave, "fb", vdd)
    if ref_edges.size != CYCLES:
        raise MeasureError(f"{ref_edges.size} REF edges at the detector, {CYCLES} driven")
    error = measure.pair_errors(ref_edges, fb_edges)
    preset_error = float(np.mean(error[:core.PATTERN]))
    final_error = float(np.mean(error[-core.PATTERN:]))

    lf = loop_filter(netlist, corner)
    stop = t[-1]
    charge = filter_charge(t, wave, {"c1": lf["c1"], "icp": lf["c2"], "vctrl": lf["c3"]}, release, stop)
    expected = expected_charge(error, setup["icp"])
    vctrl_before = measure.window_mean(t, wave["vctrl"], release - FILTER_WINDOW, release)
    vctrl_move = measure.window_mean(t, wave["vctrl"], ref_edges[CYCLES - core.PATTERN], stop) - vctrl_before
    power = supply_power(t, wave["supply"], vdd, stop - CYCLES * core.PERIOD, stop)
    note(f"time error {preset_error * 1e12:+.1f} ps over the first five cycles, {final_error * 1e12:+.1f} ps "
         f"over the last five, {np.sum(error) * 1e12:+.1f} ps summed; filter charge {charge * 1e15:+.2f} fC "
         f"against {expected * 1e15:+.2f} fC at {setup['icp'] * 1e6:.2f} uA, VCTRL {vctrl_move * 1e3:+.3f} mV")
    return {"correction_sign": correction_sign(error, setup["icp"], charge, vctrl_move), "power_mw": power * 1e3,
            "preset_error_ps": preset_error * 1e12, "final_error_ps": final_error * 1e12,
            "charge_fc": charge * 1e15, "charge_expected_fc": expected * 1e15, "charge_ratio": charge / expected,
            "vctrl_move_mv": vctrl_move * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run on its own at this corner")
    parser.add_argument("--options", default="", help="extra ngspice options of the transistor runs")
    parser.add_argument("--tmax", type=float, default=core.TMAX, help="maximum time step of the transistor runs (s)")
    args = parser.parse_args()

    folder, inc = spice.bench_folder("cycles", args.corner, core.CELLS)
    corner = spice.corner()
    netlist = Path(spice.env("SIGNOFF_NETLIST")).read_text()
    cpu = {}

    mark = spice.cpu_seconds()
    setup = core.fit_setting(inc, folder / "fit", corner, netlist, r=R_WORD)
    setup.update(tmax=args.tmax, options=args.options)
    note(f"band {setup['band']} ({setup['band_tap'] / 1e9:.4f} GHz at the middle tap), K_VCO/N "
         f"{setup['kvco_over_n'] / 1e6:.1f} MHz/V, trim {setup['trim']}, rest {setup['v0'] * 1e3:.2f} mV "
         f"in the fitted table")
    cpu["fit"] = spice.cpu_seconds() - mark

    mark = spice.cpu_seconds()
    start = core.start_run(inc, folder / "start", setup)
    cpu["start"] = spice.cpu_seconds() - mark

    mark = spice.cpu_seconds()
    wave, release = closed_run(inc, folder / "closed", setup, start)
    cpu["closed"] = spice.cpu_seconds() - mark

    problems = []
    try:
        errors, compared = count_figures(folder, setup, start, wave)
        spice.figure("count_errors", errors, "{:d}")
        spice.figure("compared_cycles", compared, "{:d}")
    except MeasureError as error:
        problems.append(f"count: {error}")
    try:
        for name, value in loop_figures(setup, wave, release, netlist, corner).items():
            spice.figure(name, value, "{:d}" if name == "correction_sign" else "{:.6g}")
    except MeasureError as error:
        problems.append(f"loop: {error}")
    spice.figure("band", setup["band"], "{:d}")
    spice.figure("trim", setup["trim"], "{:d}")
    note("CPU seconds: " + ", ".join(f"{name} {value:.0f}" for name, value in cpu.items())
         + f"; transient at a {wave['tmax'] * 1e12:.0f} ps maximum step")
    spice.figure("cpu_s", spice.cpu_seconds())
    if problems:
        raise MeasureError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""EBRM on transistors against its RTL: pulse train, FB pulse width and select-loop delay."""

import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from dawrim import spice
from dawrim.measure import MeasureError, edge_times

RTL = spice.ROOT / "rtl/ebrm.sv"

S_WORD = 5
RATES_GHZ = (1.2, 2.76)
R_WORDS = (-43, -19)
LOOP_BUDGET_PS = 308.0

# stimulus in clock cycles: LOAD high from the start, RSTB released in a low phase
LOAD_FALL = 3.75
RESET_RELEASE = 4.75
CYCLES_AFTER_RESET = 50

# nodes that close the select loop and the phase choice, sampled on CLK
LOOP_NODES = ("sum0_n", "sum1", "sum2_n", "sum3", "sum4_n", "sum5", "carry6", "early_next_n")

# A 10 ps step limit failed with "timestep too small" on the first clock
# edge, and 5 ps without a source resistance failed later in the run.
MAX_STEP_PS = 2
SOURCE_OHMS = "2k"

# The operating point does not converge at ff (-40 C), so every run starts
# from zero with the supply ramped before the first clock edge.
SUPPLY = "Vdd vdd 0 PWL(0 0 50p {vdd})"

NO_PULSE, CLK_PHASE, CLKB_PHASE, SEVERAL = 0, 1, 2, 3


# pulse train to cycle sequence

def cycle_sequence(clk_rises, clkb_rises, fb_rises, start, cycles):
    """Phase of the FB pulse in each clock cycle from START on.

    Cycle k runs from the k-th CLK rising edge at or after START to the
    next one. Every FB rising edge is charged to the latest CLK or CLKB
    rising edge at or before it: 1 for CLK, 2 for CLKB, 0 for none and 3
    for more than one edge in a cycle.
    """
    clk = np.asarray(clk_rises, dtype=float)
    clkb = np.asarray(clkb_rises, dtype=float)
    fb = np.asarray(fb_rises, dtype=float)
    clk = clk[clk >= start]
    if clk.size < cycles + 1:
        raise MeasureError(f"{clk.size} CLK edges after the start, {cycles + 1} needed")
    if clkb.size == 0:
        raise MeasureError("no CLKB edges")
    bounds = clk[: cycles + 1]
    sequence = np.zeros(cycles, dtype=int)
    for t in fb[(fb >= bounds[0]) & (fb < bounds[-1])]:
        last_clk = clk[clk <= t].max()
        earlier_b = clkb[clkb <= t]
        phase = CLK_PHASE
        if earlier_b.size and earlier_b.max() > last_clk:
            phase = CLKB_PHASE
        k = int(np.searchsorted(bounds, last_clk, side="right")) - 1
        sequence[k] = SEVERAL if sequence[k] != NO_PULSE else phase
    return sequence


def count_errors(measured, expected):
    """Cycles whose pulse presence or phase differ; the sequences must be equally long."""
    a = np.asarray(measured, dtype=int)
    b = np.asarray(expected, dtype=int)
    if a.shape != b.shape or a.size == 0:
        raise MeasureError(f"sequences of {a.size} and {b.size} cycles")
    return int(np.count_nonzero(a != b))


def pulse_widths(t, v, threshold):
    """High time of every complete FB pulse."""
    rises = edge_times(t, v, threshold, rising=True)
    falls = edge_times(t, v, threshold, rising=False)
    widths = []
    for r in rises:
        after = falls[falls > r]
        if after.size:
            widths.append(after[0] - r)
    if not widths:
        raise MeasureError("no complete FB pulse")
    return np.array(widths)


def runt_count(t, v, vdd):
    """Pulses that pass a fifth of the supply on the way up but not four fifths."""
    low = edge_times(t, v, 0.2 * vdd, rising=True)
    high = edge_times(t, v, 0.8 * vdd, rising=True)
    return abs(low.size - high.size)


def settle_delay(t, v, threshold, clk_rises, first, last):
    """Longest time from a CLK rising edge to the last crossing of V before the next one.

    Only cycles FIRST to LAST - 1 count; a cycle without a crossing adds nothing.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    crossings = np.sort(np.concatenate([edge_times(t, v, threshold, True),
                                        edge_times(t, v, threshold, False)]))
    clk = np.asarray(clk_rises, dtype=float)
    if last >= clk.size:
        raise MeasureError("cycle range runs past the CLK edges")
    worst = 0.0
    for k in range(first, last):
        inside = crossings[(crossings > clk[k]) & (crossings < clk[k + 1])]
        if inside.size:
            worst = max(worst, inside[-1] - clk[k])
    return worst


# expected pulse train from the RTL

RTL_BENCH = r"""
`timescale 1ps / 1fs
module ebrm_cycles;
  real period, load_fall, release_at;
  integer cycles, s_value, r_value;
  logic clk = 1'b0, load = 1'b1, rst_n = 1'b0;
  logic [6:0] s, r;
  logic fb;
  logic [6:0] acc;
  logic sel;

  ebrm dut (.clk(clk), .clkb(~clk), .s(s), .r(r), .load(load), .rst_n(rst_n),
            .fb(fb), .acc(acc), .sel(sel));

  always @(posedge clk) $display("clk %0.3f", $realtime);
  always @(negedge clk) $display("clkb %0.3f", $realtime);
  always @(posedge fb) $display("fb %0.3f", $realtime);

  initial begin
    if (!$value$plusargs("period=%f", period)) $fatal(1, "no period");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no cycles");
    if (!$value$plusargs("s=%d", s_value)) $fatal(1, "no s");
    if (!$value$plusargs("r=%d", r_value)) $fatal(1, "no r");
    if (!$value$plusargs("load_fall=%f", load_fall)) $fatal(1, "no load_fall");
    if (!$value$plusargs("release=%f", release_at)) $fatal(1, "no release");
    s = s_value[6:0];
    r = r_value[6:0];
    fork
      forever begin
        #(period / 2) clk = 1'b1;
        #(period / 2) clk = 1'b0;
      end
      begin
        #(load_fall * period + period / 2) load = 1'b0;
      end
      begin
        #(release_at * period + period / 2) rst_n = 1'b1;
      end
      begin
        #((cycles + 1) * period) $display("done");
        $finish;
      end
    join
  end
endmodule
"""


def rtl_sequence(folder, s_word, r_word, cycles_total, start_cycle, cycles):
    """Cycle sequence of rtl/ebrm.sv under the bench's stimulus, counted in cycles."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasureError("iverilog is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ebrm_cycles.sv").write_text(RTL_BENCH)
    binary = folder / "ebrm_cycles.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RTL), str(folder / "ebrm_cycles.sv")],
                   check=True, capture_output=True, text=True)
    period = 1000.0
    out = subprocess.run(
        ["vvp", "-n", str(binary), f"+period={period}", f"+cycles={cycles_total}",
         f"+s={s_word}", f"+r={r_word}", f"+load_fall={LOAD_FALL}", f"+release={RESET_RELEASE}"],
        check=True, capture_output=True, text=True).stdout
    if "done" not in out:
        raise MeasureError("RTL run did not finish")
    events = {"clk": [], "clkb": [], "fb": []}
    for line in out.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in events:
            events[parts[0]].append(float(parts[1]))
    # the RTL clock rises at (k + 1/2) periods; reset lifts in cycle RESET_RELEASE
    start = (start_cycle + 0.5) * period - period / 4
    return cycle_sequence(events["clk"], events["clkb"], events["fb"], start, cycles)


# transistor deck

def pwl_clock(period, t0, cycles, edge, complement=False):
    """Raw source for a kit inverter whose output rises at t0 + k*period.

    COMPLEMENT gives the same time points with the levels swapped, so the
    two inverter outputs are complementary from the first point on.
    """
    high, low = ("0", "{vdd}") if complement else ("{vdd}", "0")
    points = [(0.0, high)]
    for k in range(cycles + 2):
        fall = t0 + k * period
        rise = fall + period / 2
        points += [(fall - edge / 2, high), (fall + edge / 2, low),
                   (rise - edge / 2, low), (rise + edge / 2, high)]
    return " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)


def step_source(level_before, level_after, at, edge):
    return f"PWL(0 {level_before} {(at - edge / 2) * 1e12:.3f}p {level_before} " \
           f"{(at + edge / 2) * 1e12:.3f}p {level_after})"


def driven(name, node, waveform):
    """PWL source behind a source resistance, to feed a kit inverter."""
    return [f"V{name} {node}_src 0 {waveform}", f"R{name} {node}_src {node} {SOURCE_OHMS}"]


def deck(includes, rate_ghz, s_word, r_word, cycles_total, data_file):
    period = 1e-9 / rate_ghz
    t0 = period / 2
    edge = 20e-12
    stop = t0 + (cycles_total + 0.9) * period
    lines = ["* ebrm bench", includes.strip(), SUPPLY, "Vss vss 0 0"]

    # complementary clocks through kit inverters
    lines += driven("clk", "clk_raw", f"PWL({pwl_clock(period, t0, cycles_total, edge)})")
    lines += driven("clkb", "clkb_raw", f"PWL({pwl_clock(period, t0, cycles_total, edge, True)})")
    lines.append("Xclk vss vdd clk_raw clk INVx2_tb")
    lines.append("Xclkb vss vdd clkb_raw clkb INVx2_tb")

    # LOAD and RSTB in a CLK low phase, inverted sources
    load_fall = t0 + LOAD_FALL * period
    release = t0 + RESET_RELEASE * period
    lines += driven("load", "load_raw", step_source("0", "{vdd}", load_fall, edge))
    lines += driven("rst", "rst_raw", step_source("{vdd}", "0", release, edge))
    lines.append("Xload vss vdd load_raw load INVx1_tb")
    lines.append("Xrst vss vdd rst_raw rstb INVx1_tb")

    # words through inverters
    ports = []
    for name, value in (("s", s_word), ("r", r_word)):
        bits = value & 0x7F
        for i in range(6, -1, -1):
            level = "0" if (bits >> i) & 1 else "{vdd}"
            lines.append(f"V{name}{i}_raw {name}{i}_raw 0 {level}")
            lines.append(f"X{name}{i} vss vdd {name}{i}_raw {name}{i} INVx1_tb")
            ports.append(f"{name}{i}")
    s_ports = " ".join(p for p in ports if p.startswith("s"))
    r_ports = " ".join(p for p in ports if p.startswith("r"))
    lines.append(f"Xdut clk clkb {s_ports} {r_ports} load rstb fb vdd vss ebrm")
    lines.append("Cfb fb 0 1f")
    probes = " ".join(["v(clk)", "v(clkb)", "v(fb)"] + [f"v(xdut.{n})" for n in LOOP_NODES])
    lines += [
        ".options method=trap",
        ".control",
        f"tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP_PS}p uic",
        f"wrdata {data_file} {probes}",
        "echo DECK_DONE",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", period, release


SETUP_OFFSETS_PS = tuple(range(-15, 50, 5))


def setup_deck(includes, data_file):
    """Accumulator flip-flops with data edges at several offsets before one CLK edge."""
    clock_edge = 600e-12
    edge = 20e-12
    lines = ["* ebrm accumulator flip-flop setup", includes.strip(), SUPPLY, "Vss vss 0 0",
             "Vclk_raw clk_raw 0 PWL(0 0 190p 0 210p {vdd} 390p {vdd} 410p 0 "
             f"{(clock_edge - edge / 2) * 1e12:.3f}p 0 {(clock_edge + edge / 2) * 1e12:.3f}p {{vdd}})",
             "Xclk vss vdd clk_raw clk_n INVx2_tb",
             "Xclkb vss vdd clk_n clk INVx2_tb"]
    probes = ["v(clk)"]
    for rising in (True, False):
        before, after = ("{vdd}", "0") if rising else ("0", "{vdd}")
        for offset in SETUP_OFFSETS_PS:
            name = f"{'r' if rising else 'f'}{offset}"
            at = clock_edge - offset * 1e-12
            lines.append(f"Vd{name} d{name}_raw 0 {step_source(before, after, at, edge)}")
            lines.append(f"Xd{name} vss vdd d{name}_raw d{name} INVx1_tb")
            lines.append(f"Xq{name} vss vdd clk d{name} vdd vdd q{name} ebrm_DFFASRHQNx1")
            lines.append(f"Cq{name} q{name} 0 1f")
            probes += [f"v(d{name})", f"v(q{name})"]
    lines += [".options method=trap", ".control", "tran 1p 900p 0 2p uic",
              f"wrdata {data_file} {' '.join(probes)}", "echo DECK_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def setup_time(t, clk, data, outputs, threshold, slack=1.2):
    """Smallest data-to-clock time from which every larger one captures in time.

    DATA and OUTPUTS are lists of waveforms, one flip-flop each, whose data
    moves once between the last two clock edges. A flip-flop captures when
    its output crosses once after the last edge, within SLACK times the
    clock-to-output of the one with the earliest data. When every one
    captures, the latest data time is returned, an upper bound.
    """
    edges = edge_times(t, clk, threshold, rising=True)
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    clock = edges[-1]
    offsets, delays = [], []
    for d, q in zip(data, outputs):
        d_edges = np.concatenate([edge_times(t, d, threshold, True), edge_times(t, d, threshold, False)])
        d_edges = d_edges[d_edges > edges[-2]]
        if d_edges.size != 1:
            raise MeasureError("a data input must move exactly once between the clock edges")
        q_edges = np.concatenate([edge_times(t, q, threshold, True), edge_times(t, q, threshold, False)])
        q_edges = q_edges[q_edges > clock]
        offsets.append(clock - d_edges[0])
        delays.append(q_edges[0] - clock if q_edges.size == 1 else np.inf)
    order = np.argsort(offsets)[::-1]
    offsets = np.array(offsets)[order]
    delays = np.array(delays)[order]
    if not np.isfinite(delays[0]):
        raise MeasureError("the earliest data edge was not captured")
    good = delays <= slack * delays[0]
    if good.all():
        return offsets[-1]
    return offsets[np.argmin(good) - 1]


def accumulator_setup(includes, folder):
    """Setup time of the accumulator flip-flop, the worse of rising and falling data."""
    text, probes = setup_deck(includes, "ebrm_setup.dat")
    spice.run("ebrm_setup", text, folder)
    names = [p[2:-1] for p in probes]
    wave = spice.read_wrdata(Path(folder) / "ebrm_setup.dat", names)
    half = 0.5 * spice.corner()["vdd"]
    data = [wave[n] for n in names[1::2]]
    outputs = [wave[n] for n in names[2::2]]
    count = len(SETUP_OFFSETS_PS)
    return max(setup_time(wave["time"], wave["clk"], data[:count], outputs[:count], half),
               setup_time(wave["time"], wave["clk"], data[count:], outputs[count:], half))


def run_case(includes, folder, corner, rate_ghz, r_word, cycles=CYCLES_AFTER_RESET):
    name = f"ebrm_{corner}_{str(rate_ghz).replace('.', 'g')}_r{-r_word}"
    cycles_total = int(np.ceil(RESET_RELEASE)) + cycles + 1
    text, _, release = deck(includes, rate_ghz, S_WORD, r_word, cycles_total, f"{name}.dat")
    began = time.time()
    spice.run(name, text, folder)
    seconds = time.time() - began
    columns = ["clk", "clkb", "fb"] + list(LOOP_NODES)
    wave = spice.read_wrdata(Path(folder) / f"{name}.dat", columns)
    t = wave["time"]
    half = 0.5 * spice.corner()["vdd"]

    clk = edge_times(t, wave["clk"], half, rising=True)
    clkb = edge_times(t, wave["clkb"], half, rising=True)
    fb = edge_times(t, wave["fb"], half, rising=True)
    measured = cycle_sequence(clk, clkb, fb, release, cycles)
    expected = rtl_sequence(Path(folder) / "rtl", S_WORD, r_word, cycles_total,
                            int(np.ceil(RESET_RELEASE)), cycles)
    errors = count_errors(measured, expected)

    # FB from the reset release on, past the supply ramp
    running = t >= release
    widths = pulse_widths(t[running], wave["fb"][running], half)
    runts = runt_count(t[running], wave["fb"][running], 2 * half)
    first = int(np.searchsorted(clk, release))
    delay = max(settle_delay(t, wave[n], half, clk, first, first + cycles - 1)
                for n in LOOP_NODES)
    return {
        "name": name,
        "errors": errors,
        "min_width": float(widths.min()),
        "runts": runts,
        "delay": delay,
        "seconds": seconds,
        "measured": measured,
        "expected": expected,
    }


def figures(folder, includes, corner, rates=RATES_GHZ, r_words=R_WORDS, cycles=CYCLES_AFTER_RESET):
    """EBRM figures against the RTL as (name, value) pairs."""
    includes += spice.bench_cells(folder, ["INVx1", "INVx2"])
    out, results = [], []
    for rate in rates:
        for r_word in r_words:
            result = run_case(includes, folder, corner["name"], rate, r_word, cycles)
            results.append((rate, result))
            tag = f"{str(rate).replace('.', 'g')}_r{-r_word}"
            out += [(f"count_errors_{tag}", result["errors"]),
                    (f"fb_min_width_ps_{tag}", result["min_width"] * 1e12),
                    (f"fb_runts_{tag}", result["runts"]),
                    (f"loop_delay_ps_{tag}", result["delay"] * 1e12),
                    (f"run_seconds_{tag}", result["seconds"])]
            if result["errors"]:
                print(f"measured {''.join(map(str, result['measured']))}")
                print(f"expected {''.join(map(str, result['expected']))}")

    out.append(("count_errors", sum(r["errors"] for _, r in results)))
    out.append(("fb_min_width_ps", 1e12 * min(r["min_width"] for _, r in results)))
    out.append(("fb_runts", sum(r["runts"] for _, r in results)))
    for rate in sorted({rate for rate, _ in results}):
        widths = [r["min_width"] for q, r in results if q == rate]
        out.append((f"fb_min_width_ps_{str(rate).replace('.', 'g')}", 1e12 * min(widths)))
    delay = max(r["delay"] for _, r in results)
    setup = accumulator_setup(includes, folder)
    out += [("loop_delay_ps", 1e12 * delay), ("setup_ps", 1e12 * setup),
            ("loop_margin_ps", LOOP_BUDGET_PS - 1e12 * (delay + setup))]
    return out

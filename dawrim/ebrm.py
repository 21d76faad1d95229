"""EBRM pulse trains: the RTL's own run and the cycle-by-cycle comparison against it."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from dawrim import spice
from dawrim.measure import MeasureError

RTL = spice.ROOT / "rtl/ebrm.sv"
S_WORD = 5

# The shortest reference period is 4.8 CK cycles (R = -19); the bench takes
# a reference cycle as 5 CK cycles, the tightest spacing the logic can give.
REF_CYCLES = 5

NO_PULSE, CLK_PHASE, CLKB_PHASE, SEVERAL = 0, 1, 2, 3


def steady_schedule(word, ref=REF_CYCLES):
    """Reset release with one word and LOAD left high."""
    return [(0.0, "r", word), (0.5, "load", 1), (0.5 + ref, "rst_n", 1)]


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


RTL_PERIOD_PS = 1000.0


def rtl_bench(schedule, s_word, cycles):
    """Icarus bench of rtl/ebrm.sv under SCHEDULE, CK rising at (k + 1/2) periods."""
    period = RTL_PERIOD_PS
    lines, now = [], 0.0
    for cycle, signal, value in schedule:
        at = (cycle + 0.5) * period if cycle > 0 else 0.0
        if at > now:
            lines.append(f"    #({at - now:.3f});")
            now = at
        lines.append(f"    {signal} = 7'({value});" if signal == "r" else f"    {signal} = 1'b{value};")
    events = "\n".join(lines)
    return f"""`timescale 1ps / 1fs
module ebrm_cycles;
  logic clk = 1'b0, load = 1'b0, rst_n = 1'b0;
  logic [6:0] s = 7'd{s_word}, r = 7'd0;
  logic fb, sel;
  logic [6:0] acc;

  ebrm dut (.clk(clk), .clkb(~clk), .s(s), .r(r), .load(load), .rst_n(rst_n),
            .fb(fb), .acc(acc), .sel(sel));

  always @(posedge clk) $display("clk %0.3f", $realtime);
  always @(negedge clk) $display("clkb %0.3f", $realtime);
  always @(posedge fb) $display("fb %0.3f", $realtime);
  always @(negedge clk)
    if ($realtime > {period:.1f} && (^{{fb, acc, sel}}) === 1'bx)
      $display("unknown %0.3f", $realtime);

  initial forever begin
    #({period / 2:.3f}) clk = 1'b1;
    #({period / 2:.3f}) clk = 1'b0;
  end

  initial begin
{events}
  end

  initial begin
    #({(cycles + 1) * period:.3f});
    $display("done");
    $finish;
  end
endmodule
"""


def rtl_events(folder, schedule, s_word, cycles):
    """CLK, CLKB and FB rising edges of the RTL, in RTL periods."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasureError("iverilog is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ebrm_cycles.sv").write_text(rtl_bench(schedule, s_word, cycles))
    binary = folder / "ebrm_cycles.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RTL),
                            str(folder / "ebrm_cycles.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"RTL bench did not build: {build.stderr.strip()}")
    out = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True).stdout
    if "done" not in out:
        raise MeasureError("RTL run did not finish")
    if "unknown" in out:
        raise MeasureError("RTL output unknown after the first clock edge")
    events = {"clk": [], "clkb": [], "fb": []}
    for line in out.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in events:
            events[parts[0]].append(float(parts[1]) / RTL_PERIOD_PS)
    return {name: np.array(times) for name, times in events.items()}

# Dawrim

Dawrim is a per-tile clock generator for a many-tile accelerator on ASAP7: a 2.4 to 4.8 GHz
fractional-N ring PLL whose divider is an enhanced bit-rate multiplier (EBRM). The EBRM has no
delta-sigma noise to filter, so the loop keeps a 3 MHz bandwidth and a tile relocks within
microseconds when its voltage changes. The reference is 250 MHz, S = 5, and R from -19 to -43 sets
f_VCO = 2 f_ref (S+|R|)/S on a 100 MHz grid. The design runs from 0.7 V +-5% over -40 to 125 C, on
the kit's predictive FinFET models, and is pre-layout.

```
 REF 250 MHz --> PFD --UP/DN--> pump --ICP--> filter --VCTRL--> ring, 5 stages --P/N--> out buf --> CLKOUT
                  ^              ^ TRIM        ^ PRESET          BAND[4:0]   |
                  |              +-- bias -----+                             +--> TSPC /2 --> /8 --> CNTCLK
                  |                                                          +--> TSPC /2 --CK/CKB--+
                  +--------------------------- FB <------- EBRM, 7 b, SLVT cells <------------------+
```

`pll_ctrl` (`rtl/`) calibrates the ring's bands and gains from cold, picks a band, a pump trim and
a preset tap for every word, and declares lock from a CNTCLK count. Its reference is
`doc/logic.md`.

## Results

Each figure names the run that made it and what was simulated. "Transistors" means the block's
schematic netlist on the kit's BSIM-CMG models, with 0.15 fF on every local net; nothing is laid
out. The EBRM, the detector's flip-flops and the divide-by-eight use transistor-level copies of the
kit's SLVT cells. "Model" means the real-number model below, fitted to the transistor benches at the
same corner. The limits are those of `signoff/dawrim.limits.toml`, and rows marked "project" are
this project's own, in `signoff/dawrim.toml`.

| Row | tt | ss | ff | Limit | Run | Source |
|---|---|---|---|---|---|---|
| `ring_low`, slowest band at 0.2 V (GHz) | 2.045 | 1.696 | 2.331 | at most 2.4 | C | transistors |
| `ring_high`, fastest band at 0.5 V (GHz) | 6.064 | 4.901 | 7.145 | at least 4.8 | C | transistors |
| `ring_overlap` (%) | 7.26 | 7.22 | 7.05 | at least 3 | C | transistors |
| `ring_steps`, largest step (%), project | 3.91 | 3.85 | 3.98 | at most 6 | C | transistors |
| `ring_fine_range`, smallest (%), project | 11.34 | 11.24 | 11.24 | at least 10.5 | C | transistors |
| `ring_start`, failed starts, project | 0 | 0 | 0 | 0 | C | transistors |
| `ring_drift` (%), project | +0.0014 | -0.0044 | -0.0032 | within 0.05 | C | transistors |
| `ebrm_against_rtl`, cycle errors, project | 0 | 0 | 0 | 0 | C | transistors against RTL |
| `ebrm_pulse`, narrowest FB pulse (ps), project | 181.1 | 182.4 | 180.3 | at least 120 | C | transistors |
| `pfd_reset_pulse` (ps), project | 41.0 | 54.7 | 32.6 | 30 to 70 | C | transistors |
| `pfd_dead_zone` (ps), project | 0 | 0 | 0 | at most 2 | C | transistors |
| `tspc_speed`, margin above the fastest band (%), project | 50 | 50 | 50 | at least 10 | C | transistors |
| `pump_match`, up against down (%), project | 0.51 | 0.97 | 0.51 | within 5 | C | transistors |
| `pump_tracking`, I_CP R1 at code 8 (%), project | -1.08 | +1.78 | -1.89 | within 5 | C | transistors |
| `pump_mismatch`, sigma over 32 seeds (%), project | 1.99 | | | at most 3, tt | C | transistors |
| `preset_taps` (mV), project | -4.07 | +4.35 | -3.99 | within 10 | C | transistors |
| `preset_leakage` (nA), project | 0.70 | 2.90 | 1.05 | at most 10 | C | transistors |
| `clkout_duty`, error at 4.8 GHz into 50 fF (%), project | -1.24 | -2.19 | -0.77 | within 5 | C | transistors |
| `static_phase_error`, worst over 32 mismatch seeds (ps) | 14.9 | 19.3 | 12.1 | at most 100 | P | transistors |
| `bandwidth_low` (MHz) | 2.71 | 3.01 | 2.34 | at least 2 | C | model |
| `bandwidth_high` (MHz) | 3.56 | 3.94 | 3.04 | at most 4 | C | model |
| `peaking` (dB) | 0.73 | 0.59 | 1.08 | at most 1.5 | C | model |
| `relock_band` (us) | 1.03 | 0.92 | 1.10 | at most 2 | C | model |
| `relock_range` (us) | 2.43 | 2.83 | 3.45 | at most 6 | C | model |
| `fractional_spur` (dBc) | -48.6 | -54.0 | -42.8 | at most -30 | C | model |
| `model_assertions`, project | 0 | 0 | 0 | 0 | C | model |
| `jitter` and `jitter_stretch`, random jitter at 4.8 GHz (ps) | 2.05 | | | at most 5, stretch 4, tt | C | estimate from transistor-level sensitivities and .noise |
| `logic_bench`, failures | 0 | | | 0 | C | RTL around the model |
| `logic_reset`, unknown outputs | 0 | | | 0 | C | RTL in Icarus |
| `lock_typical` and `lock_corners`, frequency error (%) | -0.056 | -0.053 | -0.042 | within 0.1 | C, F at ff | transistors |
| `lock_typical_phase` and `lock_corners_phase` (ps) | 32.2 | 38.7 | 34.9 | at most 50 | C, F at ff | transistors |
| `model_agreement` (%) | 1.74 | 2.01 | 2.97 | at most 20 | C, F at ff | model against transistors |
| `cycles_count`, EBRM cycles against the RTL | 0 | 0 | 0 | 0 | Y | transistors against RTL |
| `cycles_sign` | 1 | 1 | 1 | at least 1 | Y | transistors |
| `power` at 4.8 GHz (mW) | 3.07 | | | at most 32, tt | Y | transistors |
| `settle_frequency`, frequency error (%) | +0.0175 | -0.0299 | +0.0140 | within 0.1 | S | transistors (detector, pump, bias, filter), behavioural ring and dividers |
| `settle_phase` (ps) | 24.4 | 41.9 | 19.7 | at most 50 | S | same |

Runs: C is the CI run recorded under CI time (`bash .ci/run` on a clean clone of commit f0714e4),
whose figures equal those of the earlier `signoff sim` runs of the ring, model and logic benches
and, but for the detector's rows, of the blocks bench. P is `make pfdcp-corners` (`signoff sim
signoff/outside_ci.toml pfdcp --corner CORNER`) on commit 4f4e354, S the settle bench at tt on
commit 366b753 (`signoff sim`, when it was in the configuration) and at ss and ff through `make
settle-corners` (Settling bench), F the loop bench at ff on commit 716c0c4 (`signoff sim`), and Y
the cycles bench (Cycles bench). S, Y and F ran with the former detector, whose reset path of the
smallest cells gave a pulse 7 to 10 ps longer (Doubled wire loads); they have not been repeated on
the present one (commit 4f4e354). In CI the loop bench at ff stops after its start run (Loop
bench), and the pfdcp, settle and cycles benches are not in the sign-off yet.
The rows of the specification that are not built yet stand in `signoff/pending`
with their reasons, as does every figure not met. The ring's tuning curves at tt are
`doc/plots/ring_tuning.png`, the lock transient at tt is `doc/plots/lock_tt.png`, and the phase
noise by source at 4.8 GHz is `doc/plots/phase_noise.png`.

## Blocks

| Block | Netlist | Bench | Rows |
|---|---|---|---|
| Phase detector | `blocks/pfd.sp` | `blocks`, digital group (`benches/digital.py`) | `pfd_reset_pulse`, `pfd_dead_zone` |
| Detector and pump with mismatch | `blocks/pfd.sp`, `blocks/cp.sp`, `blocks/bias.sp`, `blocks/lf.sp` | `pfdcp` (`benches/pfdcp.py`, run on its own) | `static_phase_error` |
| Charge pump | `blocks/cp.sp`, from `tools/pump_netlist.py` | `pump` (`benches/cp.py`, the blocks bench's pump group run alone) | `pump_match`, `pump_tracking`, `pump_mismatch` |
| Bias and preset | `blocks/bias.sp`, from `tools/pump_netlist.py` | `pump` | `preset_taps`, `preset_leakage` |
| Loop filter | `blocks/lf.sp` | `model` (its values at each corner's spread), `ring` (R3 and C3 on VCTRL) | `bandwidth_low`, `bandwidth_high`, `peaking` |
| Ring | `blocks/ring.sp`, from `tools/ring_netlist.py` | `ring` (`benches/ring.py`) | `ring_low`, `ring_high`, `ring_overlap`, `ring_steps`, `ring_fine_range`, `ring_start`, `ring_drift` |
| Prescalers | `blocks/tspc.sp` | `blocks`, digital group | `tspc_speed` |
| Count divider | `blocks/cntdiv.sp` | `blocks`, digital group | none (errors and power printed) |
| EBRM | `blocks/ebrm.sp`, `rtl/ebrm.sv` | `blocks`, EBRM group (`benches/ebrm.py`) | `ebrm_against_rtl`, `ebrm_pulse` |
| Output buffer | `blocks/outbuf.sp` | `blocks`, digital group | `clkout_duty` |
| Core | `blocks/pll_core.sp` | `loop` (`benches/loop.py loop`), `cycles` (`benches/cycles.py`, run on its own) | `lock_typical`, `lock_typical_phase`, `lock_corners`, `lock_corners_phase`, `model_agreement`, `cycles_count`, `cycles_sign`, `power` |
| Core, settling run | `blocks/pll_core.sp` (detector, pump, bias and filter), behavioural ring and dividers in the bench's deck | `settle` (`benches/settle.py`, run on its own) | `settle_frequency`, `settle_phase` |
| Control logic | `rtl/pll_ctrl.sv` and its parts (`rtl/pll_ctrl.f`) | `logic` (`benches/logic.py`) | `logic_bench`, `logic_reset` |
| Real-number model | `model/*.sv` | `model` (`benches/loop.py model`) | `bandwidth_low`, `bandwidth_high`, `peaking`, `relock_band`, `relock_range`, `fractional_spur`, `model_assertions` |

Each block bench loads its block with the next stage's netlist and drives control inputs through a
kit inverter. The ring bench's loads are the output buffer into 50 fF and both prescalers with the
clock-pin loads of their flip-flops, and VCTRL comes through R3 and C3.

## CI time

The last CI run was `bash .ci/run` on a clean clone of commit f0714e4, with an empty HOME and
`../shared` beside it, on eight cores: 70.6 minutes (4233 s), exit 0, SIGNOFF OPEN, with every
item that failed on the pending list and all three planted faults caught. The sign-off's spec
stage took 2639 s and its fault stage 1471 s.

The sign-off runs at most as many bench runs at a time as it has cores, in the order of the rows
they serve, so the loop bench at ff, the blocks and the pump bench start when the first runs end.
The loop bench is the longest run, one ngspice run for most of its time, so the other benches run
under `nice`. The fault stage gives each planted fault an equal share of the cores: in that run
the model fault had two of eight, and its ff rerun started when its ss rerun ended, 13.5 minutes
in. `make test` therefore now runs `signoff run -j` with one core more than the machine has, which
gives the model fault three; in a run of the fault stage alone at `-j 9` on commit f0714e4 all
seven reruns started at once (stopped after 45 s). A CI run of commit 43b4277 with it, on a clean
clone, took 2507 s for the spec stage with the same 30 of 43 items passed and the same open ones,
and started all seven fault reruns together; that run had not ended when this was written.

| Step | tt | ss | ff | CPU |
|---|---|---|---|---|
| Set-up and unit tests | about 2 | | | 335 tests in 64 s |
| Sign-off, benches side by side | | | | 2639 s wall |
| `loop` | 35.1 | 33.9 | 6.0 (stopped) | 2303, 2199 s |
| `model` (jitter estimate at tt) | 32.0 | 30.2 | 28.4 | 1765, 1698, 1596 s |
| `ring` | 25.0 | 25.6 | 36.3 | 1272, 1286, 2214 s |
| `blocks` | 14.6 | 14.8 | 13.8 | 842, 897, 848 s |
| `pump` | 4.9 | 3.7 | 3.0 | 336, 221, 262 s |
| `logic` | 2.5 | | | 75 s |
| Faults, side by side | | | | 1471 s wall |
| `model` with R1 a decade low | 15.3 | 13.5 | 11.0, after ss | 1832, 1729, 1622 s |
| `pump` with the down sink's resistor halved | 4.5 | 3.4 | 2.6, after ss | 351, 230, 273 s |
| `logic` with the wide lock window | 2.7 | | | 102 s |

Times are wall minutes of each bench run, from its start to its last line; CPU is what each bench
printed (`cpu_s`, or the loop bench's sum of its parts). On a machine with two cores the benches
would queue, and CI would take about 3.8 hours.

The settle, cycles and pfdcp benches are built but are not in the sign-off yet. Alone the settle bench
takes 27.5 to 49 minutes and 1623 to 2929 CPU seconds a corner, one ngspice run for all but a few
minutes (Settling bench), and the cycles bench 1350 to 1780 CPU seconds a corner (Cycles bench).
Added to the run above they would take CI past its 75 minutes, so their rows stand in
`signoff/pending` with the figures of their own runs. The pfdcp bench takes 6 to 12 CPU minutes a
corner, but the sign-off starts its runs in the order of the rows they serve, and its row comes
before the model and loop rows. In a CI run of commit b344b70 its three runs took slots ahead of
the loop bench, the longest, which started at tt 14 minutes in and had not started at ss after 18,
so that run was stopped on its way past 75 minutes.

## Commands

Two commands do all the set-up on a fresh machine:

```
make loop     # main job: the transistor loop at tt, and doc/plots/lock_tt.png
make test     # tests: unit tests, lint, then signoff run -j (cores + 1) signoff/dawrim.toml, whole
```

`make loop CORNER=ss` runs another corner, and at ff it runs the closed loop to its end, which CI
does not. `make settle CORNER=tt` and `make cycles CORNER=tt` run the settle and cycles benches,
which are not in the sign-off yet. Three targets make the runs that are done once outside CI,
each a set of `signoff sim` runs a few at a time into `build/batch/SET/` (`tools/batch.py`), with
a table of every figure at the end: `make settle-corners` (the settle bench at ss and ff, through
`signoff/outside_ci.toml`, which holds the benches CI has no room for), `make wireloads` (every
bench at every corner with the wire loads doubled, the loop at tt; Doubled wire loads) and `make
crossings` (Crossings). `python -m benches.NAME --corner CORNER` runs the ring, blocks
or pfdcp bench on its own into `build/dev/NAME/CORNER` (`--only pump` and the like for one group of
the blocks bench), and `python -m benches.loop model --corner tt` the model bench.
`python -m benches.noise --corner tt --band 5 --trim 7 --vctrl 0.3606` runs the jitter estimate
alone for a given setting, with the parameter set of `tests/cases/`.
`python -m tools.plot_ring FOLDER` draws the tuning curves from a ring bench run at tt, and
`python -m tools.plot_phase_noise RUN/jitter/phase_noise.txt OUT.png` the phase noise of a model
bench run at tt. `make logic`
lints the control logic, reads it in Yosys, runs its testbenches and compares Icarus with
Verilator, and `python -m benches.logic` runs the logic bench. `bash .ci/run` is what CI runs.

The project needs ngspice 45 with OSDI, Icarus Verilog, Verilator, Yosys, Python 3.11 with venv (the
Makefile installs numpy, scipy, matplotlib and pytest into `build/venv`), the ASAP7 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine. The last line of `signoff run`
gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## Loop bench

`benches/loop.py` holds two command benches, `loop` and `model` (below). The loop bench
(`python -m benches.loop loop`) fits the blocks for one setting through the netlist that signoff
supplies, runs the whole core on transistors at 2.4 GHz (S = 5, R = -19) through a reference phase
step, and runs the real-number model from the run's own state beside it. Every control input of
the core is driven through a kit inverter, and REF, RSTB_PFD and RSTB_EBRM through the stimulus
drivers.

1. Setting. The pump bench gives the preset taps, the detector bench the reset pulse, and the ring
   bench the frequency at the middle tap of the bands that a bisection over the code needs, and
   of the codes on either side of its bracket (six runs at tt, two at a time; every band if the
   measured codes do not fall in frequency). The band nearest 2.4 GHz is then measured with its own loads at 0.2, 0.3, 0.35, 0.4 and 0.5 V. The trim follows
   the logic's rule: K_VCO/N is the frequency step between the outer taps over a nominal 0.2 V,
   and the code whose nominal current 10.5 uA x 2^((2 code - 15)/15) is nearest 10.5 uA x
   95 MHz/V / (K_VCO/N) is taken. The pump is measured at that code at five control voltages,
   and the filter values come from the `lf` netlist at the corner's spread.
2. Start. The core starts from zero volts (uic) with the filter at the fitted rest voltage, the
   pump and bias at their operating point, the band plates at the ring bench's start state and the
   detector held in reset. The EBRM is released at 1.5 ns, and every node is written on a 0.25 ns
   grid up to 9 ns. The state 1.25 to 1.5 ns before the second FB pulse is kept.
3. Open loop. Two 3.5 ns runs carry on from that state with the three filter nodes set 4 mV either
   side of the estimate. The ring keeps running, so no start-up kick moves VCTRL, and frequency and
   VCTRL are averaged over the same cycles after 0.8 ns. The pair gives the ring's gain under the
   core's load, the rest voltage and the time of the next FB edge at 2.4 GHz.
4. Closed loop. The run carries on from the same state with the filter at the rest voltage and the
   pump and bias solved again there. REF follows the predicted FB train, EBRM pattern included,
   the detector is released 0.25 ns before the first FB edge, and REF is delayed by 50 ps from its
   sixth edge on. The run lasts 100 ns at a 3 ps maximum step. A run whose step collapses is
   repeated at 2 ps, and the bench's later runs keep that step, as every run at ff does.
5. Model. The model starts 1 ns before the first REF edge from the run's C1, ICP and VCTRL, with its
   ring corrected so that the run's frequency and VCTRL over the five cycles before the step agree.
   A first model run gives its EBRM pattern, and a second shifts its reference by whole periods and
   by the mean error, so that pattern and static error match the run's before the step.

The hold window is the last ten REF cycles (40 ns). `freq_error_pct` is the mean CLKOUT frequency
there against 2.4 GHz. `phase_error_ps` is the larger of the spread of the two five-cycle means of
the detector's time error in the window and their largest departure from the five-cycle mean
before the step, so a loop that never corrects the step fails. `step_error_pct` is the largest
difference between the sliding five-cycle means of the run and of the model from the step to the
end, relative to the step.

### Run length, step and hold window

The step must be large enough that the model comparison is not set by preset residues, and small
enough that a healthy loop has settled in the hold window of a run that fits the time. With the
present filter the closed loop has modes of 5.6 ns, 45 ns (a complex pair) and 760 ns at
nominal gain, so the recovery from a step still has a slope when the window opens 40 ns after it.
`model/linear.py` gives these figures for a healthy loop with a 50 ps step at the sixth REF edge
and a 100 ns run, from rest (`healthy_lock` in the bench, which prints the same for every run at
its fitted gains):

| Passives | I_CP K_VCO/N at 0.8, 1 and 1.25 x 11 uA x 100 MHz/V | freq_error_pct | phase_error_ps |
|---|---|---|---|
| tt | bandwidth 2.42, 3.14, 4.07 MHz | -0.041, -0.049, -0.057 | 37.5, 34.6, 31.0 |
| ss (+20%) | 3.15, 3.96, 4.83 MHz | -0.044, -0.054, -0.064 | 38.6, 35.9, 32.6 |
| ff (-20%) | 1.84, 2.31, 2.94 MHz | -0.035, -0.041, -0.047 | 37.2, 34.3, 30.8 |

The phase figure is the step's residue against the level before the step, so a 100 ps step would
read about 70 ps, and a 150 ns run would take past 45 minutes.

### Figures and CPU time

Figures of the CI run of commit f0714e4 at tt and ss (`bash .ci/run`, schematic netlists of every
block, transistors, one ngspice thread a run, with every other bench of the sign-off on the same
eight cores), and of a `signoff sim` run at ff on commit 716c0c4, with the former detector (below):

| Corner | Band, trim | Rest voltage, gain under load | freq_error_pct | phase_error_ps | step_error_pct | Linear model from rest |
|---|---|---|---|---|---|---|
| tt | 27, 8 | 366.14 mV, 1.032 GHz/V (fit 1.070) | -0.056 | 32.2 | 1.74 | -0.052 %, 33.1 ps |
| ss | 21, 8 | 364.01 mV, 1.046 GHz/V (fit 1.059) | -0.053 | 38.7 | 2.01 | -0.051 %, 36.8 ps |
| ff | 31, 6 | 314.859 mV, 0.9360 GHz/V (fit 0.9593) | -0.042 | 34.9 | 2.97 | -0.041 %, 34.0 ps |

| Part (CPU seconds) | tt | ss | ff, 2 ps |
|---|---|---|---|
| Fit, two runs at a time | 250 | 238 | 379 |
| Start run, 9 ns | 165 | 149 | 320 |
| Open-loop runs, 2 x 3.5 ns side by side | 145 | 133 | 246 |
| Closed loop, 100 ns (with the model's build) | 1743 | 1679 | 2616 |
| Model runs and judging | under 1 | under 1 | under 1 |
| Wall time of the bench | 35.1 min | 33.9 min | 55.1 min |

At tt the closed loop ran 33,664 time points at 19.9 points per CPU second in that run (16.1 in the
CI run of commit 01517ba, 20.5 in a `signoff sim` of commit b481328 beside three other ngspice
runs). The bench's time-out in `signoff/dawrim.toml` is 70
minutes.

The ff row is from `signoff sim signoff/dawrim.toml loop --corner ff` on commit 716c0c4, with the
cycles bench at ff running beside it. At ff every run of the core collapses its time step at 3 ps,
because the ring's edges at the FF corner and -40 C take 3 ps, so the start run is repeated at 2 ps
and the later runs keep that step (failure notes, Loop bench). The 100 ns closed loop then makes
about 50,000 points, half as many again as at 3 ps. In CI the bench stops at ff after its start run
with an estimate of the closed loop's time, because the whole bench takes past 45 minutes there;
`make loop CORNER=ff` runs it to its end.


The tolerances were last checked against a tight run (1 ps, reltol 1e-4, `make tolerance`) on the
first loop, where the five-cycle mean error differed by up to 14.7 ps over 60 ns. That check has
not been repeated on the present blocks.

## Settling bench

`benches/settle.py` is the specification's settling run with a behavioural ring and dividers, a
command bench that is not in `signoff/dawrim.toml` yet, as it would take CI past its time (CI
time). `make settle CORNER=tt` runs it on its own; the figures below are from `signoff sim` while
it was in the configuration. It runs at R = -31 (3.6 GHz, S = 5), where the EBRM's pattern is
fractional. The detector, pump, bias and filter are transistors: the bench takes `pll_core` and
keeps those four instances and the wire loads of their nets, so a change of the core's wiring
reaches the run. The ring's VCTRL devices, with every other terminal on VSS, load the filter as the
ring does. REF and FB reach the detector through two kit inverters each, and the trim and mode
inputs through one.

1. Setting, by the logic's rules. The pump bench gives the preset taps, the band search of
   `dawrim.setting` measures bands at the middle tap with the ring bench, the chosen band is
   measured with its own loads at 0.2, 0.3, 0.35, 0.4 and 0.5 V, and the trim comes from K_VCO/N
   between the outer taps. The pump's current at that code and its operating point at the middle
   tap come from the pump bench.
2. Behavioural ring and dividers. A B-source integrates the band's tuning curve (the model's
   quadratics, tabulated every 5 mV) into a phase node, counted in output cycles from a ring at the
   target. FB is drawn from that phase in the EBRM's pattern (`model/pulses.py`): each pulse rises
   at its position, two output cycles a clock period, and stays high for one output cycle, with
   20 ps edges. A 20-cycle run with VCTRL held at the middle tap checks the FB edges against the
   pattern (`fb_pattern_ps`, the spread of their delays after the positions), and the bench fails
   if they stray by 2% of an output period.
3. Settling run. C1, ICP and VCTRL start at the middle tap, so the ring starts at the band's middle
   frequency and not at the target, and FB starts 1 ns after REF over the first pattern period. The
   run starts from an operating point with these presets held, the detector is released 1 ns
   before the first REF edge, and the run lasts 300 reference cycles (1.2 us) at a 5 ps maximum
   step, repeated at 3 ps if the step collapses.

The hold window is the last 40 reference cycles. `freq_error_pct` is the mean output frequency
there against 3.6 GHz, from the phase node's whole cycles, and `phase_error_ps` is the
peak-to-peak of the five-cycle means of the detector's time error there. Only the REF edges of the
hold window are paired with FB edges, so cycles may slip while the loop acquires. A loop whose
pump is cut stays at the band's middle frequency and fails `freq_error_pct`.

The run length comes from `model/linear.py` with the committed parameter sets in `tests/cases/`,
started from the band-mid preset with the 1 ns error (no cycle slips at any corner):

| Run length | tt | ss | ff |
|---|---|---|---|
| Start, band-mid against the target (%) | -0.80 | +0.98 | -0.90 |
| 1.0 us: phase_error (ps), freq_error (%) | 31.7, +0.023 | 50.6, -0.036 | 30.1, +0.022 |
| 1.2 us, by interpolation (ps) | about 25 | about 43 | about 20 |
| 1.5 us: phase_error (ps), freq_error (%) | 16.3, +0.012 | 32.4, -0.023 | 9.8, +0.007 |

The bench was planned for 3 us at steps of up to 50 ps between the reference edges, about 900 CPU
seconds a corner. On this kit every run at a maximum step above 5 ps stopped with "timestep too
small" (failure notes, Settling bench), so the run costs about 800 time points a reference cycle,
and 1.2 us is what a corner's run can hold.

Results of `signoff sim` of the `settle` bench at each corner (schematic netlists of the detector,
pump, bias and filter, with the behavioural ring and dividers): tt on commit 366b753, when the
bench was in `signoff/dawrim.toml`; ss and ff through `make settle-corners` (`signoff sim
signoff/outside_ci.toml settle --corner CORNER`), ss on commit 1669a5f and ff on commit 94544a4,
each beside other runs on the same eight cores. At ff the FB check collapsed its step at 5 ps, as
the loop bench's runs do there, and both runs went to 3 ps (failure notes, Settling bench).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, trim | 15, 7 | 7, 7 | 19, 7 |
| K_VCO/N between the outer taps (MHz/V) | 99.4 | 95.3 | 102.9 |
| Pump current at the middle tap (uA) | 10.03 | 8.50 | 12.48 |
| Start, band-mid against the target (%) | -0.80 | +0.97 | -0.89 |
| `fb_pattern_ps`, FB against the pattern | 0.733 | 0.168 | 0.193 |
| `freq_error_pct` (within 0.1) | +0.0175 | -0.0299 | +0.0140 |
| `phase_error_ps` (at most 50) | 24.4 | 41.9 | 19.7 |
| Maximum step | 5 ps | 5 ps | 3 ps |
| Time points of the settling run | 243810, 164 a CPU second | 243810, 140 a CPU second | 404142, 148 a CPU second |
| CPU seconds (`cpu_s`), wall minutes | 1623, 27.5 | 1861, 31.2 | 2929, 49.0 |

At tt the run reads 24.4 ps where the linear model gives about 25. The phase figure is the tail
of the acquisition from the band's middle, so it follows the start error and the loop's bandwidth
at each corner: ss starts furthest off and has the most left at 1.2 us. The setting takes 120 to
190 CPU seconds and the FB check 3 to 10. With the pump's output cut
(`tests/faults/pump_open.patch` on a copy of commit 366b753, the run shortened to 60 cycles), the
bench at tt reads `freq_error_pct` = -0.804, the band's middle frequency against the target, and
exits with an error, because REF and FB slip in the hold window (512 CPU seconds, 9.0 minutes).

## Cycles bench

`python -m benches.cycles` is the command bench `cycles`, which is not in `signoff/dawrim.toml` yet,
as it would take CI past its time (CI time); `make cycles CORNER=tt` runs it on its own. It runs the whole core on transistors for
ten reference cycles at 4.8 GHz (S = 5, R = -43), started in lock with a phase error, and judges the
EBRM's pulse train against `rtl/ebrm.sv` and the sign of the loop's correction. It takes its
setting, deck and start run from the loop bench (`benches/loop.py`) with the word R = -43.

1. Setting. As in the loop bench, for 4.8 GHz: the band search at the middle tap, the chosen band
   at five control voltages, and the trim by the logic's rule.
2. Start. The loop bench's start run: the core from zero volts with the filter at the fitted rest
   voltage and the detector held in reset, the EBRM released at 1.5 ns, and the state 1.25 to
   1.5 ns before the second FB pulse kept.
3. Ten cycles. The run carries on from that state with the three filter nodes at the rest voltage
   that the start run's frequency and VCTRL give with the fitted gain, and the pump and bias solved
   there. REF follows the FB train predicted from the start run, EBRM pattern included, 100 ps
   early, so FB lags REF by 100 ps over the first pattern period. The detector is released 0.25 ns
   before the first REF edge, and the run ends ten REF periods after it. The core has a supply of
   its own in this run, apart from the bench's drivers.

| Figure | Definition |
|---|---|
| `count_errors` | CK cycles, from the one in which the EBRM's reset is released to the end of the ten cycles, whose FB pulse or its phase (CK or CKB) differs from the RTL's. The start run and the ten-cycle run are joined at the snapshot. The RTL leaves reset on the CK edge after the release at the EBRM's pin, or, for a release within 30 ps of a CK edge, on the edge that the EBRM's own synchroniser took |
| `correction_sign` | 1 when the filter's net charge over the ten cycles (each capacitor's voltage change times its value, 0.25 ns means at both ends) and VCTRL (mean over the last five cycles against the value before the detector's release) both have the sign of the mean time error of the first five cycles, -1 when both have the other sign, otherwise 0 |
| `power_mw` | Mean power of the core's supply over the ten cycles, CLKOUT into 50 fF included |
| `preset_error_ps`, `final_error_ps` | Mean time error FB - REF over the first and the last five cycles, as information |
| `charge_fc`, `vctrl_move_mv`, `band`, `trim`, `compared_cycles` | As information |

Results of `signoff sim signoff/dawrim.toml cycles --corner CORNER` (schematic netlists of every
block, transistors) at tt and ss. At ff the same bench ran on its own (`python -m benches.cycles
--corner ff`, commit 716c0c4) with the fit's runs one at a time, beside the loop bench's ff run:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band, trim | 5, 7 | 0, 9 | 10, 6 | |
| `count_errors` (of `compared_cycles`) | 0 (108) | 0 (108) | 0 (108) | at most 0 |
| `correction_sign` | 1 | 1 | 1 | at least 1 |
| `preset_error_ps`, `final_error_ps` | 96.8, 84.0 | 98.4, 87.9 | 95.9, 77.6 | |
| `charge_fc`, `vctrl_move_mv` | +9.03, +2.10 | +9.35, +2.03 | +9.76, +2.18 | |
| `power_mw` | 3.07 | 2.25 | 4.66 | at most 32, tt |
| Maximum step | 3 ps | 3 ps | 2 ps | |
| CPU seconds: fit, start run, ten cycles | 266, 200, 990 | 238, 193, 918 | 267, 329, 1186 | |
| `cpu_s` | 1457 | 1350 | 1783 | |
| Wall time of the bench | 22.5 min | 20.8 min | 30.0 min | |

The wall times were taken while other work ran on the same eight cores. The
ten-cycle run makes about 14,000 points at 3 ps, at 14 to 15 points per CPU second, as the ring and
the EBRM switch twice as often as at 2.4 GHz.

## Real-number model

The model in `model/` mirrors `pll_core` block for block in SystemVerilog, around the unmodified
`rtl/ebrm.sv`, and runs in Verilator 5 with timing at a precision of 1 fs. `dawrim_core` has the
ports of `blocks/pll_core.sp` and adds VCTRL, the ring's frequency and the detector's time error
for observation. `dawrim_model` puts `rtl/pll_ctrl.sv` around it, with REF, the reset and the
register port as its ports.

| Module | Behaviour |
|---|---|
| `pfd_model` | Tri-state detector. When both outputs are up they clear after the fitted reset pulse, and RSTB low holds them idle |
| `pump_filter_model` | Up and down current of the trim code, interpolated against the ICP node, into the three filter nodes. The network is solved exactly between events from its modes, and the current is taken again every 250 ps while a switch stays on. PRESET_EN drives the C1 node from the selected tap through the fitted source resistance. BIAS_EN low stops the pump |
| `ring_model` | Frequency of the band against VCTRL from the table, taken at the start of every half period, so the filter ripple reaches the output. Each edge is placed at an absolute time |
| `tspc_model`, `cntdiv_model` | Divide-by-two on the falling edge of P, and the ripple divide-by-eight whose output is high in reset |

The ring table can be scaled at run time (`dawrim_params::ring_scale`, a supply move), corrected
so that a given control voltage gives the target (`ring_correction`), capped (`ring_ceiling`, in
Hz), and its tuning slope scaled about the middle preset tap (`ring_slope`, which moves the gain
table and leaves the band table). Assertions count their failures in
`dawrim_params::assertion_failures`: Select must follow the accumulator's sign, the band code and
trim must be known and in range, and when LOCKED rises the mean output frequency over the last five
reference periods must lie within 0.1% of the target. LOCKED is judged when it rises and not while
it stays, because a loop that drifts off keeps LOCKED for up to two lock windows by design.

`model/fit.py` measures the blocks at a corner through the sign-off netlist and writes
`model_parameters.txt` into the run folder. The ring runs every band over a staircase of VCTRL
(0.2, 0.3, 0.35, 0.4 and 0.5 V) with the ring bench's loads, band inputs and plate presets, and the model
interpolates each band by quadratics through these points and holds the end values outside them. The pump gives the up and down
current of every code at 0.1, 0.2, 0.35, 0.5 and 0.6 V, falling linearly to zero at the rail beyond
them. The detector bench gives the reset pulse, the bias a Thevenin source for each preset code,
and the filter values come from the `lf` subcircuit at the corner's spread. The format of the file
is given in `model/dawrim_params.sv`. With `--corner CORNER --out PATH` the fit runs on its own and
writes PATH with comment lines that name the command, which is how the parameter sets in
`tests/cases/` are made.

`make model` builds the closed-loop testbench `model/loop_tb.sv` into `build/model/`, and
`model/sim.py` runs it (`make model-sweep` and `make model-logic` build the model bench's and the
logic bench's testbenches there too, and `model/model.f` lists the model's sources). The testbench holds band, trim and word, starts from given voltages of
the three filter nodes, aligns the reference file with the first feedback pulses after the EBRM
reset, and writes the detector's time error at every event, the output phase and VCTRL at every
REF edge, and the CLKOUT edges of a window. Relock time is taken from the mean frequency over each
reference period, and the 50 MHz spur from the phase of the output edges against a fitted
uniform train (`model/figures.py`).

| Figure | Value | Run | Source |
|---|---|---|---|
| Phase step of 100 ps against `model/linear.py`, largest difference of the five-cycle means | 1.9 % at R = -20, 5.8 % at R = -19 | `tests/test_model.py`, design loop values | model |
| Same, with the linear model half a reference period later | 0.12 % at R = -20 | same runs, compared outside the tests | model |
| Speed of a closed-loop run at 4.8 GHz (R = -43) | 30 simulated us a second | 20 us closed-loop run of `model/loop_tb.sv` from rest, with the parameters of `tests/test_model.py` | model |
| Build of the testbench | 25 to 28 s, one job | `make model` | |

The pump's charge reaches the filter at the reference edge, while the linear model spreads it over
the period, which puts the model half a reference period ahead. The EBRM pattern adds its own
start-up to the step at a fractional R.

### Model bench

`python -m benches.loop model` is the command bench `model`. At its corner it runs the fit into its
run folder, builds `model/sweep_tb.sv` around `dawrim_model` from source into the same folder, and
runs it once. The testbench resets the logic, writes WORD (R = -19) and sets ENABLE, so the logic
calibrates from cold and closes the loop. It then writes every R from -20 to -43 in turn, and after
them R = -19 and R = -43, the two full-range steps. Each write waits for LOCKED or 100 µs. From each
write the output phase is kept at every REF edge for 12 µs, and after LOCKED (or the 100 µs) the
CLKOUT edges and VCTRL for 400 ns. BAND, TRIM and STATUS are read through the register port.

| Figure | Definition |
|---|---|
| `bw_min_mhz`, `bw_max_mhz`, `peaking_db` | -3 dB bandwidth and peaking of `model/linear.py` at every write, least, greatest and greatest, with the band and trim that the logic chose, K_VCO of that band at the setting's mean VCTRL from the fitted ring table, the mean up and down current of that trim code at that VCTRL, and the filter at the corner's spread |
| `relock_band_us` | Worst time from the write until the output frequency, averaged over five reference periods, stays within 0.1% of the target, over the 100 MHz writes that kept the band and did not reopen the loop |
| `relock_range_us` | The same over the two full-range writes |
| `spur_dbc` | Worst 50 MHz spur over the fractional settings, from the CLKOUT edges after lock |
| `assertion_failures` | The model's assertion count |
| `band_rNN`, `trim_rNN`, `vctrl_rNN_mv` | Band, trim and mean VCTRL after lock at R = -NN, as information |
| `rj_ps`, and `rj_SOURCE_ps` and `ring_pn_1mhz_dbc` as information | At tt only: random jitter at 4.8 GHz from 10 kHz to 100 MHz (Random jitter estimate) |

A write that brings no LOCKED within 100 µs, or whose frequency has not settled when its 12 µs
record ends, is given 100 µs. A sweep with no in-band write, no full-range write or no fractional
setting fails the figure, and the bench exits non-zero.

Results of `signoff sim signoff/dawrim.toml model --corner CORNER` on commit b5ed625, model fitted to
the schematic (transistors) of the present blocks:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `bw_min_mhz` | 2.71 | 3.01 | 2.34 | at least 2 |
| `bw_max_mhz` | 3.56 | 3.94 | 3.04 | at most 4 |
| `peaking_db` | 0.73 | 0.59 | 1.08 | at most 1.5 |
| `relock_band_us` | 1.03 | 0.92 | 1.10 | at most 2 |
| `relock_range_us` | 2.43 | 2.83 | 3.45 | at most 6 |
| `spur_dbc` | -48.6 | -54.0 | -42.8 | at most -30 |
| `assertion_failures` | 0 | 0 | 0 | 0 |
| Trim codes chosen | 6 to 8 | 7 and 8 | 6 and 7 | 2 to 13 planned |
| Wall time, CPU time | 13.9 min, 1562 s | 14.9 min, 1685 s | 13.7 min, 1530 s | 15 min |

Every write locked at every corner. The three runs shared the eight cores with each other, and the
fit takes all but about 40 s of each, most of it the ring's 32 bands at five control voltages. The
greatest bandwidth at ss sits 1.5% under its row: the trim's steps are 9.7%, and the logic reads
K_VCO/N 5% low at 0.665 V because the taps scale with the supply (failure notes, Real-number
model). Each run's parameter file equals the committed one of its
corner in `tests/cases/`. Band, trim and VCTRL after lock at tt:

| R | -19 | -20 | -21 | -22 | -23 | -24 | -25 | -26 | -27 | -28 | -29 | -30 | -31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Band | 27 | 25 | 24 | 23 | 22 | 21 | 20 | 19 | 18 | 17 | 16 | 16 | 15 |
| Trim | 8 | 8 | 8 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| VCTRL (mV) | 365 | 329 | 354 | 350 | 361 | 365 | 366 | 355 | 348 | 330 | 312 | 379 | 367 |

| R | -32 | -33 | -34 | -35 | -36 | -37 | -38 | -39 | -40 | -41 | -42 | -43 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Band | 14 | 12 | 12 | 11 | 10 | 9 | 8 | 7 | 7 | 6 | 5 | 5 |
| Trim | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 6 | 6 | 7 | 7 | 7 |
| VCTRL (mV) | 374 | 318 | 376 | 367 | 363 | 354 | 344 | 310 | 360 | 341 | 314 | 361 |

### Random jitter estimate

At tt the model bench estimates the random jitter at 4.8 GHz (S = 5, R = -43) from 10 kHz to
100 MHz, for the band, trim and VCTRL that the logic chose for R = -43 in the same run. The figure
`rj_ps` is an estimate from transistor-level sensitivities and device noise, not a transient noise
run, because the kit's devices are silent in an ngspice transient. Reference noise is outside it.
`benches/noise.py` runs the decks and `model/jitter.py` holds the equations. At ss and ff the
bench skips the estimate and prints no `rj_ps`.

Each source reaches the output time error through the state model of `model/linear.py`, with the
setting's pump current and K_VCO from the fitted tables and the filter of the `lf` netlist.

| Source | Noise | Path to the output |
|---|---|---|
| Ring | Impulse sensitivity from charge kicks, device noise from .noise at frozen states of the cycle | High-pass at the loop bandwidth |
| Pump | .noise of pump and bias with UP and DN on and ICP held at VCTRL. The white part, read at 1 GHz, counts by the fraction of the cycle that the pump is on (the detector's reset pulse times f_ref), the slow rest by its square | Low-pass, 1/(I_CP f_ref) in band |
| R1, R3 | 4kTR in series with each | Through the filter |
| Detector and EBRM | 16 kit gate stages between the ring and the pump switches (11 on the feedback side, 5 on the reference side), each taken as a kit inverter into four at its switching point: its output noise from 1 kHz to 10 THz over its edge rate. The edges are independent from one reference cycle to the next | Low-pass |

**Ring sensitivity.** One transient of the ring in the chosen band, with the ring bench's loads and
VCTRL fed through R3 and C3 from the rest voltage, takes 48 kicks of 3 fC (triangles 4 ps wide),
two periods apart from 1 ns: each of p0 to p4 and the tail at eight places in the cycle. The phase
step of every kick comes from one least-squares fit to the rise and fall times of P and N, with a
period, a time for each kind of edge and for even and odd periods, a slow drift of fifth order and
an offset after each kick. Edges within a period after a kick are left out. The five stages are
taken as alike, so each kick is placed against its own node's rising edge, and the kicks on the
five stage nodes give one curve of forty points. An N node is its P node half a period on.

**Ring device noise.** Sixteen states of the last cycle before the first kick are frozen: the ten
ring nodes and the tail are held at their voltages by sources, and VCTRL by a source. The .noise
output is a weighted sum of the holding currents, formed by current-controlled sources, so each
device's own contribution gives its noise current between the two held or supply nodes that it
joins (a device inside the tail's stacks counts between the tail and VSS). A device's phase gain
is the difference of the sensitivities of its two nodes, taken along its current. Every .noise
run uses ngspice's default sparse solver, as KLU breaks .noise on this kit. White noise adds
its mean of g^2 W over the states, and slow noise, mostly flicker, the square of its mean of
g sqrt(F), since it changes little within a cycle.

Results of run J (tt, schematic of every block, model fitted in the same run):

| Figure | Estimate | Budget (Dawrim architecture, Budgets) |
|---|---|---|
| `rj_ps`, all sources | 2.05 ps | 4.4 ps |
| Ring | 1.04 ps | 2.4 ps |
| Pump | 0.23 ps | 2.0 ps |
| R1 | 0.92 ps | 1.5 ps |
| R3 | 1.48 ps | 2.2 ps |
| R1 and R3 | 1.75 ps | 2.65 ps |
| Detector and EBRM | 0.10 ps | 1.5 ps |
| Ring alone at 1 MHz (`ring_pn_1mhz_dbc`) | -92.8 dBc/Hz | about -86 dBc/Hz |
| Loop bandwidth at this setting, model | 3.49 MHz | |
| Ring sensitivity, stage and tail means | -2.0 and -3.8 mrad/fC | |
| Gate stage edge noise, pump duty | 142 fs, 1.22% | |

The ring alone turns from 1/f^3 to 1/f^2 near 1 MHz, so its flicker shows below the loop
bandwidth and the loop removes most of it. The ring's sensitivity has a large negative mean,
because charge put on a low node flows on to the tail and slows every stage. The filter resistors
give the largest share. The added part took 177 s wall and 194 s CPU in run J (the kick run 168 s,
21,856 points at a 1 ps step), and the model bench 2083 s CPU in all, pinned to two cores with its
fit's three ngspice runs at a time. The model bench took 30.6 minutes at tt in the last CI run
without the estimate, so its time-out in `signoff/dawrim.toml` is now 45 minutes.

The same estimate was run outside CI on the standalone netlist at the same setting (band 5, trim 7,
VCTRL 360.6 mV) with other kick runs: kicks of 1.5 fC gave 1.16 ps for the ring and 2.11 ps in all,
kicks three periods apart 1.01 ps and 2.03 ps, and a 2 ps time step read the sensitivity 10 to
15% higher. The estimate leaves out the different loads of the five stages in this band (stages 2
and 3 carry band capacitors), the filter ripple on VCTRL, white noise at the carrier's harmonics
above 1 GHz in the stacks, and the flicker of the gates, whose slow part is spread as white edge
noise.

### Logic bench

`python -m benches.logic` builds `tb/dawrim_model_tb.sv`, a self-checking testbench of `pll_ctrl`
around the model, runs its cases with the parameter sets of the three corners in `tests/cases/`, and
prints `failures`, then runs the Icarus reset test and prints `reset_unknowns`. The cases are listed
in the control logic's reference (`doc/logic.md`, Verification).

### Planted faults

Three `[[fault]]` entries in `signoff/dawrim.toml` apply a patch from `tests/faults/` to a copy of
the project, and the sign-off runs the named row on the copy at every corner it holds: one in the
logic, one in a circuit that moves a row of the model, and one in a circuit that a short bench
catches. Figures of these three are from the CI run of commit f0714e4, where all three were caught. The patch `pump_replica_narrow` was run once, on a copy of commit
8c54259 with the patch applied, by `signoff sim signoff/dawrim.toml pfdcp --corner ff`, the corner
with the shortest reset pulse and so the least error for a given mismatch of the currents; it is
not a `[[fault]]`, because the pfdcp bench is not in the sign-off (CI time).

| Fault | Slip | Row | With the patch | Clean |
|---|---|---|---|---|
| `lock_window_wide` | The lock detector accepts a reading two counts off | `logic_bench` | 3 failed checks | 0 |
| `filter_r1_low` | R1 of the filter a decade low | `bandwidth_low` | 0.94, 0.79, 1.11 MHz at tt, ss, ff (peaking 11.7 to 13.8 dB) | 2.71, 3.01, 2.34 MHz |
| `pump_down_resistor` | The down sink given the source resistor of the replica sink, twice its width | `pump_match` | -24.8, -23.0, -26.3% at tt, ss, ff | 0.51, 0.97, 0.51% |
| `pump_replica_narrow` | The up source's replica stack at 18 fins for 108, in the generator and its netlist, so the up current is about six times the down current | `static_phase_error` | 416.9 ps at ff (FB leading), nominal -381.2 ps | 12.7 ps |

The C2 that was first planned for the circuit fault does not fail the spur row (failure notes,
Real-number model). With the replica patch at ff, 16 of the bench's 35 transient decks collapsed
their step at 50 ps and were repeated finer (29 repeats in all), so the run took 1253 CPU seconds
and 659 s of wall time. The filter patch edits the present R1 line of `blocks/lf.sp`, so it must
be remade when the filter's values change. The open-pump patch (`tests/faults/pump_open.patch`) cuts
the pump from the filter in `blocks/pll_core.sp`, which the settle bench reads. With it the settle
bench at tt reads -0.804% and exits with an error (Settling bench). It is not a `[[fault]]`
entry, because the settle bench is not in the sign-off yet.

## Static phase error bench

`python -m benches.pfdcp` is the command bench `pfdcp`, which is not in `signoff/dawrim.toml` yet
(CI time); `make pfdcp CORNER=tt` runs it on its own. It holds ICP at 0.2, 0.35 and 0.5 V and
drives the detector, pump, bias and filter (with the preset disabled, so its leakage reaches C1)
through kit inverters, and finds for every control voltage and trim code the offset of FB against
REF at which the pump's net charge over a 4 ns reference cycle is zero. Positive means that FB
lags REF. The codes are 0, 15 and the two that the logic would set at 2.4 and 4.8 GHz, found in the
same run.

1. Setting. The pump bench gives the preset taps. For R = -19 and R = -43 the ring bench measures
   the bands that the logic's search asks for at the middle tap, then the chosen band at the outer
   taps, and `dawrim.setting.choose` gives K_VCO/N and the trim code by the logic's rule.
2. Nominal curves, without mismatch. A DC sweep of ICP for each code gives the operating points.
   For every level and code, three transients then hold one rising edge of REF and of FB each, at
   FB offsets of 0, -50 and +50 ps, with RSTB released before them. Their charges give the slope
   of the net charge on either side of zero, and the state just before the edges is kept.
3. Seeds. Every device of the detector, pump and bias takes a threshold offset of sigma 15 mV over
   the square root of its fins, from seeds 3001 to 3032; each instance of a kit cell in the
   detector has offsets of its own. One ngspice run a seed starts each level and code from the
   nominal state (nodesets through parameters) and runs one event at zero offset. The crossing is
   that point moved along the nominal slope of its side.

The charge of an event is the held node's current against its value at the operating point,
summed by the trapezoid rule over the run's own time points from 30 ps before the edges to 450 ps
after them; the current at the operating point over a whole reference period is added.
`static_error_ps` is the largest magnitude over seeds, levels and codes, and
`static_error_signed_ps` the same error with its sign.

With the present detector, whose reset path has x1 cells (failure notes, Phase detector), `make
pfdcp-corners` on commit 4f4e354 (`signoff sim signoff/outside_ci.toml pfdcp`, schematic,
transistors) gave `static_error_ps` 14.9, 19.3 and 12.1 ps at tt, ss and ff, FB leading, worst at
seed 3032 and code 0 (0.2 V at tt and ss, 0.35 V at ff), in 436, 382 and 697 CPU seconds. The
table below is of the former detector, on commit 8c54259, one corner at a time on two workers:

| Figure | tt | ss | ff |
|---|---|---|---|
| `static_error_ps` (at most 100) | 13.4 | 18.9 | 12.7 |
| `static_error_signed_ps` | -13.4 | -18.9 | -12.7 |
| Worst seed, control voltage, code | 3032, 0.2 V, 0 | 3032, 0.35 V, 0 | 3032, 0.2 V, 0 |
| Sigma over the seeds at that voltage and code (ps) | 4.4 | 5.2 | 3.5 |
| Worst nominal error, no mismatch (ps) | -4.0 | -9.6 | -4.6 |
| Largest idle current into the filter (nA) | -1.24 | +4.30 | -1.53 |
| Logic's band and code at 2.4 GHz | 27, 7 | 21, 8 | 31, 6 |
| Logic's band and code at 4.8 GHz | 5, 7 | 0, 8 | 10, 6 |
| K_VCO/N at 2.4 and 4.8 GHz (MHz/V) | 96.9, 103.3 | 89.9, 87.5 | 108.0, 107.3 |
| CPU time, of which ring and taps (s) | 618, 251 | 467, 233 | 890, 394 |
| Wall time (s) | 342 | 253 | 505 |

The crossing from one event and the nominal slope agreed within 1.3 ps with the seed's own
three-point curve and with a run at a 1 ps step and reltol 1e-4 (seed 3001, code 8, a development
run at tt, failure notes). Commit 8c54259 ran one ring point twice at each corner; on commit
bb104f5, which runs it once, the same command at tt gave the same figures in 532 CPU seconds and
295 s of wall time (212 s for the ring and taps). The other corners were not run again on bb104f5.
Most of the bench's time at ff goes to the ring runs for the logic's codes (failure notes).

## EBRM reset and word loading

RSTB low clears ACC and the phase choice at once and holds FB low. The release passes two
flip-flops on CK, so FB stays low for two CK edges after it and the first pulse comes whole on the
third, in `rtl/ebrm.sv` and on transistors alike. The LOAD retimer is not reset, so a word loaded
while RSTB is low is taken.

The data latches are open while the retimed LOAD is high, which lasts two CK edges past the fall of
LOAD. The logic must therefore keep this protocol, in REF cycles:

| Step | Rule |
|---|---|
| Cold start | LOAD high with the word steady while RSTB is low and for two cycles after the release |
| Word change | S and R change only while LOAD is low, at least two cycles after it fell |
| Load | LOAD rises one cycle after the word has settled and stays high for two cycles |

## Doubled wire loads

Nothing analog is drawn on this kit, so the wire load on every local net stands in for layout.
`make wireloads` runs every bench at every corner at 0.3 fF, twice the sign-off's 0.15 fF, and the
loop bench at tt; `doc/wire_loads.md` gives every row's figure and margin at both loads, names
the runs and says which margins shrink and why. The one row that failed, `pfd_reset_pulse` at ss
(85.5 ps against 70 on commit 052d10e), led to the detector's present reset path of x1 cells,
which reads 67.7 ps there (failure notes, Phase detector). Every row then held at 0.3 fF: the
blocks and pfdcp benches on the present detector, the model, loop, settle and cycles benches in
the runs of commit 052d10e with the former one.

## Crossings

`make crossings` runs each block's shortest bench beyond the corners: the slow process at -40 C,
the fast process at 125 C and 0.665 V, and the passives spread 20% against the process either
way, with the model bench for the filter there. `doc/crossings.md` gives the runs and every
figure with its margin beside the corner's own.

## Limitations

The EBRM stores S[2:0] and R[5:0] only, so it takes S from 1 to 7 and R from -64 to -(S+1); S[6:3]
must be zero and R[6] one. This covers the frequency plan (S = 5, R = -19 to -43).

## Repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, `pll_core.sp` on top |
| `benches/` | command benches: `ring`, `blocks` (with `cp`, `digital` and `ebrm`), `loop` (loop and model, with the jitter estimate of `noise`), `logic`; `pfdcp`, `settle` and `cycles`, run on their own |
| `dawrim/` | code the benches share: ngspice runs and corners, measurements, stimulus |
| `tools/` | netlist generators (`ring_netlist`, `pump_netlist`, `kitcells`) and plotters |
| `rtl/` | `ebrm.sv`, the control logic `pll_ctrl.sv` and its parts |
| `model/` | real-number model, its fit and testbenches, linear loop model, jitter estimate, EBRM pulse pattern |
| `tb/` | RTL testbenches |
| `signoff/` | `dawrim.toml`, the locked limits, `pending` |
| `tests/` | unit tests, `cases/`, `faults/` |
| `doc/` | control logic reference, design review, failure notes, plots |

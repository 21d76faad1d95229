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

`pll_ctrl` (`rtl/`) calibrates the ring's bands and gains from cold, keeps the band for a word that
the band still reaches or picks a new one, sets a pump trim from the ring's tuning-curve shape and a
preset tap, and declares lock from a running sum of CNTCLK counts. Its reference is `doc/logic.md`.

## Results

Each figure names the run that made it and what was simulated. "Transistors" means the block's
schematic netlist on the kit's BSIM-CMG models, with 0.15 fF on every local net; nothing is laid
out. The EBRM, the detector's flip-flops and the divide-by-eight use transistor-level copies of the
kit's SLVT cells. "Model" means the real-number model below, fitted to the transistor benches at the
same corner. The limits are those of `signoff/dawrim.limits.toml`, and rows marked "project" are
this project's own, in `signoff/dawrim.toml`.

| Row | tt | ss | ff | Limit | Run | Source |
|---|---|---|---|---|---|---|
| `ring_low`, slowest band at 0.2 V (GHz) | 2.045 | 1.696 | 2.330 | at most 2.4 | C | transistors |
| `ring_high`, fastest band at 0.5 V (GHz) | 6.064 | 4.901 | 7.141 | at least 4.8 | C | transistors |
| `ring_overlap` (%) | 7.26 | 7.22 | 7.05 | at least 3 | C | transistors |
| `ring_steps`, largest step (%), project | 3.91 | 3.85 | 3.98 | at most 6 | C | transistors |
| `ring_fine_range`, smallest (%), project | 11.34 | 11.24 | 11.24 | at least 10.5 | C | transistors |
| `ring_start`, failed starts of 128, project | 0 | 0 | 0 | 0 | C | transistors |
| `ring_drift` (%), project | +0.0014 | -0.0044 | -0.0057 | within 0.05 | C | transistors |
| `ebrm_against_rtl`, cycle errors, project | 0 | 0 | 0 | 0 | C | transistors against RTL |
| `ebrm_pulse`, narrowest FB pulse (ps), project | 181.1 | 182.4 | 180.3 | at least 120 | C | transistors |
| `pfd_reset_pulse` (ps), project | 41.0 | 54.7 | 32.6 | 30 to 70 | C | transistors |
| `pfd_dead_zone` (ps), project | 0 | 0 | 0 | at most 2 | C | transistors |
| `tspc_speed`, margin above the fastest band (%), project | 122.2 | 111.1 | 122.2 | at least 10, found to 11% of the band | C | transistors |
| `clkout_duty`, output buffer alone with P and N at 50 % duty, error at 4.8 GHz into 50 fF (%), project | -1.24 | -2.19 | -0.77 | within 5 | C | transistors |
| `pump_match`, up against down (%), project | 0.51 | 0.97 | 0.51 | within 5 | C | transistors |
| `pump_tracking`, I_CP R1 at code 8 (%), project | -1.08 | +1.78 | -1.89 | within 5 | C | transistors |
| `pump_mismatch`, sigma over 32 seeds (%), project | 1.99 | | | at most 3, tt | C | transistors |
| `preset_taps` (mV), project | -4.07 | +4.34 | -3.99 | within 10 | C | transistors |
| `preset_leakage` (nA), project | 0.70 | 2.90 | 1.05 | at most 10 | C | transistors |
| `filter_zero`, against the plan's 189.47 kHz scaled (%), project | -0.0001 | -0.0001 | -0.0002 | within 5 | C | filter netlist, AC |
| `filter_poles`, against the plan's 7.97 and 27.83 MHz scaled (%), project | 0.0008 | 0.0008 | 0.0008 | within 5 | C | filter netlist, AC |
| `static_phase_error`, worst over 32 mismatch seeds (ps) | 14.9 | 19.3 | 12.1 | at most 100 | C | transistors |
| `bandwidth_low` (MHz) | 2.46 | 2.74 | 2.37 | at least 2 | C | model |
| `bandwidth_high` (MHz) | 2.97 | 3.14 | 2.74 | at most 4 | C | model |
| `peaking` (dB) | 0.78 | 0.59 | 1.07 | at most 1.5 | C | model |
| `relock_band` (us) | 1.52 | 1.72 | 1.44 | at most 2 | C | model |
| `relock_range` (us) | 3.50 | 3.88 | 4.42 | at most 6 | C | model |
| `fractional_spur` (dBc) | -49.8 | -55.7 | -43.8 | at most -30 | C | model |
| `model_assertions`, project | 0 | 0 | 0 | 0 | C | model |
| `model_loop_gain`, largest departure of I_CP R1 K_VCO/N from nominal at LOCKED (%), project | 10.8 | 6.7 | 9.7 | at most 15 | C | model |
| `model_committed_set`, largest difference from `tests/cases/` (%), project | 5e-6 | 4e-7 | 3e-7 | at most 1 | C | model fit against the committed set |
| `jitter` and `jitter_stretch`, random jitter at 4.8 GHz (ps) | 2.21 | | | at most 5, stretch 4, tt | C | estimate from transistor-level sensitivities and .noise |
| `logic_bench`, failures | 0 | | | 0 | C | RTL around the model |
| `logic_reset`, unknown outputs | 0 | | | 0 | C | RTL in Icarus |
| `logic_loop_gain`, largest departure at LOCKED in the logic bench (%), project | 12.9 | | | at most 15, tt | C | RTL around the model |
| `trim_bandwidth_low` and `trim_bandwidth_high`, the logic's trim over every setting and count phase (MHz), project | 2.37 to 3.26 | | | 2 to 4, tt | C | RTL's trim, linear loop on the three parameter sets |
| `trim_peaking`, same cases (dB), project | 1.07 | | | at most 1.5, tt | C | same |
| `lock_typical` and `lock_corners`, frequency error (%) | -0.0552 | -0.0492 | -0.0590 | within 0.1 | C | transistors |
| `lock_typical_phase` and `lock_corners_phase` (ps) | 11.2 | 10.0 | 11.9 | at most 50 | C | transistors |
| `model_agreement` (%) | 3.49 | 1.73 | 3.35 | at most 20 | C | model against transistors |
| `loop_offset_removed`, share of the preset offset removed (%), project | 137.6 | 133.5 | 140.2 | at least 50 | C | transistors |
| `cycles_count`, EBRM cycles against the RTL | 0 | 0 | 0 | 0 | C | transistors against RTL |
| `cycles_sign` | 1 | 1 | 1 | at least 1 | C | transistors |
| `power` at 4.8 GHz (mW) | 3.05 | | | at most 32, tt | C | transistors |
| `settle_frequency`, frequency error (%) | +0.0232 | -0.0331 | +0.0159 | within 0.1 | C | transistors (detector, pump, bias, filter), behavioural ring and dividers |
| `settle_phase` (ps) | 32.4 | 46.4 | 22.2 | at most 50 | C | same |

Runs: C is the CI run recorded under CI time (`bash .ci/run` on a clean clone of commit 0316ddb,
with an empty HOME and nothing else running), in which every row above is judged at every corner it
holds. CLKOUT's duty in the core also carries the ring's own P and N duty, which `clkout_duty` does
not include. Of the rows this change moved, the settling run's phase at ss came nearest its limit,
46.4 ps against 50 (41.9 ps before), where the trim took code 6 in place of 7. The rows of the
specification that are not built yet stand in `signoff/pending` with their reasons, as would any
figure not met. The ring's tuning curves at tt are `doc/plots/ring_tuning.png`, the lock transient
at tt is `doc/plots/lock_tt.png` (from the loop bench's run at tt in C, by `python -m
tools.plot_lock`), and the phase noise by source at 4.8 GHz is `doc/plots/phase_noise.png`.

## Blocks

| Block | Netlist | Bench | Rows |
|---|---|---|---|
| Phase detector | `blocks/pfd.sp` | `digital` (`benches/digital.py`) | `pfd_reset_pulse`, `pfd_dead_zone` |
| Detector and pump with mismatch | `blocks/pfd.sp`, `blocks/cp.sp`, `blocks/bias.sp`, `blocks/lf.sp` | `pfdcp` (`benches/pfdcp.py`) | `static_phase_error` |
| Charge pump | `blocks/cp.sp`, from `tools/pump_netlist.py` | `pump` (`benches/cp.py`) | `pump_match`, `pump_tracking`, `pump_mismatch` |
| Bias and preset | `blocks/bias.sp`, from `tools/pump_netlist.py` | `pump` | `preset_taps`, `preset_leakage` |
| Loop filter | `blocks/lf.sp` | `filter` (`benches/filter.py`), `model` (its values at each corner's spread), `ring` (R3 and C3 on VCTRL) | `filter_zero`, `filter_poles`, `bandwidth_low`, `bandwidth_high`, `peaking` |
| Ring | `blocks/ring.sp`, from `tools/ring_netlist.py` | `ring` (`benches/ring.py`) | `ring_low`, `ring_high`, `ring_overlap`, `ring_steps`, `ring_fine_range`, `ring_start`, `ring_drift` |
| Prescalers | `blocks/tspc.sp` | `digital` | `tspc_speed` |
| Count divider | `blocks/cntdiv.sp` | `digital` | none (errors and power printed) |
| EBRM | `blocks/ebrm.sp`, `rtl/ebrm.sv` | `ebrm` (`benches/ebrm.py`) | `ebrm_against_rtl`, `ebrm_pulse` |
| Output buffer | `blocks/outbuf.sp` | `digital` | `clkout_duty` |
| Core | `blocks/pll_core.sp` | `loop` (`benches/loop.py`), `cycles` (`benches/cycles.py`) | `lock_typical`, `lock_typical_phase`, `lock_corners`, `lock_corners_phase`, `model_agreement`, `loop_offset_removed`, `cycles_count`, `cycles_sign`, `power` |
| Core, settling run | `blocks/pll_core.sp` (detector, pump, bias and filter), behavioural ring and dividers in the bench's deck | `settle` (`benches/settle.py`) | `settle_frequency`, `settle_phase` |
| Control logic | `rtl/pll_ctrl.sv` and its parts (`rtl/pll_ctrl.f`), the trim's shape table from `tools/shape_table.py` | `logic` (`benches/logic.py`) | `logic_bench`, `logic_reset`, `logic_loop_gain` |
| Real-number model | `model/*.sv` | `model` (`benches/model.py`) | `bandwidth_low`, `bandwidth_high`, `peaking`, `relock_band`, `relock_range`, `fractional_spur`, `jitter`, `model_committed_set`, `model_assertions`, `model_loop_gain` |

Each block bench loads its block with the next stage's netlist and drives control inputs through a
kit inverter. The ring bench's loads are the output buffer into 50 fF and both prescalers with the
clock-pin loads of their flip-flops, and VCTRL comes through R3 and C3.

## CI time

The last CI run was `bash .ci/run` on a clean clone of commit 0316ddb, with an empty HOME,
`../shared` beside it and nothing else running, on eight cores: 33.5 minutes (2010 s, 240 CPU
minutes), exit 0, SIGNOFF OPEN, with every item that failed on the pending list and all three
planted faults caught. Set-up and the unit tests took about 2.5 minutes (483 tests in 116 s), the
sign-off's spec stage 1745 s and its fault stage 129 s. The digital bench at ss ends the spec
stage. This machine ran the transistor loop about 2.3 times as fast as the one of the run before,
of commit 0929dc3 (68.6 minutes, 519 CPU minutes), so the two times do not compare. The logic
bench, which runs no transistors, grew from 211 to 305 CPU seconds with its sweep case and trim
sweep.

The sign-off starts bench runs in the order of the rows they serve, at most one more at a time
than the machine has cores (`make test`), so the nine runs of the loop, settle and cycles benches
start together and the others, under `nice`, as they end. The table gives each run's start and end
in minutes from the first run's start, and the CPU seconds that each bench printed (`python -m
tools.ci_times build/signoff/dawrim`, generated from that run's folder):

| Bench | tt | ss | ff | CPU (s) |
|---|---|---|---|---|
| `loop` | 0.0 to 15.1 | 0.0 to 14.7 | 0.0 to 20.6 | 887, 864, 1224 |
| `settle` | 0.0 to 14.3 | 0.0 to 11.3 | 0.0 to 17.2 | 763, 580, 931 |
| `cycles` | 0.0 to 9.0 | 0.0 to 8.4 | 0.0 to 11.7 | 476, 444, 637 |
| `model` | 8.4 to 25.8 | 9.0 to 24.8 | 11.3 to 24.5 | 692, 665, 616 |
| `ring` | 11.7 to 22.1 | 14.3 to 23.8 | 14.7 to 26.7 | 610, 634, 931 |
| `pfdcp` | 15.1 to 21.1 | 17.2 to 22.8 | 20.6 to 26.2 | 231, 227, 297 |
| `logic` | 21.1 to 25.6 |  |  | 305 |
| `ebrm` | 22.1 to 27.2 | 22.8 to 27.4 | 23.8 to 27.8 | 160, 157, 154 |
| `digital` | 24.5 to 28.5 | 24.8 to 29.1 | 25.6 to 29.0 | 275, 334, 282 |
| `pump` | 25.8 to 27.5 | 26.2 to 27.4 | 26.7 to 27.7 | 119, 73, 89 |
| `filter` | 27.2 to 27.2 | 27.2 to 27.2 | 27.2 to 27.2 | 0, 0, 0 |
| All runs | | | | 13656 (228 minutes) |

A machine with two cores as fast as this one would take about two hours, and one as slow as that
of the run before about four and a half. The CPU time is spent mostly on the
transistor core (loop and cycles benches), the settling run and the ring's 32 bands, which the
ring bench sweeps at two control voltages and starts both ways, and the model bench fits at five.

## Commands

Two commands do all the set-up on a fresh machine:

```
make loop     # main job: the transistor loop at tt, and doc/plots/lock_tt.png
make test     # tests: unit tests, lint, then signoff run -j (cores + 1) signoff/dawrim.toml, whole
```

`make loop CORNER=ss` runs another corner. `make bench BENCH=NAME CORNER=CORNER` runs any
corner bench on its own into `build/dev/NAME/CORNER` (`python -m benches.NAME --corner CORNER`),
and `signoff sim signoff/dawrim.toml NAME --corner CORNER` runs it as the sign-off does. Two
targets make the runs that are done once outside CI, each a set of `signoff sim` runs a few at a
time into `build/batch/SET/` (`tools/batch.py`), with a table of every figure at the end: `make
wireloads` (every bench at every corner with the wire loads doubled, the loop at tt; Doubled wire
loads) and `make crossings` (Crossings). `python -m dawrim.noise --corner tt --band 5 --trim 7
--vctrl 0.3606` runs the jitter estimate alone for a given setting, with the parameter set of
`tests/cases/`, and `python -m model.fit --corner CORNER --out tests/cases/model_CORNER.txt`
regenerates a committed parameter set. `python -m tools.plot_ring FOLDER` draws the tuning
curves from a ring bench run at tt, `python -m tools.plot_phase_noise RUN/jitter/phase_noise.txt
OUT.png` the phase noise of a model bench run at tt, and `python -m tools.plot_lock
RUN/loop.npz OUT.png` the lock transient of a loop bench run. `make logic` lints the control
logic, reads it in Yosys, runs its testbenches and compares Icarus with Verilator, and `python -m
benches.logic` runs the logic bench. `bash .ci/run` is what CI runs.

The project needs ngspice 45 with OSDI, Icarus Verilog, Verilator, Yosys, Python 3.11 with venv (the
Makefile installs numpy, scipy, matplotlib and pytest into `build/venv`), the ASAP7 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine. The last line of `signoff run`
gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## Loop bench

`benches/loop.py` is the command bench `loop`. It fits the blocks for one setting through the
netlist that signoff supplies, runs the whole core on transistors at 2.4 GHz (S = 5, R = -19) from
a preset frequency offset and through a reference phase step, and runs the real-number model from
the run's own state beside it. Every control input of the core is driven through a kit inverter,
and REF, RSTB_PFD and RSTB_EBRM through the stimulus drivers. The core's deck, the setting and the
start run are `dawrim/core.py`, which the cycles bench shares.

1. Setting. The pump bench gives the preset taps, the detector bench the reset pulse, and the ring
   bench the frequency at the middle tap of the bands that a bisection over the code needs, and
   of the codes on either side of its bracket (six runs at tt, two at a time; every band if the
   measured codes do not fall in frequency). The band nearest 2.4 GHz is then measured with its
   own loads at 0.2, 0.3, 0.35, 0.4 and 0.5 V. The trim follows the logic's rule: K_VCO/N is the
   frequency step between the outer taps over a nominal 0.2 V, and the code whose nominal current
   10.5 uA x 2^((2 code - 15)/15) is nearest 10.5 uA x 95 MHz/V / (K_VCO/N) is taken. The pump is
   measured at that code at five control voltages, and the filter values come from the `lf`
   netlist at the corner's spread.
2. Start. The core starts from zero volts (uic) with the filter at the fitted rest voltage, the
   pump and bias at their operating point, the band plates at the ring bench's start state and the
   detector held in reset. The EBRM is released at 1.5 ns, and every node is written on a 0.25 ns
   grid up to 9 ns. The state 1.25 to 1.5 ns before the second FB pulse is kept.
3. Open loop. Two 3.5 ns runs carry on from that state with the three filter nodes set 4 mV either
   side of the estimate. The ring keeps running, so no start-up kick moves VCTRL, and frequency and
   VCTRL are averaged over the same cycles after 0.8 ns. The pair gives the ring's gain under the
   core's load, the rest voltage and the time of the next FB edge at 2.4 GHz.
4. Closed loop. The run carries on from the same state with C1 preset above the rest voltage by
   0.15% of 2.4 GHz over the gain under load (3.49 mV at tt), and ICP and VCTRL at the rest
   voltage, so the ring starts on target. The pump and bias nodes are solved again at the rest
   voltage. REF follows the predicted FB train, EBRM pattern included, placed later by the lead at
   which the pump's mean current carries C1's discharge through R1, delta/(I_CP f_ref R1), with
   the fitted current of the chosen trim and the corner's R1 (128.3 ps at tt in run C). From its sixth edge
   on REF is delayed by a further 50 ps. A healthy loop then holds the ring on target while C1
   discharges along the slow mode (about 0.8 us); with its pump cut, ICP and VCTRL settle at C1's
   level and the ring runs 0.147% fast. The detector is released 0.25 ns before the first FB edge,
   and the run lasts 100 ns at a 3 ps maximum step. A run whose step collapses is repeated at
   2 ps, and the bench's later runs keep that step, as every run at ff does.
5. Model. The model starts 1 ns before the first REF edge from the run's C1, ICP and VCTRL, with its
   ring corrected so that the run's frequency and VCTRL over the five cycles before the step agree.
   A first model run gives its EBRM pattern, and a second shifts its reference by whole periods and
   by the mean error, so that pattern and static error match the run's before the step.

The hold window is the last ten REF cycles (40 ns).

| Figure | Definition |
|---|---|
| `freq_error_pct` | Mean CLKOUT frequency over the hold window against 2.4 GHz |
| `phase_error_ps` | Peak-to-peak of the five-cycle means of the detector's time error over the hold window. Every REF edge of the run is paired with an FB edge, so a slip anywhere fails the bench |
| `step_error_pct` | Largest difference between the sliding five-cycle means of the run and of the model from the step to the end, relative to the run's own correction over the same cycles: the largest departure of its sliding means from the first one after the step. A correction under a tenth of the step fails the bench |
| `offset_removed_pct` | 100 (1 - freq_error_pct / 0.147%), the share of the preset offset that the hold window no longer shows; about 0 with the pump cut, and about 140 in a healthy loop, because the step's recovery slows the ring in the window |
| `offset_removed_linear_pct` | The linear loop's prediction of the same from the run's state, as information |

### Preset, step and hold window

The offset and the step were chosen together with `model/linear.py` over the bench's own schedule
(25 REF edges, the step at the sixth, 100 ns, 40 ns hold). Over 0.8 to 1.25 times the loop gain
and the passives at 0.8 to 1.2, a healthy loop reads at most -0.070% and 14.1 ps, and a loop with
its pump cut 0.133 to 0.147%. The model comparison weighs the pump current more than the ring's
gain, because the lead follows I_CP R1: a model 3% off in I_CP reads 8 to 13%, 5% off 13 to 23%,
and 5% off in K_VCO 4 to 5%; half or 1.5 times either reads 37% or more. A 0.25% offset gives the
dead pump more margin but reads 18 to 35% for a model 5% off in I_CP, and a 100 ps step leaves a
healthy loop at 0.135% in the hold window. With the pump's output cut (`tests/faults/pump_open.patch`
on a copy of the tree of commit 5edee8e), `signoff sim signoff/dawrim.toml loop --corner tt` read
+0.1412%, 28.2 ps and 160.6%, missing `lock_typical`, `lock_corners` and `model_agreement`, with
3.8% of the offset removed against 143.6% predicted (transistors, 1835 CPU seconds). The same
command on the healthy core read -0.0637%, 12.9 ps and 2.46%.

### Figures and CPU time

Results of the CI run (C; schematic netlists of every block, transistors, and the model fitted in
the same run):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band, trim | 27, 6 | 21, 6 | 31, 7 | |
| Ring gain under the core's load (GHz/V) | 1.087 | 1.044 | 0.947 | |
| C1 above rest (mV), REF after the predicted FB (ps) | +3.31, 121.7 | +3.45, 123.7 | +3.80, 127.4 | |
| `freq_error_pct` | -0.0552 | -0.0492 | -0.0590 | within 0.1 |
| `phase_error_ps` | 11.2 | 10.0 | 11.9 | at most 50 |
| `step_error_pct` | 3.49 | 1.73 | 3.35 | at most 20 |
| `offset_removed_pct` (project) | 137.6 | 133.5 | 140.2 | at least 50 |
| `offset_removed_linear_pct` | 137.2 | 132.9 | 139.9 | |
| The run's own correction after the step (ps) | +27.2 | +21.7 | +32.8 | |
| Maximum step | 3 ps | 3 ps | 2 ps | |
| Closed loop, time points and points a CPU second | 33671, 47.8 | 33661, 49.8 | 50313, 52.5 | |
| CPU seconds: fit, start run, open loop, closed loop | 87, 61, 58, 681 | 85, 60, 62, 657 | 98, 99, 77, 950 | |

The closed loop is about 80% of the bench's time, and its 100 ns cost 7 to 10 CPU seconds a
nanosecond on the machine of run C, which ran about 2.3 times as fast as that of the run before it. With the pump's output cut the same bench at tt read +0.1412%, 28.2 ps, 160.6% and 3.8%
(Preset, step and hold window).

The tolerances were last checked against a tight run (1 ps, reltol 1e-4, `make tolerance`) on the
first loop, where the five-cycle mean error differed by up to 14.7 ps over 60 ns. That check has
not been repeated on the present blocks.

## Settling bench

`benches/settle.py` is the command bench `settle`, the specification's settling run with a
behavioural ring and dividers. It runs at R = -31 (3.6 GHz, S = 5), where the EBRM's pattern is
fractional. The detector, pump, bias and filter are transistors: the bench takes `pll_core` and
keeps those four instances and the wire loads of their nets, so a change of the core's wiring
reaches the run. The ring's VCTRL devices, with every other terminal on VSS, load the filter as the
ring does. REF and FB reach the detector through two kit inverters each, and the trim and mode
inputs through one.

1. Setting, by the logic's rules. The pump bench gives the preset taps, the band search of
   `dawrim.setting` measures bands at the middle tap with the ring bench, the chosen band is
   measured with its own loads at 0.2, 0.3, 0.35, 0.4 and 0.5 V, and the trim comes from K_VCO/N
   between the outer taps, taken times the curve that the logic chooses from the corner's
   committed parameter set. The pump's current at that code and its operating point at the middle
   tap come from the pump bench.
2. Behavioural ring and dividers. A B-source integrates the band's tuning curve (the model's
   not-a-knot spline, tabulated every 5 mV) into a phase node, counted in output cycles from a ring at the
   target. FB is drawn from that phase in the EBRM's pattern (`model/pulses.py`): each pulse rises
   at its position, two output cycles a clock period, and stays high for one output cycle, with
   20 ps edges. A 20-cycle run with VCTRL held at the middle tap checks the FB edges against the
   pattern (`fb_pattern_ps`, the spread of their delays after the positions), and the bench fails
   if they stray by 2% of an output period.
3. Settling run. C1, ICP and VCTRL start at the middle tap, so the ring starts at the band's middle
   frequency and not at the target, and FB starts 1 ns after REF over the first pattern period. The
   run starts from an operating point with these presets held, the detector is released 1 ns
   before the first REF edge, and the run lasts 300 reference cycles (1.2 us) at a 5 ps maximum
   step, repeated at 4 ps and then at 3 ps if the step collapses.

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

Results of the CI run (C; schematic netlists of the detector, pump, bias and filter, with the
behavioural ring and dividers). At tt the settling run collapses its step at 5 ps and holds at 4 ps.
At ff the FB check collapses at 5 ps and the settling run at 4 ps, so ff runs at 3 ps (failure
notes, Settling bench).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, trim | 15, 5 | 7, 6 | 19, 6 |
| K_VCO/N between the outer taps (MHz/V) | 101.3 | 96.7 | 104.9 |
| Pump current at the middle tap (uA) | 8.27 | 7.72 | 11.26 |
| Start, band-mid against the target (%) | -0.80 | +0.96 | -0.91 |
| `fb_pattern_ps`, FB against the pattern | 0.744 | 0.227 | 0.844 |
| `freq_error_pct` (within 0.1) | +0.0232 | -0.0331 | +0.0159 |
| `phase_error_ps` (at most 50) | 32.4 | 46.4 | 22.2 |
| Maximum step | 4 ps | 5 ps | 3 ps |
| Time points of the settling run, a CPU second | 303859, 430 | 243810, 404 | 404142, 431 |
| CPU seconds (`cpu_s`) | 763 | 580 | 931 |

The run-length table was made with the former trim, code 7 at tt. The trim now takes the ring's
local slope, so the loop at tt runs at 2.58 MHz with code 5 and reads 32.4 ps. At ss the curve of
the slow corner takes code 6 (3.11 MHz, 0.55 dB in the linear loop), and the phase reads 46.4 ps,
3.6 ps inside its row. The phase figure is the tail
of the acquisition from the band's middle, so it follows the start error and the loop's bandwidth
at each corner: ss starts furthest off and has the most left at 1.2 us. The setting takes 95 to
151 CPU seconds and the FB check 3 to 10. With the pump's output cut
(`tests/faults/pump_open.patch` on a copy of commit 366b753, the run shortened to 60 cycles), the
bench at tt reads `freq_error_pct` = -0.804, the band's middle frequency against the target, and
exits with an error, because REF and FB slip in the hold window (512 CPU seconds, 9.0 minutes).

## Cycles bench

`benches/cycles.py` is the command bench `cycles`. It runs the whole core on transistors for
ten reference cycles at 4.8 GHz (S = 5, R = -43), started in lock with a phase error, and judges the
EBRM's pulse train against `rtl/ebrm.sv` and the sign of the loop's correction. It takes its
setting, deck and start run from `dawrim/core.py`, as the loop bench does, with the word R = -43.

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
| `correction_sign` | 1 when the filter's net charge over the ten cycles (each capacitor's voltage change times its value, 0.25 ns means at both ends) has the sign of the time error and at least half the charge that a linear tri-state pump delivers for the run's own errors (I_CP of the chosen trim at the rest voltage times the sum of FB - REF over the ten REF edges), and VCTRL (mean over the last five cycles against the value before the detector's release) moves the same way; -1 when both go the other way with that size, otherwise 0 |
| `charge_expected_fc`, `charge_ratio` | The linear pump's charge for the run's errors, and the measured charge over it, as information |
| `power_mw` | Mean power of the core's supply over the ten cycles, CLKOUT into 50 fF included |
| `preset_error_ps`, `final_error_ps` | Mean time error FB - REF over the first and the last five cycles, as information |
| `charge_fc`, `vctrl_move_mv`, `band`, `trim`, `compared_cycles` | As information |

Results of the CI run (C; schematic netlists of every block, transistors):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band, trim | 5, 5 | 0, 7 | 10, 5 | |
| `count_errors` (of `compared_cycles`) | 0 (108) | 0 (108) | 0 (108) | at most 0 |
| `correction_sign` | 1 | 1 | 1 | at least 1 |
| `charge_fc` against `charge_expected_fc` | 7.44 of 7.43 | 7.94 of 8.06 | 9.08 of 9.06 | |
| `preset_error_ps`, `final_error_ps` | 96.5, 83.2 | 98.4, 90.0 | 96.7, 79.9 | |
| `vctrl_move_mv` | +1.72 | +1.72 | +2.02 | |
| `power_mw` | 3.05 | 2.28 | 4.64 | at most 32, tt |
| Maximum step | 3 ps | 3 ps | 2 ps | |
| CPU seconds: fit, start run, ten cycles | 80, 70, 326 | 78, 64, 302 | 90, 102, 444 | |
| `cpu_s` | 476 | 444 | 637 | |

The ten-cycle run makes about 14,000 points at 3 ps, as the ring and the EBRM switch twice as often
as at 2.4 GHz. With the pump's output cut (`tests/faults/pump_open.patch` on a copy of commit
d484046), `signoff sim signoff/dawrim.toml cycles --corner tt` read a charge of -0.003 fC against
10.06 fC expected and `correction_sign` 0 (1195 CPU seconds).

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
`dawrim_params::assertion_failures`. On every CK edge Select must equal the sign of a checker
accumulator kept from the word sampled at LOAD. When LOCKED rises the mean output frequency over the
last five reference periods must lie within 0.1% of the target, the band must reach the target
between 0.2 and 0.5 V on the fitted ring table (again whenever the band changes while LOCKED
stands), and the trim must be the code nearest for the logic's own band and gain entries, shape
included. Also at LOCKED, I_CP R1 K_VCO/N is compared with 15% of nominal and counted on its own
(`loop_gain_error`, `loop_gain_misses`). LOCKED is judged when it rises and not while it stays,
because a loop that drifts off keeps LOCKED until the lock sum leaves its span by design.

`model/fit.py` measures the blocks at a corner through the sign-off netlist and writes
`model_parameters.txt` into the run folder. The ring runs every band over a staircase of VCTRL
(0.2, 0.3, 0.35, 0.4 and 0.5 V) with the ring bench's loads, band inputs and plate presets, and the model
interpolates each band by a not-a-knot cubic spline through these points and holds the end values outside them. The pump gives the up and down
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

`benches/model.py` is the command bench `model`. At its corner it runs the fit into its
run folder, builds `model/sweep_tb.sv` around `dawrim_model` from source into the same folder, and
runs it once. The testbench resets the logic, writes WORD (R = -19) and sets ENABLE, so the logic
calibrates from cold and closes the loop. It then writes every R from -20 to -43 in turn, back from
-42 to -19, and then R = -43 and R = -19, the two full-range steps (51 words). Each write waits for
LOCKED or 330 µs, because LOCKED follows a write by 87 to 108 µs and a kept band that falls short is
recovered as late as 200 µs after it. From each write the output phase is kept at every REF edge
for 12 µs, and after LOCKED (or the 330 µs) the CLKOUT edges and VCTRL for 400 ns. BAND, TRIM and
STATUS are read through the register port.

| Figure | Definition |
|---|---|
| `bw_min_mhz`, `bw_max_mhz`, `peaking_db` | -3 dB bandwidth and peaking of `model/linear.py` at every write, least, greatest and greatest, with the band and trim that the logic chose, K_VCO of that band at the setting's mean VCTRL from the fitted ring table, the mean up and down current of that trim code at that VCTRL, and the filter at the corner's spread |
| `relock_band_us` | Worst time from the write until the output frequency, averaged over five reference periods, stays within 0.1% of the target, over every 100 MHz write, up and down, whose new target the band in use before the write reaches 0.02 V inside the logic's own keep window for that band on the fitted ring table (where the secant between the corner's outer taps puts the target at the keep bins of the curve that the logic chooses for the table). The bench does not ask whether the logic kept the band |
| `relock_band_writes` | How many writes `relock_band_us` was judged over |
| `relock_range_us` | The same over the two full-range writes |
| `spur_dbc` | Worst 50 MHz spur over the fractional settings, from the CLKOUT edges after lock |
| `assertion_failures` | The model's assertion count: Select against a checker accumulator, band reach between 0.2 and 0.5 V while LOCKED, trim code nearest for the logic's own entries, LOCKED within 0.1% |
| `loop_gain_error_pct`, `loop_gain_misses` | Largest departure of I_CP R1 K_VCO/N from nominal at any LOCKED, with the fitted current of the code in use, the corner's R1 and the ring's local slope at the operating VCTRL, and how many LOCKED were beyond 15% |
| `committed_set_pct` | Largest relative difference of any value of the bench's own fit from the committed parameter set of its corner in `tests/cases/`, which the logic bench runs with |
| `band_rNN`, `trim_rNN`, `vctrl_rNN_mv` | Band, trim and mean VCTRL after lock at R = -NN, as information |
| `rj_ps`, and `rj_SOURCE_ps` and `ring_pn_1mhz_dbc` as information | At tt only: random jitter at 4.8 GHz from 10 kHz to 100 MHz (Random jitter estimate) |

A write that brings no LOCKED within 330 µs, or whose frequency has not settled when its 12 µs
record ends, is given 330 µs, and a write whose loop was reopened after its record ended is given
the time of its LOCKED. A sweep with no in-band write, no full-range write or no fractional
setting fails the figure, and the bench exits non-zero.

Results of the CI run (C), model fitted in the same run to the schematic (transistors) of the
present blocks:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `bw_min_mhz` | 2.46 | 2.74 | 2.37 | at least 2 |
| `bw_max_mhz` | 2.97 | 3.14 | 2.74 | at most 4 |
| `peaking_db` | 0.78 | 0.59 | 1.07 | at most 1.5 |
| `relock_band_us` | 1.52 | 1.72 | 1.44 | at most 2 |
| `relock_band_writes` | 19 | 18 | 14 | of 48 100 MHz writes |
| `relock_range_us` | 3.50 | 3.88 | 4.42 | at most 6 |
| `spur_dbc` | -49.8 | -55.7 | -43.8 | at most -30 |
| `assertion_failures` | 0 | 0 | 0 | 0 |
| `loop_gain_error_pct` | 10.8 | 6.7 | 9.7 | at most 15 |
| `loop_gain_misses`, of 51 LOCKED | 0 | 0 | 0 | |
| `committed_set_pct` | 5.1e-6 | 3.7e-7 | 3.2e-7 | at most 1 |
| Trim codes chosen | 5 to 9 | 5 to 10 | 5 to 9 | 0 to 15 |
| CPU seconds | 692 | 665 | 616 | |

Every write locked at every corner, LOCKED 102.0 µs after a kept write and 105.7 µs after a change
of band. The fit takes all but about 40 s of each run (the jitter estimate adds about 60 s at tt),
most of it the ring's 32 bands at five control voltages, and the sweep of 51 words 27 CPU seconds.
The judged writes are fewer than before because each curve's keep window ends where its shape stops
following the ring within 5%, 0.238 to 0.281 V at the bottom. Each run's parameter file equals the
committed one of its corner in `tests/cases/`. Band, trim and VCTRL after lock at tt, on the way up
from R = -19 (the way back keeps other bands):

| R | -19 | -20 | -21 | -22 | -23 | -24 | -25 | -26 | -27 | -28 | -29 | -30 | -31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Band | 27 | 27 | 24 | 24 | 22 | 22 | 20 | 20 | 18 | 18 | 16 | 16 | 16 |
| Trim | 6 | 7 | 6 | 7 | 6 | 6 | 6 | 6 | 6 | 6 | 7 | 6 | 7 |
| VCTRL (mV) | 366 | 462 | 354 | 442 | 362 | 440 | 367 | 440 | 348 | 417 | 312 | 380 | 445 |

| R | -32 | -33 | -34 | -35 | -36 | -37 | -38 | -39 | -40 | -41 | -42 | -43 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Band | 13 | 13 | 13 | 11 | 11 | 9 | 9 | 9 | 7 | 7 | 7 | 5 |
| Trim | 7 | 5 | 6 | 5 | 6 | 6 | 6 | 7 | 5 | 5 | 6 | 5 |
| VCTRL (mV) | 316 | 376 | 433 | 368 | 422 | 354 | 406 | 459 | 360 | 406 | 454 | 361 |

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

Results of run J and of the CI run C (tt, schematic of every block, model fitted in the same run;
in C the setting at 4.8 GHz is band 5, trim 5, 361.0 mV, after the trim's curves, where J had trim 7):

| Figure | Run J | Run C | Budget (Dawrim architecture, Budgets) |
|---|---|---|---|
| `rj_ps`, all sources | 2.05 ps | 2.21 ps | 4.4 ps |
| Ring | 1.04 ps | 1.15 ps | 2.4 ps |
| Pump | 0.23 ps | 0.20 ps | 2.0 ps |
| R1 | 0.92 ps | 1.00 ps | 1.5 ps |
| R3 | 1.48 ps | 1.59 ps | 2.2 ps |
| R1 and R3 | 1.75 ps | 1.87 ps | 2.65 ps |
| Detector and EBRM | 0.10 ps | 0.09 ps | 1.5 ps |
| Ring alone at 1 MHz (`ring_pn_1mhz_dbc`) | -92.8 dBc/Hz | -92.7 dBc/Hz | about -86 dBc/Hz |
| Loop bandwidth at this setting, model | 3.49 MHz | 2.70 MHz | |
| Ring sensitivity, stage and tail means | -2.0 and -3.8 mrad/fC | | |
| Gate stage edge noise, pump duty | 142 fs, 1.22% | 1.03% | |

The setting of C has the lower bandwidth (2.70 against 3.49 MHz), and its ring and resistor shares
read higher, its pump and detector shares lower.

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
around the model, runs its cases with the parameter sets of the three corners in `tests/cases/`
three at a time, and prints `failures` and `loop_gain_error_pct`. It then runs the trim sweep, the
logic's own search, keep test, scale and trim (`tb/pll_trim_sweep_tb.sv` in Icarus, driven by
`dawrim/trimsweep.py`) over every setting of a sweep of every R both ways and after a recovery, with
every count that a setting reads stepped across its quantization interval in eighths, and prints the
linear loop's `trim_bandwidth_low_mhz`, `trim_bandwidth_high_mhz` and `trim_peaking_db`. Last it runs
the Icarus reset test and prints `reset_unknowns`. The cases are listed in the control logic's
reference (`doc/logic.md`, Verification).

### Planted faults

Three `[[fault]]` entries in `signoff/dawrim.toml` apply a patch from `tests/faults/` to a copy of
the project, and the sign-off runs the named row on the copy at every corner it holds: one in the
logic, one in the filter that moves the model's bandwidth, and one in the pump that a short bench
catches. The other patches are run by hand on a copy of the tree.

| Fault | Patch | Row that fails | In the CI run (C) |
|---|---|---|---|
| `trim_centre_high` | `tests/faults/trim_centre_high.patch`, the pump trim centred on 104 MHz/V for 95, so the code is one above the nearest at almost every setting while the loop still locks | `logic_bench` | 442 failed checks over the 13 cases, 437 of them the model's trim assertion and 5 the trim-limit case; `logic_loop_gain` also reads 17.1% against 15, and the trim sweep, which judges only the bandwidth, still passes (2.59 to 3.55 MHz) |
| `filter_r1_low` | `tests/faults/filter_r1_low.patch`, R1 a decade low | `filter_zero` | +900% at every corner |
| `pump_down_resistor` | `tests/faults/pump_down_resistor.patch`, the down sink given the replica sink's resistor (half its value) | `pump_match` | -23.0 to -26.3% at the three corners |

The fault stage took 129 s.

The filter fault ran the model bench again at three corners, about 80 CPU minutes, until the
filter got a bench of its own; the same patch made the model bench read `bandwidth_low` 0.94, 0.79
and 1.11 MHz at tt, ss and ff (peaking 11.7 to 13.8 dB) in the CI run of commit f0714e4, and
`filter_zero` catches it in under a second of CPU. The
filter patch edits the present R1 line of `blocks/lf.sp`, so it must be remade when the filter's
values change. `pump_replica_narrow` (the up source's replica stack at 18 fins for 108, so the up
current is about six times the down current) was run once, on a copy of commit 8c54259, by
`signoff sim signoff/dawrim.toml pfdcp --corner ff`: 416.9 ps, FB leading, against 12.7 ps
clean, in 1253 CPU seconds, as 16 of the bench's 35 transient decks collapsed their step. It is
not a `[[fault]]`, because it would rerun the pfdcp bench at every corner. The open-pump patch
(`tests/faults/pump_open.patch`) cuts the pump from the filter in `blocks/pll_core.sp`: the loop
bench at tt then reads +0.1412% and fails (Loop bench), the cycles bench reads `correction_sign`
0 (Cycles bench), and the settle bench at tt reads -0.804% and exits with an error (Settling
bench).

## Static phase error bench

`benches/pfdcp.py` is the command bench `pfdcp`. It holds ICP at 0.2, 0.35 and 0.5 V and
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

Results of the CI run (C; schematic netlists, transistors), with the present
detector, whose reset path has x1 cells (failure notes, Phase detector):

| Figure | tt | ss | ff |
|---|---|---|---|
| `static_error_ps` (at most 100) | 14.9 | 19.3 | 12.1 |
| `static_error_signed_ps` | -14.9 | -19.3 | -12.1 |
| Worst seed, control voltage, code | 3032, 0.2 V, 0 | 3032, 0.2 V, 0 | 3032, 0.35 V, 0 |
| Sigma over the seeds at that voltage and code (ps) | 3.7 | 4.7 | 3.6 |
| Worst nominal error, no mismatch (ps) | +3.7 | -9.8 | -2.0 |
| Largest idle current into the filter (nA) | -1.24 | +4.30 | -1.53 |
| Logic's band and code at 2.4 GHz | 27, 6 | 21, 7 | 31, 6 |
| Logic's band and code at 4.8 GHz | 5, 5 | 0, 8 | 10, 5 |
| K_VCO/N at 2.4 and 4.8 GHz (MHz/V) | 96.9, 103.3 | 89.9, 87.5 | 108.0, 107.3 |
| CPU seconds: setting, nominal curves, in all | 184, 239, 563 | 191, 253, 538 | 325, 385, 805 |

FB leads REF at the worst point at every corner. K_VCO/N here is the logic's reading, the step
between the supply-scaled outer taps over a nominal 0.2 V, so it reads about 5% low at ss; the ring
bench's own local K_VCO/N at the slowest and fastest bands' middle lies within 106 to 115 MHz/V
at every corner, inside the plan's 88 to 120, and the logic's codes lie within 6 to 9.

The crossing from one event and the nominal slope agreed within 1.3 ps with the seed's own
three-point curve and with a run at a 1 ps step and reltol 1e-4 (seed 3001, code 8, a development
run at tt, failure notes). About half of the bench's time at ff goes to its setting, the ring runs
for the logic's codes (failure notes).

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
| `benches/` | one command bench a file: `loop`, `settle`, `cycles`, `model`, `ring`, `pfdcp`, `logic`, `filter`, `digital`, `ebrm`, `pump` (`cp.py`) |
| `dawrim/` | decks and measurements that several benches share: ngspice runs and corners (`spice`), measurements (`measure`), stimulus, the whole core's deck, setting and start run (`core`), ring, pump, filter, detector and EBRM runs, the jitter estimate's decks (`noise`) |
| `tools/` | netlist generators (`ring_netlist`, `pump_netlist`, `kitcells`), plotters, the batch runner and its tables, and `ci_times` for the CI time table |
| `rtl/` | `ebrm.sv`, the control logic `pll_ctrl.sv` and its parts |
| `model/` | real-number model, its fit and testbenches, linear loop model, jitter equations, EBRM pulse pattern; it imports no bench |
| `tb/` | RTL testbenches |
| `signoff/` | `dawrim.toml`, the locked limits, `pending` |
| `tests/` | unit tests, `cases/`, `faults/` |
| `doc/` | control logic reference, design review, failure notes, plots |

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
| `ring_low`, slowest band at 0.2 V (GHz) | 2.045 | 1.696 | 2.331 | at most 2.4 | R | transistors |
| `ring_high`, fastest band at 0.5 V (GHz) | 6.064 | 4.901 | 7.145 | at least 4.8 | R | transistors |
| `ring_overlap` (%) | 7.26 | 7.22 | 7.05 | at least 3 | R | transistors |
| `ring_steps`, largest step (%), project | 3.91 | 3.85 | 3.98 | at most 6 | R | transistors |
| `ring_fine_range`, smallest (%), project | 11.34 | 11.24 | 11.24 | at least 10.5 | R | transistors |
| `ring_start`, failed starts, project | 0 | 0 | 0 | 0 | R | transistors |
| `ring_drift` (%), project | +0.0014 | -0.0044 | -0.0032 | within 0.05 | R | transistors |
| `ebrm_against_rtl`, cycle errors, project | 0 | 0 | 0 | 0 | B | transistors against RTL |
| `ebrm_pulse`, narrowest FB pulse (ps), project | 181.1 | 182.4 | 180.3 | at least 120 | B | transistors |
| `pfd_reset_pulse` (ps), project | 48.7 | 64.4 | 38.8 | 30 to 70 | B | transistors |
| `pfd_dead_zone` (ps), project | 0 | 0 | 0 | at most 2 | B | transistors |
| `tspc_speed`, margin above the fastest band (%), project | 50 | 50 | 50 | at least 10 | B | transistors |
| `pump_match`, up against down (%), project | 0.51 | 0.97 | 0.51 | within 5 | B | transistors |
| `pump_tracking`, I_CP R1 at code 8 (%), project | -1.08 | +1.78 | -1.89 | within 5 | B | transistors |
| `pump_mismatch`, sigma over 32 seeds (%), project | 1.99 | | | at most 3, tt | B | transistors |
| `preset_taps` (mV), project | -4.07 | +4.35 | -3.99 | within 10 | B | transistors |
| `preset_leakage` (nA), project | 0.70 | 2.90 | 1.05 | at most 10 | B | transistors |
| `clkout_duty`, error at 4.8 GHz into 50 fF (%), project | -1.24 | -2.19 | -0.77 | within 5 | B | transistors |
| `bandwidth_low` (MHz) | 2.71 | 3.01 | 2.34 | at least 2 | M | model |
| `bandwidth_high` (MHz) | 3.56 | 3.94 | 3.04 | at most 4 | M | model |
| `peaking` (dB) | 0.73 | 0.59 | 1.08 | at most 1.5 | M | model |
| `relock_band` (us) | 1.03 | 0.92 | 1.10 | at most 2 | M | model |
| `relock_range` (us) | 2.43 | 2.83 | 3.45 | at most 6 | M | model |
| `fractional_spur` (dBc) | -48.6 | -54.0 | -42.8 | at most -30 | M | model |
| `model_assertions`, project | 0 | 0 | 0 | 0 | M | model |
| `logic_bench`, failures | 0 | | | 0 | L | RTL around the model |
| `logic_reset`, unknown outputs | 0 | | | 0 | L | RTL in Icarus |
| `lock_typical` and `lock_corners`, frequency error (%) | -0.055 | -0.052 | -0.042 | within 0.1 | C, F at ff | transistors |
| `lock_typical_phase` and `lock_corners_phase` (ps) | 33.1 | 39.0 | 34.9 | at most 50 | C, F at ff | transistors |
| `model_agreement` (%) | 2.0 | 1.76 | 2.97 | at most 20 | C, F at ff | model against transistors |
| `cycles_count`, EBRM cycles against the RTL | 0 | 0 | 0 | 0 | Y | transistors against RTL |
| `cycles_sign` | 1 | 1 | 1 | at least 1 | Y | transistors |
| `power` at 4.8 GHz (mW) | 3.07 | | | at most 32, tt | Y | transistors |

Runs: R is `signoff sim signoff/dawrim.toml ring --corner CORNER` on commit e1220f6, B the same for
the `blocks` bench on commit 3829baa, M for the `model` bench on commit b5ed625, and L for the
`logic` bench on commit ca31cf1. C is the CI run recorded under CI time (`bash .ci/run` on a clean
clone of commit e552ce9), which repeated the R, B, M and L figures exactly, except the ring at ff,
which passed its time-out there. F is `signoff sim signoff/dawrim.toml loop --corner ff` on commit
716c0c4. Y is the cycles bench (Cycles bench).
The rows of the specification that are not built yet stand in `signoff/pending`
with their reasons, as does every figure not met. The ring's tuning curves at tt are
`doc/plots/ring_tuning.png` and the lock transient at tt is `doc/plots/lock_tt.png`.

## Blocks

| Block | Netlist | Bench | Rows |
|---|---|---|---|
| Phase detector | `blocks/pfd.sp` | `blocks`, digital group (`benches/digital.py`) | `pfd_reset_pulse`, `pfd_dead_zone` |
| Charge pump | `blocks/cp.sp`, from `tools/pump_netlist.py` | `blocks`, pump group (`benches/cp.py`) | `pump_match`, `pump_tracking`, `pump_mismatch` |
| Bias and preset | `blocks/bias.sp`, from `tools/pump_netlist.py` | `blocks`, pump group | `preset_taps`, `preset_leakage` |
| Loop filter | `blocks/lf.sp` | `model` (its values at each corner's spread), `ring` (R3 and C3 on VCTRL) | `bandwidth_low`, `bandwidth_high`, `peaking` |
| Ring | `blocks/ring.sp`, from `tools/ring_netlist.py` | `ring` (`benches/ring.py`) | `ring_low`, `ring_high`, `ring_overlap`, `ring_steps`, `ring_fine_range`, `ring_start`, `ring_drift` |
| Prescalers | `blocks/tspc.sp` | `blocks`, digital group | `tspc_speed` |
| Count divider | `blocks/cntdiv.sp` | `blocks`, digital group | none (errors and power printed) |
| EBRM | `blocks/ebrm.sp`, `rtl/ebrm.sv` | `blocks`, EBRM group (`benches/ebrm.py`) | `ebrm_against_rtl`, `ebrm_pulse` |
| Output buffer | `blocks/outbuf.sp` | `blocks`, digital group | `clkout_duty` |
| Core | `blocks/pll_core.sp` | `loop` (`benches/loop.py loop`), `cycles` (`benches/cycles.py`) | `lock_typical`, `lock_typical_phase`, `lock_corners`, `lock_corners_phase`, `model_agreement`, `cycles_count`, `cycles_sign`, `power` |
| Control logic | `rtl/pll_ctrl.sv` and its parts (`rtl/pll_ctrl.f`) | `logic` (`benches/logic.py`) | `logic_bench`, `logic_reset` |
| Real-number model | `model/*.sv` | `model` (`benches/loop.py model`) | `bandwidth_low`, `bandwidth_high`, `peaking`, `relock_band`, `relock_range`, `fractional_spur`, `model_assertions` |

Each block bench loads its block with the next stage's netlist and drives control inputs through a
kit inverter. The ring bench's loads are the output buffer into 50 fF and both prescalers with the
clock-pin loads of their flip-flops, and VCTRL comes through R3 and C3.

## CI time

The last full CI run was `bash .ci/run` on a clean clone of commit e552ce9, with an empty HOME and
`../shared` beside it, on eight cores. It took 79.3 minutes (4757 s) and ended SIGNOFF FAIL, because the
ring bench at ff had not finished after its 40-minute time-out, so the ring rows had no value at
ff. Everything else that failed was on the pending list. The ring's time-out is now 80 minutes, the loop's 90
minutes, as it now runs to its end at ff at a 2 ps step, and the `cycles` bench has been added, so
no full run has been made since. Alone, on commit c6cd68c, the ring bench at ff took 26 minutes and
2474 CPU seconds and met every ring row, with the figures of the Results table; its last step, the
100 ns drift run, is one ngspice run that takes longest under load. The run was over the 75 minutes that CI may take: the loop bench's
closed loop is one ngspice run of about 32 CPU minutes that starts some 20 minutes in, at about 15
points per CPU second under the load of the other benches, and the planted faults then run the
model bench again at every corner.

| Step | tt | ss | ff | CPU |
|---|---|---|---|---|
| Set-up and unit tests | 2.5 | | | 227 tests in 87 s |
| Sign-off, benches side by side | | | | |
| `loop` | 58.2 | 58.9 | 17.7 (stopped) | 2969, 3013 s |
| `model` | 30.6 | 32.0 | 30.2 | 1985, 2097, 1921 s |
| `ring` | 25.1 | 25.6 | over 40 (time-out) | 1331, 1390 s |
| `blocks` | 16.7 | 15.3 | 14.6 | 1184, 1082, 1088 s |
| `logic` | 3.4 | | | 115 s |
| Faults: `model` with R1 a decade low | 17.4 | 17.8 | 16.9 | 1850, 1961, 1834 s |
| Faults: `logic` with the wide lock window | 2.6 | | | 109 s |

Times are wall minutes of each bench run, from its start to its last line, with the benches of the
sign-off running side by side; CPU is what each bench printed (`cpu_s`, or the loop bench's sum of
its parts). On a machine with two cores the benches would queue: their CPU time adds up to about 7 hours
(415 minutes without the ring at ff, whose time was cut off), so CI would take about 3.5 hours.

## Commands

Two commands do all the set-up on a fresh machine:

```
make loop     # main job: the transistor loop at tt, and doc/plots/lock_tt.png
make test     # tests: unit tests, lint, then signoff run signoff/dawrim.toml, whole
```

`make loop CORNER=ss` runs another corner. `python -m benches.NAME --corner CORNER` runs the ring or
blocks bench on its own into `build/dev/NAME/CORNER` (`--only pump` and the like for one group of
the blocks bench), and `python -m benches.loop model --corner tt` the model bench.
`python -m tools.plot_ring FOLDER` draws the tuning curves from a ring bench run at tt. `make logic`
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

Figures of the CI run of commit e552ce9 at tt and ss (`bash .ci/run`, schematic netlists of every
block, transistors, one ngspice thread a run, with every other bench of the sign-off on the same
eight cores), and of a `signoff sim` run at ff (below):

| Corner | Band, trim | Rest voltage, gain under load | freq_error_pct | phase_error_ps | step_error_pct | Linear model from rest |
|---|---|---|---|---|---|---|
| tt | 27, 8 | 366.17 mV, 1.028 GHz/V (fit 1.070) | -0.055 | 33.1 | 2.0 | -0.052 %, 33.1 ps |
| ss | 21, 8 | 364.00 mV, 1.046 GHz/V (fit 1.059) | -0.052 | 39.0 | 1.76 | -0.051 %, 36.8 ps |
| ff | 31, 6 | 314.859 mV, 0.9360 GHz/V (fit 0.9593) | -0.042 | 34.9 | 2.97 | -0.041 %, 34.0 ps |

| Part (CPU seconds) | tt | ss | ff, 2 ps |
|---|---|---|---|
| Fit, two runs at a time | 647 | 674 | 379 |
| Start run, 9 ns | 202 | 197 | 320 |
| Open-loop runs, 2 x 3.5 ns side by side | 198 | 188 | 246 |
| Closed loop, 100 ns (with the model's build) | 1922 | 1954 | 2616 |
| Model runs and judging | under 1 | under 1 | under 1 |
| Wall time of the bench | 58.2 min | 58.9 min | 55.1 min |

The closed loop ran 33,661 time points at 15.3 points per CPU second in that run, against 20.5 when
the bench ran with three other ngspice runs (`signoff sim` of commit b481328 at tt, 37.8 minutes
for the bench, the same three figures). The bench's time-out in `signoff/dawrim.toml` is 90
minutes.

The ff row is from `signoff sim signoff/dawrim.toml loop --corner ff` on commit 716c0c4, with the
cycles bench at ff running beside it. At ff every run of the core collapses its time step at 3 ps,
because the ring's edges at the FF corner and -40 C take 3 ps, so the start run is repeated at 2 ps
and the later runs keep that step (failure notes, Loop bench). The 100 ns closed loop then makes
about 50,000 points, half as many again as at 3 ps.

The tolerances were last checked against a tight run (1 ps, reltol 1e-4, `make tolerance`) on the
first loop, where the five-cycle mean error differed by up to 14.7 ps over 60 ns. That check has
not been repeated on the present blocks.

## Cycles bench

`python -m benches.cycles` is the command bench `cycles`. It runs the whole core on transistors for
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

### Logic bench

`python -m benches.logic` builds `tb/dawrim_model_tb.sv`, a self-checking testbench of `pll_ctrl`
around the model, runs its cases with the parameter sets of the three corners in `tests/cases/`, and
prints `failures`, then runs the Icarus reset test and prints `reset_unknowns`. The cases are listed
in the control logic's reference (`doc/logic.md`, Verification).

### Planted faults

Two `[[fault]]` entries in `signoff/dawrim.toml` apply a patch from `tests/faults/` to a copy of the
project, and the sign-off runs the named row on the copy at every corner it holds. Figures are from
the CI run of commit e552ce9, where both faults were caught.

| Fault | Slip | Row | With the patch | Clean |
|---|---|---|---|---|
| `lock_window_wide` | The lock detector accepts a reading two counts off | `logic_bench` | 3 failed checks | 0 |
| `filter_r1_low` | R1 of the filter a decade low | `bandwidth_low` | 0.94, 0.79, 1.11 MHz at tt, ss, ff (peaking 11.7 to 13.8 dB) | 2.71, 3.01, 2.34 MHz |

The C2 that was first planned for the circuit fault does not fail the spur row (failure notes,
Real-number model). The filter patch edits the present R1 line of `blocks/lf.sp`, so it must be
remade when the filter's values change. The open-pump patch (`tests/faults/pump_open.patch`) waits
for the settle bench, which is not built yet.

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

## Limitations

The EBRM stores S[2:0] and R[5:0] only, so it takes S from 1 to 7 and R from -64 to -(S+1); S[6:3]
must be zero and R[6] one. This covers the frequency plan (S = 5, R = -19 to -43).

## Repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, `pll_core.sp` on top |
| `benches/` | command benches: `ring`, `blocks` (with `cp`, `digital` and `ebrm`), `loop` (loop and model), `cycles`, `logic` |
| `dawrim/` | code the benches share: ngspice runs and corners, measurements, stimulus |
| `tools/` | netlist generators (`ring_netlist`, `pump_netlist`, `kitcells`) and plotters |
| `rtl/` | `ebrm.sv`, the control logic `pll_ctrl.sv` and its parts |
| `model/` | real-number model, its fit and testbenches, linear loop model, EBRM pulse pattern |
| `tb/` | RTL testbenches |
| `signoff/` | `dawrim.toml`, the locked limits, `pending` |
| `tests/` | unit tests, `cases/`, `faults/` |
| `doc/` | control logic reference, design review, failure notes, plots |

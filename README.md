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

## Results

Each figure names the run that made it and what was simulated. "Transistors" means every analog
block and the EBRM as transistor netlists on the kit's BSIM-CMG models. The EBRM, the detector's
flip-flops and the divide-by-eight use transistor-level copies of the kit's SLVT cells from its
schematic netlist, with 0.15 fF on every net, in place of the kit's extracted cell netlists (see
the CPU time below).

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Loop at tt: frequency error over the hold window | -0.055 % | 0.1 % | `signoff sim signoff/dawrim.toml loop --corner tt` of commit b481328 | transistors |
| Loop at tt: five-cycle phase error, hold window | 33.1 ps | 50 ps | same | transistors |
| Loop at tt: model against transistors on a 50 ps step | 2.0 % | 20 % | same | real-number model, transistors |
| Loop at ss: frequency error, phase error, model | -0.056 %, 37.9 ps, 1.95 % | as above | `signoff sim signoff/dawrim.toml loop --corner ss` of commit b481328 | transistors, real-number model |
| Loop at ff | not run to its end (see Loop bench) | as above | | |
| Ring, slowest band at 0.2 V (tt / ss / ff) | 1.20 / 0.70 / 2.10 GHz | at most 2.4 | `benches/ring.py --corner CORNER` | transistors |
| Ring, fastest band at 0.5 V (tt / ss / ff) | 6.90 / 5.13 / 8.74 GHz | at least 4.8 | same | transistors |
| Ring, worst overlap of adjacent bands (tt / ss / ff) | 5.8 / 4.4 / 6.4 % | at least 3 | same | transistors |
| Ring, worst band step (tt / ss / ff) | 8.7 / 10.9 / 7.3 % | 4.5 % planned | same | transistors |
| Ring, fine range over 0.2 to 0.5 V | 10.0 to 20.5 % | at least 9 % planned | same | transistors |
| EBRM against `rtl/ebrm.sv` at 2.76 GHz, reset release and word change from R = -43 to -19 (tt / ss / ff) | 0 / 0 / 0 cycle errors | 0 | tt: `signoff sim signoff/dawrim.toml blocks --corner tt`; ss, ff: `python -m benches.blocks --corner CORNER --only ebrm` | transistors |
| EBRM, narrowest FB pulse at 2.76 GHz (tt / ss / ff) | 181.1 / 182.4 / 180.3 ps, no runt | at least 120 ps | same | transistors |
| EBRM select loop with setup (tt / ss / ff) | 106.7 / 135.6 / 86.5 ps | 308 ps at ss | same | transistors |
| Detector reset pulse, pump as load (tt / ss / ff) | 48.8 / 64.5 / 38.8 ps | 30 to 70 ps | tt as above; ss, ff: `python -m benches.blocks --corner CORNER --only digital` | transistors |
| Detector dead zone (tt / ss / ff) | 0 / 0 / 0 ps | at most 2 ps | same | transistors |
| Fastest band at 0.5 V in the prescaler run (tt / ss / ff) | 6.90 / 5.13 / 8.74 GHz | | same | transistors |
| Prescaler margin above the fastest band (tt / ss / ff) | 50 / 50 / 50 %, the search's ceiling | at least 10 % | same | transistors |
| Prescaler output skew at the fastest band (tt / ss / ff) | 0.84 / 2.00 / 1.62 ps | 5 ps planned | same | transistors |
| Divide-by-eight at half the fastest band (tt / ss / ff) | 3.45 / 2.56 / 4.37 GHz in, no error | no error | same | transistors |
| CLKOUT duty-cycle error at 4.8 GHz into 50 fF (tt / ss / ff) | -1.24 / -2.19 / -0.77 % | -5 to 5 % | same | transistors |
| Model: least and greatest bandwidth after trim (tt / ss / ff) | 2.61, 4.76 / 2.52, 4.94 / 2.74, 4.54 MHz (greatest unmet) | 2 to 4 MHz | `signoff sim signoff/dawrim.toml model --corner CORNER` on this branch | model fitted to the schematic |
| Model: greatest peaking (tt / ss / ff) | 1.37 / 3.92 (unmet) / 1.11 dB | 1.5 dB | same | model fitted to the schematic |
| Model: relock in a band, across the range (tt / ss / ff) | 1.34, 2.59 / 1.30, 3.10 / 1.08, 2.65 µs | 2, 6 µs | same | model fitted to the schematic |
| Model: worst fractional spur (tt / ss / ff) | -51.7 / -55.6 / -45.5 dBc | -30 dBc | same | model fitted to the schematic |
| Pump up against down, 0.2 to 0.5 V, every code (tt / ss / ff) | 0.51 / 0.97 / 0.51 % | +-5 % (pump_match) | `python -m benches.blocks --corner CORNER --only pump` | transistors |
| Pump current times R1 at code 8 against 132 mV (tt / ss / ff) | -1.08 / +1.78 / -1.89 % | +-5 % (pump_tracking) | same | transistors |
| Pump current sigma, 32 mismatch seeds, tt | 1.99 % | 3 % (pump_mismatch) | same | transistors |
| Pump trim range, tt | 0.505 to 1.987 | 0.5 to 2 planned | same | transistors |

The lock transient at tt is `doc/plots/lock_tt.png`, drawn by `tools/plot_lock.py` from the
`loop.npz` of that run. The loop bench, its figures and its CPU time are described under Loop bench
below.

The ring and pump figures come from runs of their benches on the present netlists outside the
sign-off, and the EBRM, detector, prescaler, divider and buffer figures from the blocks bench as
the Run column says; the sign-off repeats the ring and blocks benches at every corner. The
prescaler search stops at 1.5 times the fastest band, so a margin of 50% means at least 50%. The
other rows of the specification are not built yet, and stand in `signoff/pending` with their
reasons.

The ring, pump and detector figures come from runs of their benches on the present netlists
outside the sign-off; the sign-off repeats the ring bench at every corner. The model rows come from
the model bench below, and the logic bench's result is in the control logic's reference. The other
rows of the specification are not built yet, and stand in `signoff/pending` with their reasons.

## Commands

Two commands do all the set-up on a fresh machine:

```
make loop     # main job: the transistor loop at tt, and doc/plots/lock_tt.png
make test     # tests: unit tests, then signoff run signoff/dawrim.toml, whole
```

`make loop CORNER=ss` runs another corner. `python -m benches.loop model --corner tt` runs the model bench on
its own into `build/dev/model/tt`. `make logic` lints the control logic, reads it in Yosys, runs
its testbenches and compares Icarus with Verilator, and `python -m benches.logic` runs the logic
bench. `bash .ci/run` is what CI runs.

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
   bench the frequency of every band at the middle tap (two runs at a time). The band nearest
   2.4 GHz is then measured with its own loads at 0.2, 0.3, 0.35, 0.4 and 0.5 V. The trim follows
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
   repeated at 2 ps, and the bench's later runs keep that step.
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

Runs are `signoff sim signoff/dawrim.toml loop --corner CORNER`, on the schematic netlists of
every block (transistors), one ngspice thread a run. Commit b481328 centred the trim on 100 MHz/V,
as the logic did then. The logic's present centre of 95 MHz/V picks the same code at tt (8) and
code 8 in place of 9 at ss, so the ss figures are from the earlier rule and have not been run
again.

| Corner, commit | Band, trim | Rest voltage, gain under load | freq_error_pct | phase_error_ps | step_error_pct | Linear model from rest |
|---|---|---|---|---|---|---|
| tt, b481328 | 27, 8 | 366.17 mV, 1.028 GHz/V (fit 1.070) | -0.055 | 33.1 | 2.0 | -0.052 %, 33.1 ps |
| ss, b481328 | 21, 9 | 364.00 mV, 1.046 GHz/V (fit 1.059) | -0.056 | 37.9 | 1.95 | -0.054 %, 35.7 ps |

| Part (CPU seconds) | tt | ss |
|---|---|---|
| Fit, two runs at a time | 575 | 557 |
| Start run, 9 ns | 180 | 143 |
| Open-loop runs, 2 x 3.5 ns side by side | 139 | 186 |
| Closed loop, 100 ns (with the model's build) | 1685 | 1806 |
| Model runs and judging | under 1 | under 1 |
| Wall time of the bench | 37.8 min | 39.1 min |

The closed loop ran 33,661 time points at 20.5 points per CPU second at tt and 19.0 at ss, with
three of this project's ngspice runs and other work on the eight cores. The bench's time-out in
`signoff/dawrim.toml` is 50 minutes.

At ff every run of the core collapses its time step at 3 ps within its first nanosecond, and the
bench repeats it at 2 ps. The closed loop then needs about 50,000 points, about 44 minutes, and the
bench about 57, past its time-out, so ff has no sign-off figure yet. The collapse is listed in the
failure notes under Loop bench.

The tolerances were last checked against a tight run (1 ps, reltol 1e-4, `make tolerance`) on the
first loop, where the five-cycle mean error differed by up to 14.7 ps over 60 ns. That check has
not been repeated on the present blocks.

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
(0.2, 0.35 and 0.5 V) with its own loads (output buffer into 50 fF and both prescalers), and the
model interpolates each band by quadratics through these points and holds the end values outside
them. The pump gives the up and down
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

Results of `signoff sim signoff/dawrim.toml model --corner CORNER` on this branch, model fitted to
the schematic of the first ring, pump and filter:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `bw_min_mhz` | 2.61 | 2.52 | 2.74 | at least 2 |
| `bw_max_mhz` | 4.76 (unmet) | 4.94 (unmet) | 4.54 (unmet) | at most 4 |
| `peaking_db` | 1.37 | 3.92 (unmet) | 1.11 | at most 1.5 |
| `relock_band_us` | 1.34 | 1.30 | 1.08 | at most 2 |
| `relock_range_us` | 2.59 | 3.10 | 2.65 | at most 6 |
| `spur_dbc` | -51.7 | -55.6 | -45.5 | at most -30 |
| `assertion_failures` | 0 | 0 | 0 | |
| Wall time, CPU time | 7.3 min, 775 s | 8.6 min, 974 s | 5.6 min, 619 s | 15 min |

Every write locked at every corner. Of the 24 writes of 100 MHz, 11 at tt, 12 at ss and 8 at ff kept
their band.
The fit takes all but about half a minute of each run (406 s of 436 s at tt), most of it in the
ring's slowest bands, near 0.7 GHz at ss. Each run's parameter file equals the committed one of
its corner in `tests/cases/`. Band, trim and VCTRL after lock at tt:

| R | -19 | -20 | -21 | -22 | -23 | -24 | -25 | -26 | -27 | -28 | -29 | -30 | -31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Band | 24 | 19 | 18 | 18 | 17 | 17 | 16 | 16 | 15 | 15 | 14 | 14 | 13 |
| Trim | 5 | 5 | 5 | 5 | 5 | 5 | 6 | 6 | 4 | 4 | 4 | 4 | 4 |
| VCTRL (mV) | 369 | 406 | 342 | 429 | 331 | 410 | 316 | 386 | 290 | 339 | 323 | 376 | 361 |

| R | -32 | -33 | -34 | -35 | -36 | -37 | -38 | -39 | -40 | -41 | -42 | -43 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Band | 12 | 12 | 11 | 11 | 10 | 9 | 9 | 8 | 8 | 8 | 7 | 7 |
| Trim | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 5 | 5 |
| VCTRL (mV) | 335 | 387 | 342 | 391 | 352 | 323 | 366 | 323 | 364 | 413 | 317 | 359 |

The bandwidth rows miss because the first ring's tuning curve bends, so the local K_VCO of a band
changes by up to 1.7 times over 0.2 to 0.5 V while the trim takes one gain for the band; failure
notes, Real-number model, has the details.

### Logic bench

`python -m benches.logic` builds `tb/dawrim_model_tb.sv`, a self-checking testbench of `pll_ctrl`
around the model, runs its cases with the parameter sets of the three corners in `tests/cases/`, and
prints `failures`, then runs the Icarus reset test and prints `reset_unknowns`. The cases are listed
in the control logic's reference (`doc/logic.md`, Verification).

### Planted faults

Two `[[fault]]` entries in `signoff/dawrim.toml` apply a patch from `tests/faults/` to a copy of the
project. Each was checked by hand at tt on a copy with `signoff sim`, against a clean copy.

| Fault | Slip | Row | With the patch | Clean |
|---|---|---|---|---|
| `lock_window_wide` | The lock detector accepts a reading two counts off | `logic_bench` | 4 failed checks: the ring 0.08% short of 2.4 GHz is declared locked | 0 |
| `filter_r1_low` | R1 of the filter a decade low | `bandwidth_low` | 0.89 MHz, and peaking 13.2 dB, relock 7.18 µs in a band and 7.11 µs across the range | 2.61 MHz |

The C2 that was first planned for the circuit fault does not fail the spur row (failure notes,
Real-number model). The filter patch edits the present R1 line of `blocks/lf.sp`, so it must be
remade when the filter's values change.

## Limitations

The EBRM stores S[2:0] and R[5:0] only, so it takes S from 1 to 7 and R from -64 to -(S+1); S[6:3]
must be zero and R[6] one. This covers the frequency plan (S = 5, R = -19 to -43).

## Repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, `pll_core.sp` on top |
| `benches/` | bench scripts and the measurement code |
| `rtl/` | `ebrm.sv`, the control logic `pll_ctrl.sv` and its parts |
| `model/` | real-number model, its fit and closed-loop testbench, linear loop model, EBRM pulse pattern, behavioural oscillator |
| `tb/` | RTL testbenches |
| `signoff/` | `dawrim.toml`, the locked limits, `pending` |
| `tests/` | unit tests, `cases/`, `fixtures/`, `faults/` |
| `doc/` | design review, failure notes, plots |

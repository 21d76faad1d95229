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
| Loop at tt: frequency error over the hold window | -0.091 % | 0.1 % | `signoff run` of commit e775d65, bench loop | transistors |
| Loop at tt: five-cycle phase error, hold window | 22.5 ps | 50 ps | `signoff run` of commit e775d65, bench loop | transistors |
| Loop at tt: model against transistors on the step | 58.3 % (unmet) | 20 % | `signoff run` of commit e775d65, bench loop | linear model, transistors |
| Loop at ss: frequency error, phase error, model | -0.268 %, 428 ps, 451 % (unmet) | as above | `signoff run` of commit e775d65, bench loop | transistors |
| Loop at ff: frequency error, phase error, model | -0.071 %, 35.2 ps, 46.2 % (model unmet) | as above | `signoff run` of commit e775d65, bench loop | transistors |
| Behavioural loop at tt: frequency error, phase error, model | -0.051 %, 28.2 ps, 6.0 % | as above | `make loop-behavioural`, run before the open-loop and detector-release changes of the loop bench, not repeated since | behavioural oscillator and divider, other blocks transistors |
| Ring, slowest band at 0.2 V (tt / ss / ff) | 1.20 / 0.70 / 2.10 GHz | at most 2.4 | `benches/ring.py --corner CORNER` | transistors |
| Ring, fastest band at 0.5 V (tt / ss / ff) | 6.90 / 5.13 / 8.74 GHz | at least 4.8 | same | transistors |
| Ring, worst overlap of adjacent bands (tt / ss / ff) | 5.8 / 4.4 / 6.4 % | at least 3 | same | transistors |
| Ring, worst band step (tt / ss / ff) | 8.7 / 10.9 / 7.3 % | 4.5 % planned | same | transistors |
| Ring, fine range over 0.2 to 0.5 V | 10.0 to 20.5 % | at least 9 % planned | same | transistors |
| EBRM against `rtl/ebrm.sv`, tt, R = -43, 1.2 and 2.76 GHz | 0 cycle errors | 0 | `benches/ebrm.py --corner tt` | transistors |
| EBRM, narrowest FB pulse, tt, 1.2 / 2.76 GHz | 416.7 / 181.2 ps | no runt | same | transistors |
| EBRM select loop with setup, tt | 102 ps | 308 ps at ss, 2.76 GHz | same | transistors |
| Detector reset pulse (tt / ss / ff) | 48.7 / 64.0 / 38.9 ps | 40 to 60 ps planned | `benches/digital.py --corner CORNER` | transistors |
| Pump up against down, 0.2 to 0.5 V, every code (tt / ss / ff) | 0.51 / 0.97 / 0.51 % | +-5 % (pump_match) | `python -m benches.blocks --corner CORNER --only pump` | transistors |
| Pump current times R1 at code 8 against 132 mV (tt / ss / ff) | -1.08 / +1.78 / -1.89 % | +-5 % (pump_tracking) | same | transistors |
| Pump current sigma, 32 mismatch seeds, tt | 1.99 % | 3 % (pump_mismatch) | same | transistors |
| Pump trim range, tt | 0.505 to 1.987 | 0.5 to 2 planned | same | transistors |

The lock transient at tt is `doc/plots/lock_tt.png`, drawn by `benches/plot_lock.py` from the
`loop.npz` of that sign-off run. The ff run locks; the ss run misses lock: at 125 C the ring's frequency falls
by 0.73% over its first 60 ns at a fixed control voltage (ring alone, band 12, 0.3449 V), after
the open-loop runs that set the preset have ended, and the loop is still pulling in at 150 ns.
The model misses 20% at tt: the transistor loop recovers from the step faster than the model, not
yet explained. Both are in `signoff/pending` and `doc/failures.md`.

The ring, pump and detector figures come from runs of their benches on the present netlists
outside the sign-off; the sign-off repeats the ring bench at every corner. The other rows of the
specification are not built yet, and stand in `signoff/pending` with their reasons.

### CPU time of the loop run

The closed loop at tt took 1652 s (27.5 minutes) for 150 ns, 50,504 time points at 30.6 points a
second, with a 3 ps maximum step, in the sign-off run of commit e775d65 (three corners side by
side on eight cores). The fits and the two open-loop runs add about 8 minutes. At ff the step
collapses at 3 ps and the run is repeated at 2 ps, about 1.5 times as long, which takes ff past
40 minutes (2244 s for the closed loop in that run).

The tolerances were checked once against a tight run at tt (`benches/loop.py --corner tt --stop
60e-9 --tmax 1e-12 --options reltol=1e-4`, 1729 s for 60 ns, compared by
`benches/compare_runs.py` with the sign-off run; `make tolerance` runs the same pair). Its
five-cycle mean error differs from the sign-off run by up to 14.7 ps, so phase figures from the 3 ps runs carry about 15 ps of numerical error.
Tightening the loop run to the tight settings would take about 72 minutes a corner.

## Commands

Two commands do all the set-up on a fresh machine:

```
make loop     # main job: the transistor loop at tt, and doc/plots/lock_tt.png
make test     # tests: unit tests, then signoff run signoff/dawrim.toml, whole
```

`make loop CORNER=ss` runs another corner. `make loop-behavioural` runs the same loop with a
behavioural oscillator and divider. `bash .ci/run` is what CI runs.

The project needs ngspice 45 with OSDI, Icarus Verilog, Verilator, Python 3.11 with venv (the
Makefile installs numpy, scipy, matplotlib and pytest into `build/venv`), the ASAP7 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine. The last line of `signoff run`
gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## Loop bench

`benches/loop.py` is one command bench. It measures the blocks through the netlist that signoff
supplies, fits a linear phase-domain model (`model/linear.py`), runs the whole transistor loop at
2.4 GHz (R = -19) and compares the two.

1. A band search on the ring at 0.35 V and two runs at 0.30 and 0.40 V give the band, K_VCO and the
   control voltage for 2.4 GHz. The pump is measured at every trim code, and the code nearest
   I_CP K_VCO/N = 5.3 uA x 75 MHz/V is chosen. The filter values come from the `lf` netlist at the
   corner's spread.
2. Two open-loop runs of the core (detector held in reset, 12 ns) measure the frequency under full
   load over their second half, correct the preset, and give the first FB edge after the EBRM
   reset. The pump and bias nodes are then solved at the final preset.
3. The closed loop starts with all three filter nodes, the pump and bias nodes and one ring stage
   preset, and the detector is held in reset until just before the first FB edge after the EBRM
   reset. The reference is aligned with the predicted FB train, and it steps by 100 ps at 20 ns.
   The run lasts 150 ns.
4. `freq_error_pct` is the mean CLKOUT frequency over the last 40 ns against 2.4 GHz.
   `phase_error_ps` is the larger of the peak-to-peak of the five-cycle means of the PFD time
   error over that window and their largest departure from the five-cycle mean before the step, so
   a loop that never corrects the step fails. `step_error_pct` is the largest difference between
   the sliding five-cycle means of the run and of the model, from the step to the end, relative to
   the step. The model starts from the run's filter state and frequency at the step.

## Limitations

The EBRM stores S[2:0] and R[5:0] only, so it takes S from 1 to 7 and R from -64 to -(S+1); S[6:3]
must be zero and R[6] one. This covers the frequency plan (S = 5, R = -19 to -43).

## Repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, `pll_core.sp` on top |
| `benches/` | bench scripts and the measurement code |
| `rtl/` | `ebrm.sv` |
| `model/` | linear loop model, EBRM pulse pattern, behavioural oscillator |
| `tb/` | RTL testbenches |
| `signoff/` | `dawrim.toml`, the locked limits, `pending` |
| `tests/` | unit tests, `cases/`, `fixtures/`, `faults/` |
| `doc/` | design review, failure notes, plots |

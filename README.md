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

Each figure names the run that made it and what was simulated. "Transistors" means every analog block
and the EBRM as transistor netlists on the kit's BSIM-CMG models, with the kit's extracted cell
netlists where standard cells are used.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Frequency error over the hold window, tt | see below | 0.1 % | `make loop`, and `signoff run` bench loop | transistors |
| Five-cycle phase error over the hold window, tt | see below | 50 ps | same run | transistors |
| Model against transistors on the phase step, tt | see below | 20 % | same run | linear model and transistors |

The remaining rows of the specification are not built yet or not met, and stand in `signoff/pending`
with their reasons. The block benches (`benches/ring.py`, `benches/cp.py`, `benches/digital.py`,
`benches/ebrm.py`) print their own figures, listed in the datasheet once it exists.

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
2. Two open-loop runs of the core (detector held in reset, 6.5 ns) measure the frequency under full
   load and correct the preset, and give the first FB edge.
3. The closed loop starts with all three filter nodes, the pump and bias nodes and one ring stage
   preset. The reference is aligned with the predicted FB train, and it steps by 100 ps at 20 ns.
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

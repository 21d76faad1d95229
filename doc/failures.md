# Design failures

Each section describes its block as it now is, then every failure met on the way, with its cause and
fix, newest first where the order matters. Runs are at tt unless stated.

## Ring (`benches/ring.py`)

The ring has five pseudo-differential stages on one tail. Each stage is a pair of 20 nm inverters
with a cross-coupled latch, and a MOS load on every node sets the top band. The tail holds fixed
slvt and rvt shares, a VCTRL share and two shares switched by the upper band bits, so the fine range
holds from ss at 125 C to ff at -40 C. The band code switches nine MOS capacitor terms at their
bottom plates, decoded from the five bits, with code 0 the fastest band. Every plate has a pmos
keeper to its own ring node that is on while its bit is low, so an off capacitor carries no charge.
Two inverters restore each line to the rails. `tools/ring_netlist.py` writes the netlist (154
devices).

The ring bench runs every band at VCTRL 0.2 and 0.5 V with the output buffer into 50 fF, both
prescalers with the clock-pin loads of their flip-flops, and VCTRL behind R3 and C3 of the filter.
Every band starts from zero volts and with P and N lines equal, at both 0.2 and 0.5 V (128 runs):
the sweep runs one start at each voltage (even bands from zero at 0.2 V, odd bands the other way),
and a shorter run, judged from 1 ns over four periods, checks the other. Every run must oscillate
differentially in the fundamental mode. The band plates start at
their settled levels.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Slowest band at 0.2 V (GHz) | 2.045 | 1.696 | 2.331 | at most 2.4 |
| Fastest band at 0.5 V (GHz) | 6.064 | 4.901 | 7.145 | at least 4.8 |
| Worst overlap (%) | 7.26 | 7.22 | 7.05 | at least 3 |
| Largest band step (%) | 3.91 | 3.85 | 3.98 | at most 6 |
| Smallest fine range (%) | 11.34 | 11.24 | 11.24 | at least 10.5 |
| Failed starts | 0 | 0 | 0 | 0 |
| Drift, 95 to 100 ns against 5 to 10 ns (%) | +0.0014 | -0.0044 | -0.0032 | within 0.05 |
| Largest P to N skew (% of a period) | 5.75 | 5.65 | 6.52 | |
| K_VCO/N at 0.35 V, slowest and fastest band (MHz/V) | 109.7, 115.1 | 106.4, 108.9 | 109.5, 111.3 | 88 to 110 planned |
| Power near 4.8 GHz (mW) | 2.84 | 1.91 | 4.38 | |

The figures come from `signoff sim signoff/dawrim.toml ring --corner CORNER` on commit e1220f6
(schematic). K_VCO/N of the fastest band is 5% above the plan at tt, which the trim absorbs: the
model bench puts every setting's bandwidth within its rows.

**The ring bench at ff passed its time-out in CI.** In the CI run of commit e552ce9 the ring bench
at ff had not finished after 40 minutes, so the ring rows had no value at ff and the run ended
SIGNOFF FAIL. Alone it takes 23 to 26 minutes, but in CI it shared the eight cores with every other
bench (load 13 to 16), and its 100 ns drift run comes last. Alone it ran again in 26 minutes and
2474 CPU seconds on commit c6cd68c with every row met. Fix: an 80-minute time-out, as its 100 ns
drift run alone can take half an hour under CI's load. In the CI run of commit 01517ba the bench at
ff ended after 45.6 minutes with every row met, the last bench to end. The drift band is now found
first, by bisection at 0.35 V, and the drift run goes beside the band sweep (17.5 minutes at ff on
commit 24bb83c, same figures).

**P led N by up to 16% of a period at ss.** Bands 10, 11, 14 and 15 at 0.2 V failed the start check
from both starts, with P rising 50 to 54 ps before N fell (bands with most capacitance on stage 4).
Cause: the ring's low level is the tail's, so its lines cross well above VDD/2, while the restorer's
first inverter tripped near VDD/2, early on a rising line and late on a falling one. Fix: that
inverter's pull-up is 28 fins against a 10-fin pull-down. A cross-coupled pair of 6-fin inverters
between the two restorers gave nearly the same (6.1% against 5.6% at ss band 14), with four more
devices.

**Drift of 0.053% at tt with every plate held.** The first drift runs read -0.053% at tt and -0.050%
at ss. The ring's start from zero lifts VCTRL by 1.4 to 2.3 mV through the gate capacitance of its
VCTRL share, and the lift decays through R3 over about 15 ns, so the control voltage was not fixed.
Fix: the bench measures the lift in a 1.5 ns run and starts VCTRL that much below the filter's
input. VCTRL then moves by under 0.12 mV between the two windows.

**Off band plates drifted (LR-1).** The first ring at ss, band 12, VCTRL fixed at 0.3449 V, fell by
0.67% over 100 ns, because the bottom plates of the off capacitors had no DC path and leaked
through the off switches at 125 C. Fix: the keepers.

**Band steps of 7.6 to 11.9% (LR-2).** Five binary weights over a 5.75:1 span needed a fine range of
10 to 20%, so K_VCO/N was 148 to 197 MHz/V. Fix: the decoded terms and a span of 3:1 at each corner.
Weights from an additive fit gave 8.5% steps where 6.7% was predicted, so the terms were sized on
the simulated ring.

**The other start of each band was never run.** The sweep ran the common-mode start of even bands
only at 0.5 V and their zero start only at 0.2 V, odd bands the other way, so half of the
combinations were untried. Fix: the start that the sweep does not run is checked in a run of
1 ns and five and a half periods, sized from the sweep's frequency (about 250 to 370 CPU seconds
at tt); none of the 128 starts fails at tt.

**Common-mode start.** From P and N lines equal, the first rings sometimes oscillated in phase (ss
bands 14, 19 and 23, ff band 9, tt band 25 at 0.2 V), because nothing told the lines apart. Fix:
one latch pull-down of stage 0 is 120 fins against 96.

**Corner spread from ideal capacitors.** The first ring's band capacitors scaled with the passive
spread, so ss topped out at 4.69 GHz and ff bottomed out at 2.41 GHz. Fix: MOS capacitors, which
track the devices, and a MOS load in place of the long devices that had set the top band (LR-4).

## Charge pump and bias (`benches/cp.py`)

The bias forces the threshold difference of an sram and an lvt nmos across a resistor of the
filter's type. The two flavours differ in work function alone, by 148 to 151 mV at every corner and
crossing, so I_CP times R1 holds within 2% while VDD moves by 5%. The pump current passes two
mirrors: a 6-deep pmos stack at I_REF (63 uA at tt) and an 8-deep nmos stack with source
resistors, whose output is the down current. A replica amplifier sets the up source to match it at
the output voltage. Bits 0 and 1 of the trim remove elements from the first diode, bit 2 adds to the
first mirror's output and bit 3 removes half of the second diode, so the four bits multiply. The
preset is an nmos follower with a class-A sink, biased by a replica follower that an amplifier holds
at the tap of a divider of VDD. `tools/pump_netlist.py` writes both netlists, with 102 devices in
the pump and 36 in the bias, against 41 and 22 before.

| Figure | tt | ss | ff |
|---|---|---|---|
| I_REF (uA) | 62.98 | 53.42 | 78.04 |
| Pump current, code 8, 0.35 V (uA) | 10.88 | 9.33 | 13.49 |
| I_CP times R1 against 132 mV (%) | -1.08 | +1.78 | -1.89 |
| Worst up against down, every code, 0.2 to 0.5 V (%) | +0.51 | +0.97 | +0.51 |
| Sigma over 32 mismatch seeds, code 8 (%) | 1.99 | | |
| Worst trim error against the law (%) | -1.3 | -4.4 | +1.4 |
| Worst droop at 0.2 or 0.5 V, codes 2 to 13 (%) | -5.3 | -9.9 | -3.1 |
| Preset tap error (mV) | -4.1 | +4.3 | -4.0 |
| Preset leakage into C1 (nA) | 0.70 | 2.90 | 1.05 |
| Preset settling of a 0.1 V step to 2 mV (ns) | 125 | 205 | 73 |
| Preset drive (uA) | 101 | 80 | 129 |

The figures come from the schematic, `python -m benches.blocks --corner CORNER --only pump`. The
droop is the down sink leaving saturation at 0.2 V at the high codes, and the up current follows
it. The output mirror runs at a gm/Id of 13 to 18 per volt at code 8, in moderate inversion, so that
the down sink keeps 0.2 V of headroom; its source resistors bring the figure that sets its mismatch
to about 10 per volt.

The same figures were taken once at the crossings, outside CI, by the bench's functions with the
corner changed: ss at -40 C, ff at 125 C and 0.665 V, ss with passives -20% and ff with passives
+20%. Every row held. The worst were -3.9% on I_CP times R1 (ss at -40 C), -3.2% up against down
and -8.3 mV on the 0.45 V tap (ss with passives -20%, where the currents are 25% higher).

**The pump current tracked neither R nor the supply.** I_REF was a fraction of VDD over a resistor,
and four mirror stages near threshold gave a sigma of 10 to 30% under mismatch. Fix: the threshold
difference reference and two mirror stages in stacks, as above.

**Every trim code gave the wrong current, code 8 twice its value.** The trim elements' drain nets
were named trim0 to trim3, which SPICE joins with the ports TRIM0 to TRIM3. Fix: the nets are
named element0 to element3, and the generator refuses a net spelled like a port.

**The replica loop oscillated** near 700 MHz with 100 mV on the replica node once the mirrors
became long stacks, because the amplifier output and the replica node were both slow. Fix: a
10 kOhm and 1 pF zero on the up source's gate and 200 fF on the replica node.

**Up current 5 to 15% short at ss, 0.5 V, codes 12 to 15.** With source resistors the up source
had no headroom left, and an sram diode in the amplifier's nmos mirror sat so high that the pmos
mirror feeding it lost its drain voltage, so the amplifier could not pull the gate down. Fix: no
resistors on the up source, 2-deep rvt devices in that mirror, and a wider up source. The passives
crossing at ss needed the up source at 54 fins instead of 36.

**The trim compressed by 9 to 12% at ss at code 15.** The first mirror's output sits on the second
diode, whose voltage rises with every bit, so its drain voltage fell. Fix: the second stage at a
lower current density and no source resistors in the first stage, -4.4% at ss.

**The operating point failed at random codes at ff.** Devices that carry no current get no gmin
from the OSDI models at -40 C. Fix: the bench's decks put 10 GOhm from every node to ground
(rshunt), which moves the figures by picoamps.

**The preset leaked 80 nA into C1 at ss** through an slvt follower with an lvt drain switch. Fix:
an sram drain switch, so the follower's drain floats and the leak is that of the switch.

**Preset taps up to 8 mV off** from the drain-voltage difference across the amplifier's 20 nm
input pair. Fix: 2-deep stacks in the pair and its load.

**A preset step down took over 300 ns** while a 27 to 43 uA class-A sink discharged C1. Fix: a sink
of 80 to 130 uA.

**Preset steps through the kit inverters aborted the transient** with "timestep too small" at a
static driver's inner node unless the time step stayed at 20 ps or less. Fix: each step starts C1
0.1 V away from the selected tap and releases it.

**Matching from output resistance alone failed** in the first pump: the current moved about 9%
over 0.3 V at ss. The replica loop stays for that reason.

## Phase detector (`benches/digital.py`)

The detector drives the pump and bias netlists at trim code 8, with ICP held at half the supply,
and its reset pulse is the overlap of UP and DN at zero phase error. It has no dead zone: the
pump's net charge rises steadily through phase errors of -10 to 10 ps, with no step between
neighbouring points under half the mean slope. Figures are in the README's results table.

**No operating point at ff with the present pump as load.** The detector deck, with 1 TOhm from every
node to ground, stopped before its transient at ff (singular matrix at an inner node of the pump's
stacked mirrors, then "timestep too small" at the reference driver), so the blocks and model benches
gave no figure at ff in a CI run. A second rshunt on the same .option line did not take effect.
Fix: the detector deck takes the pump benches' 10 GOhm, and runs at tt, ss and ff with the reset
pulse within 0.1 ps of its earlier value at tt and ff.

**Reset pulse over its row with the wire loads doubled.** With 0.3 fF on every local net
(`make wireloads`, commit 052d10e) the reset pulse read 63.4, 85.5 and 49.2 ps at tt, ss and ff,
against 30 to 70 ps, from 48.7, 64.4 and 38.8 ps at 0.15 fF. Cause: the reset path was the
flip-flop, an AOI21xp33 and four INVxp33, the smallest cells, and every inner net takes the wire
load, so the pulse grew by 30% at every corner; over the corners and both loads it spanned 38.8
to 85.5 ps, wider than the window. Attempts, each the detector bench's reset pulse at the three
corners and both loads (a development run of `bench_pfd` on the standalone netlists, which gave
the sign-off's six figures for the former detector to 0.01 ps):

| Reset path | tt 0.15, 0.3 fF | ss 0.15, 0.3 fF | ff 0.15, 0.3 fF |
|---|---|---|---|
| AOI21xp33, four INVxp33 (former) | 48.7, 63.4 | 64.4, 85.5 | 38.8, 49.2 |
| AOI21x1, four INVx1 | 37.7, 45.5 | 50.0, 61.1 | 30.2, 35.5 |
| AOI21x1, two INVxp67, two INVx1 | 38.6, 47.1 | 51.3, 63.4 | 30.8, 36.7 |
| AOI21x1, six INVx1 | 43.4, 52.5 | 57.4, 70.5 | 34.8, 41.1 |
| AOI21x1, INVxp33, three INVx1 | 41.0, 50.0 | 54.7, 67.7 | 32.6, 38.9 |

With x1 cells the doubled load adds 5 to 13 ps in place of 10 to 21. Every delay added to them
grows 2.6 times more at ss with doubled loads than at ff, so the margins at the two ends cannot
both exceed about 2.5 ps. Fix: the last row (commit 4f4e354), 2.6 ps inside the bound at ff
and 2.3 ps at ss with doubled loads; `signoff sim` of the blocks bench then read 41.0, 54.7 and
32.6 ps at 0.15 fF (commit 8fd7d1b) and 50.0, 67.7 and 38.9 ps at 0.3 fF (`make wireloads` runs
of commits 4f4e354 and 8fd7d1b). The dead zone stays 0 ps in every case.

**Reset pulse too long.** Clearing the flip-flops through RESETN behind a delay chain gave 86 ps,
and 61 ps even with one inverter, because reset to QN alone takes about 41 ps in this cell. Fix: D
is tied low and the state is cleared through SETN, so QN is the state, and one AOI21 gives 50 ps.

**RSTB did not hold the detector idle.** As the third input of a NAND3, RSTB low drove SETN high,
so UP and DN sat high during reset. Fix: RSTB is inverted into the OR input of the AOI21.

**The deck stalled at ss and -40 C.** With abstol 1e-12 the detector deck crawled with steps
under 1e-16 s while its output devices moved nanovolts. Fix: `abstol=1e-10` in those decks, which
moves the tt figures by under 0.01 ps.

## Detector and pump with mismatch (`benches/pfdcp.py`)

The static phase error is the offset of FB against REF at the detector's inputs for which the
pump's net charge over a reference cycle, the idle current into the filter included, is zero. The
bench holds ICP at each control voltage with the filter, the bias and the disabled preset in place,
so the preset's leakage reaches C1 and returns through R1. A nominal run without mismatch gives,
for every level and code, the charge of three single events (FB level with REF and 50 ps to either
side) and so the slope of the charge on either side of zero. Each of the 32 seeds then runs one event at
zero offset for every level and code, and its crossing is that point moved along the nominal slope
of its side. The figures are from `signoff sim signoff/dawrim.toml pfdcp --corner CORNER`
on commit 8c54259 (schematic), listed with the bench in the README. Every corner meets the row with a margin of at
least five: the worst seed (3032) leads by 13.4 ps at tt, 18.9 ps at ss and 12.7 ps at ff, each at
trim code 0, where the pump current is least.

In a development run of an earlier form of the bench (all events of a level in one transient,
standalone decks at tt, schematic), the one-point crossing of seed 3001 at code 8 differed by at
most 1.3 ps from the seed's own three-point curve and from a run at a 1 ps step with reltol 1e-4,
which is the numerical noise of a single event's charge (about 10 aC).

**Both flip-flops of the detector matched exactly under mismatch.** The detector's kit cells are
subcircuits that several instances share, so one set of threshold offsets served both state
flip-flops and all five inverters. Fix: each instance of a kit cell inside `pfd` gets its own copy
of the subcircuit before the offsets are drawn (`spice.unshared`).

**Every operating point took 1.7 to 9.5 s.** Direct Newton fails on the pump's stacked mirrors,
and gmin and source stepping then solve each of the twelve points of a seed from zero, which alone
came to 20 to 110 s a seed. Fix: a DC sweep of ICP per code gives the nominal states, which the decks
pass as nodesets through parameters (`alterparam` and `reset` between transients); a seed's
operating point then takes about six iterations.

**With RSTB high the detector settled with DN on.** The flip-flops are bistable at the operating
point, and a nodeset on their outputs alone did not hold them idle once gmin stepping ran. Fix: the
nominal runs hold RSTB low at the operating point and release it before the event, and the seeds
start, with RSTB high, from the nominal idle state written just before the event.

**The step collapsed at a driver's inner node.** With steps above 5 ps the transient stopped with
"timestep too small" at the first inverter of the REF driver, during an edge elsewhere in the
circuit. The kit cells' parasitic nodes hold charges near 1e-19 C, which the default chgtol of
1e-14 C leaves out of the step control. Fix: chgtol 1e-16 with a 50 ps largest step. At ff the
falling REF and FB edges of a three-event transient still collapsed it at every step down to 5 ps,
so each transient now holds a single rising edge of each, and a run that fails is repeated at 20,
5 and 2 ps.

**The held node's current rang.** After an event, the current through the source that holds ICP
alternated in sign from step to step by up to 3 uA, the trapezoidal rule's response of a stiff
capacitor behind a fixed node. Integrating it between interpolated window ends moved a charge by
tens of attocoulombs. Fix: the charge is the trapezoid sum over the run's own time points, whose
alternating terms cancel exactly, with each window's ends on stored points.

**A transient ended early without a message.** With reltol 2e-3, or trtol 10, every transient of a
seed's deck stopped near 0.19 ns and ngspice still ran the rest of the control block. Kept: the
default tolerances, and the measurement refuses a window that the run does not reach.

**The bench runs over its CPU budget at ff.** On commit 8c54259 it took 618, 467 and 890 CPU
seconds at tt, ss and ff against 600, and 505 s of wall time at ff against 6 minutes; on commit
bb104f5 tt took 532 s and 295 s. The ring measurements for the
logic's codes take 250, 233 and 394 s of it (15 runs of the ring bench at tt), because each run
starts the ring from zero over 2 ns. At ff five seeds repeated their deck at a 20 ps step after a
collapse at 50 ps. Those runs also measured the middle tap of band 15 twice, once for each search,
because both searches asked for it at once and the cache submitted the second run before it
looked; the cache now submits a point only once, which saves one ring run of about 16 s a corner.
Open: a start of the ring from its settled state, and a first step of 20 ps at ff.

## Prescaler and count divider (`benches/digital.py`)

Both prescalers hang on P and N as in `pll_core`, driven like the ring's restored outputs, with the
EBRM and the count divider as their loads. The bench measures the bands that can be the fastest at
VCTRL 0.5 V with the ring loaded as in `pll_core` (codes 0, 8, 16 and 24, whose set bits all carry
a tail share; any other bit only adds band capacitance) and searches the prescalers up to four
times the fastest. At tt band 0 is the fastest (6.064 GHz), and CK's swing falls below 90% of the
supply between 2.22 and 2.26 times it, so `tspc_margin_pct` reads 122.2% (`signoff sim` of the
digital bench at tt, transistors); both prescalers still divide at four times.

**The margin read its search ceiling.** `tspc_margin_pct` read 50 at every corner, because the
search stopped at 1.5 times the fastest band, where both prescalers still divided, and band 0 was
taken as the fastest without being measured. Fix: the candidate bands are measured and the search
runs to four times the fastest; a ceiling that passes prints no margin, so the row cannot pass on
it.

**CK sagged under the EBRM's clock pins.** CK drove twelve flip-flop clock pins and a clock gate,
CKB one clock gate. In the digital group of the blocks bench at tt (transistors), CK swung only
85% of the supply at 1.17 times the fastest band (8.05 GHz), so the margin read 5.6%, and CK and
CKB were 14.2 ps apart at the fastest band. Fix: the EBRM buffers its clocks, and each pin carries
the same two inverters (one of them a dummy). The same bench then gives full swing at 1.5 times
the fastest band and a skew of 0.84 ps.

**TSPC output skew of 5 to 10 ps** with 3-fin nmos in the retiming latches. Fix: 2 fins, 2 ps or
less.

## EBRM (`benches/ebrm.py`)

The transistor EBRM follows its RTL cycle for cycle at 2.76 GHz through an asynchronous reset
release and a word change from R = -43 to R = -19 made by the word protocol, at tt, ss and ff.
RSTB low clears ACC and the phase choice and holds FB low, its release passes two flip-flops on
CK, and the first pulse comes whole on the third CK edge after the release. The LOAD retimer is
not reset. Figures are in the README's results table.

**A run started without the kit's models.** In the CI run of commit 1d96961 the EBRM's transistor
run at tt stopped with "Unknown model type bsimcmg_va", so the blocks bench at tt gave no figures.
The bench runs that deck and the accumulator set-up deck side by side in one folder, and every run
rewrote the folder's `.spiceinit`, truncating it first, so one ngspice read it while the other
run was writing it. Fix: `.spiceinit` is written only when it differs, whole, under another name
and renamed into place (`tests/test_spice.py` reads it while four threads rewrite it). With the
fix, `signoff sim` of the blocks bench at tt (commit 3dca6bb) met every row with the earlier
figures.

**The data register was bypassed.** The latch outputs were named s0 to s2 and r0 to r5, which
SPICE reads as the ports S0 to S2 and R0 to R5, so each data latch drove its own input. Held at
DC by ideal sources, as in the loop bench, the word looked right. Driven by a kit inverter, a word
changed while LOAD was low reached the adder in part, and the pulses after the change came three
cycles late (11 cycles against the RTL, ebrm group of the blocks bench at tt, transistors). Fix:
the latch outputs are s_word and r_word.

**No operating point at ff.** At -40 C dynamic and true gmin stepping and source stepping failed,
with NaN from the first bench clock inverter on. The EBRM alone, on ideal sources, converged only
by source stepping. Earlier attempts from zero with a 50 ps supply ramp got past the operating
point, but the transient aborted at the bench's clock inverter after 1.5 to 2.8 ns, with trap or
gear and with or without a 2 kOhm source resistance. Fix: `rshunt=1e12` (1 TOhm from every node to
ground), after which dynamic gmin stepping converges and the transient runs at ff. The prescaler
deck, which carries the EBRM as a load, still failed source stepping with that option alone, and
converges with the KLU solver as well.

**No operating point at ff with the new detector as FB's load.** After the detector's reset path
took x1 cells (Phase detector, reset pulse with doubled wire loads), the EBRM deck at ff stopped
at its first time point with NaN from the bench's clock inverter on (`signoff sim` of the blocks
bench at ff, commit 4f4e354, at 0.15 and 0.3 fF alike). With the KLU solver it still failed;
with rshunt 10 GOhm, the detector deck's value, the deck ran. Fix: rshunt=1e10 in the EBRM
decks.

**Time step collapsed at 5 ps and more** where the bench's PWL clock edges enter its inverters.
The bench keeps a 2 ps maximum step.

**A falling-data setup sweep never failed**, so the measurement returns an upper bound in that
case instead of an error.

## Logic (`rtl/pll_ctrl.sv`)

Every unit testbench of the logic passes in Icarus, the sequencer testbench prints the same transcript in
Verilator, and the reset test finds no unknown output bit. The logic bench around the model passes every
case at the three corners' parameter sets, the sweep of every R both ways twice included, and its trim
sweep reads 2.37 to 3.26 MHz with at most 1.07 dB of peaking over every count phase
(logic bench in the CI run of commit 0316ddb, model with the committed parameter sets).

**Rescaled tables walked.** Each remeasure multiplied every stored band and gain entry by the
quantized ratio of the new count to the old entry and rounded it, so the errors of many rescales added
up (design review, FR-1). The logic bench's sweep case (every R from -19 to -43 and back, twice, each
write waited to LOCKED), pasted into a throwaway copy of commit 4f3c555, failed at all eight count
phases at ss: the band entries ended 4 to 8 counts off and the gain entries 2 to 8 (band 21 from 152 to
144 counts), 130 to 193 failed checks a phase, and the loop gain at LOCKED reached 27.3% off nominal.
Every write there still locked; the ERROR 2 of the review's own behavioural loop did not recur with the
model. Fix: the entries are written at calibration alone, and a remeasure or confirm sets one scale,
the band's calibrated entry over its new count (Q2.14), which divides the target. The same case on this
tree at four count phases at ss: entries unchanged, every write LOCKED with ERROR 0.

**One band-table count moved the trim by two codes near the bottom of the keep window.** At ff a kept
write whose 256-cycle entry read one count low took trim 9 for 11, 1.96 MHz (design review, ST-1), and
no bench stepped the count phase (FR-7). A 512-cycle count at calibration and confirm would have left
the remeasure at one count and cost 1 us on a change across bands (FR-5, FR-6). Fix: every band-table
count counts CNTCLK on both edges over the same 256 cycles, and the trim sweep of the logic bench steps
every count a setting reads in eighths of its quantization interval. On the RTL of commit 4f3c555,
through an adapter for its ports, that sweep read 1.988 MHz at tt (band 10 kept at 0.227 V), and a
write to every R from every band at ff found band 27 kept at 0.212 V, 1.14 MHz and 1.87 dB.

**One shape for every corner missed the ring's slope by 6% at the middle tap.** With the model's ring
as a spline, the local slope over the secant at the middle tap is 1.165 at ss, 1.109 at tt and 1.060 at
ff, the same within about 2% over the bands of a corner, so no value follows all three within the 5%
that the keep window needs, anywhere (fitted tables of tests/cases, `tools/shape_table.py`). The three
counts that the logic holds for a band do not tell the corners apart: their curvature
(f(0.45) + f(0.25) - 2 f(0.35)) / (f(0.45) - f(0.25)) spans 0.072 to 0.082 at ss and 0.067 to 0.084 at
ff. The tables' mean gain does: 0.0734, 0.0806 and 0.0857. Fix: three curves in the shape table, chosen
by the gain sum over four times the band sum, each with its own keep window where it follows every band
of its corner within 5% (0.238, 0.253 and 0.281 V at the bottom at ss, tt and ff) in 5 mV bins.

**The edge count read 16384 short between the counters' wraps.** The first form of the half count added
the two 14-bit counts into a 15-bit sum. The counters wrap half a CNTCLK cycle apart, so a window
boundary sampled between the two wraps read n + 16384 edges, which a band entry saturates and a gain
entry turns into ERROR 1 or 2, about once in 170 calibrations (found by reading, and shown in Icarus at
6 bits). Fix: the sum keeps the counters' own width (`rtl/pll_edges.sv`); `tb/pll_edges_tb.sv` reads
the count at 6 bits over 24 to 299 wraps a frequency.

**The trim-limit case asked for a code at its edge.** The case `trim_limits` set the ring for a shaped
K_VCO/N of 49 and 203 MHz/V, 1.5% and 1.1% inside the ranges of codes 15 and 0. With the curves and the
half counts the logic's own entries read 50.1 MHz/V there (gain entry 47, shape 302/256), code 14,
which the model's trim assertion accepts as the nearest. The case now aims at the middles of those
ranges, 46.6 and 193 MHz/V, and checks the curve that its tables choose.

**A kept band could need less than 0.2 V.** With the keep test on the secant's prediction (0.23 to
0.47 V as if the band were linear between the outer taps), a write predicted at 0.23 V needed about
0.21 V, because the ring's slope falls below the middle tap and the curve lies above the secant there.
At tt the write from R = -30 to -29 in band 15 railed 0.033% off and was recovered by the loss rule,
LOCKED 167 us after the write (model runs with the committed parameter sets on the tree of commit
4a6f522, since folded into 0d446b8). Fix: the keep and reach limits are set where the fitted tuning
curves put 0.23, 0.47 and 0.2 V (d from -0.105 to +0.13 V, and from -0.12 V), and the sweep's wait is
330 us so that a kept band that falls short is recovered within the record.

**Writes at the top of the judged window were reopened at ss.** The logic's keep window is set on its
taps, which scale with VDD/0.7, so at ss it reached only 0.443 V while the model bench judged writes up
to 0.45 V: two writes whose targets needed 0.443 to 0.45 V were reopened and took 3.41 and 2.70 us
(same runs). Fix: the judged window is 0.25 to 0.45 V at nominal taps, scaled to the corner's taps like
the logic's own (0.243 to 0.425 V at ss).

**The logic bench found no 100 MHz word that kept its band.** On the present ring, whose bands lie
about 100 MHz apart near 2.4 GHz, the sequence case tried six words from R = -19 down to -31 and
each changed band, so the case failed (`signoff sim signoff/dawrim.toml logic` on commit b5ed625).
Fix: the case tries up to twelve words, down to R = -43, where the bands are closer than 100 MHz.

**Table entries written one band late.** The sequencer raised the write strobe and moved to the next
band on the same edge, and the table took its index from the band output, so entry n held band n-1
and entry 0 held band 31. The cold start in the sequencer testbench picked a band 149 MHz off the
target. Fix: the sequencer registers the index with the data.

**Table checks passed on unknown values.** In the first sequencer testbench rst_n was low from time
zero, so the asynchronous reset saw no edge, and with CNTCLK stopped the CNTCLK counter stayed
unknown. The window counts and both tables were unknown, and range checks on unknown values did not
fail. Fix: testbenches start with rst_n unknown and assert it later, as the reset test does, and the
sequencer testbench fails on any unknown output bit.

**Table scaling took 8,141 generic cells.** Scaling the entry chosen by a running index put a read
multiplexer and a multiplier in the update path of every entry. Fix: each table rotated once through
entry 0 past one multiplier; the tables are no longer scaled at all (rescaled tables walked, above).

**The Gray decoder was slow in Icarus.** Written as a loop in `always_comb`, the counter and its
crossing took 7.3 s for 500 us of REF. Fix: one `assign` a bit, 1.3 s.

## Real-number model

The model runs with `pll_ctrl` in the model bench and in the logic bench. On the present ring, pump
and filter every model row is met at every corner (README, Results).

**The ring's quadratics missed its local slope by up to 7%.** Each band's frequency was taken from the
quadratic through three of its five table points, and the bandwidth rows and the trim's shape rest on
its slope. One sweep of three bands a corner (those nearest 2.4, 3.6 and 4.8 GHz at 0.35 V) at 10 mV
steps from 0.2 to 0.5 V, eight periods a point at 2 ps, against the committed parameter sets
(`tools/ring_slope.py` through a temporary bench of `signoff sim` at tt, ss and ff, blocks of commit
4f3c555, 393 to 408 CPU s a corner; transistors): the worst departure of the model's slope from the
transistor slope over 0.23 to 0.47 V, a band at a time, was

| Corner, bands | Quadratics (%) | Not-a-knot spline (%) |
|---|---|---|
| tt, 27, 15, 5 | +5.57, +4.48, -4.95 | +2.01, +2.05, +2.12 |
| ss, 21, 7, 0 | +4.81, -4.15, -4.19 | +2.64, +1.53, +2.34 |
| ff, 31, 19, 9 | +7.07, +5.36, -5.91 | +2.57, +2.83, +3.20 |

with the sweep within 0.024% of the set at the five table voltages. The central differences scatter by
0.24 to 1.2% rms. Below 0.23 V both miss by far more (the spline by up to -34% at 0.2 V at ff), so
nothing is kept there. Fix: a not-a-knot cubic spline through the five points, in `model/params.py`
and in `model/dawrim_params.sv`, which the shape generator reads.

**I_CP R1 K_VCO/N at LOCKED was outside +-15% (three attempts, then met).** The model checks at
every LOCKED that the loop gain, with the fitted current of the code in use, the corner's R1 and the
ring's local slope at the operating VCTRL, is within 15% of 10.5 uA x 12 kOhm x 95 MHz/V. Three
designs of the trim were run through the model bench's 51 writes with the committed parameter sets,
and missed:

- Secant trim (commit 4a6f522, since folded into 0d446b8). The trim took the slope between the outer
  taps. Near the middle tap the ring's local slope is 1.06 to 1.12 times that secant, and below it the
  slope falls to 0.85 of it at 0.06 V under the middle tap, 0.53 to 0.62 at 0.12 V and 0.35 to 0.45 at
  0.14 V, within 0.01 over the bands of a corner and about 0.1 between corners. The loop gain read 1.17
  to 1.23 of nominal near the middle tap and down to 0.35 at 0.21 V, the check failed 26, 38 and 9
  times at tt, ss and ff, and `bandwidth_low` read 1.13, 1.69 and 1.15 MHz, with 1.86 dB of peaking at
  ff.
- Shape trim (commit 0d446b8). The secant is taken times the fitted curves' mean local slope at the
  predicted voltage, and the keep window follows the curves (Logic, above). The loop gain reads 0.808
  to 1.056 at tt, 0.896 to 1.162 at ss and 0.881 to 1.045 at ff, with 1, 6 and 0 of 51 LOCKED outside
  15% (figure 19.2, 16.2 and 11.9%), while the bandwidth is 2.19 to 2.99, 2.62 to 3.47 and 2.31 to
  2.77 MHz with at most 1.09 dB of peaking.
- Shape trim centred at 93 MHz/V in place of 95 (a scratch tree of 0d446b8). The misses fall to 1, 0
  and 1 (0.808 at tt, 0.847 at ff), the worst unchanged, and the centre would be fitted to three
  parameter sets, so it was not kept.

The spread comes from three sources that add at the corners. The taps scale with the supply while
the logic takes them as 0.2 V apart, so ss reads K_VCO/N about 6% low and ff 5% high. The codes are
9.7% apart. Near the bottom of the keep window one band-table count (0.65% at 2.4 GHz) moves the
predicted voltage by up to 18 mV, over which the shape changes by up to 24% near the bottom of the keep window. The worst at tt is band 12 at
0.240 V, R = -32 (trim 10, 0.808). Taps made from the bias current through resistors would remove the
supply's share, and a longer band count after a band change (8 us for 2048 cycles) would remove most of
the count's, at the cost of the range relock.

The fourth design removes the first and third shares without a longer count: the shape comes from one
of three curves chosen by the tables' own mean gain, which follows the supply's taps as well as the
devices, the band entries carry a half count, and the shape is taken in 5 mV bins of the spline's slope.
The model sweep of the 51 writes with the committed parameter sets reads 10.8, 6.7 and 9.7% at tt, ss
and ff (model bench in the CI run of commit 0316ddb, which fits its own sets within 5e-6 of the
committed ones), and the logic bench's sweep case 12.9% at ss.

**Ring table 17% under the ring's local gain.** The loop bench found the fit's quadratics through
0.2, 0.35 and 0.5 V 17% under the ring's own gain near 0.36 V (Loop bench), because the present
ring's tuning curve bends, so the model bench read every setting's loop gain low. Fix: every band
at 0.2, 0.3, 0.35, 0.4 and 0.5 V. The model bench then reads 2.71 to 3.56 MHz at tt, 3.01 to
3.94 MHz at ss and 2.34 to 3.04 MHz at ff (`signoff sim signoff/dawrim.toml model --corner CORNER`
on commit b5ed625), and takes about 14 minutes a corner with three corners side by side, against
10 before.

**Bandwidth 0.6% above its row at ss, on the present blocks.** With the trim centred at 100 MHz/V
the model bench read 2.65 to 3.41 MHz at tt, 3.09 to 4.02 MHz at ss and 2.29 to 3.00 MHz at ff
(`signoff sim signoff/dawrim.toml model --corner CORNER` on commit f3fa9a5). The taps scale with the
supply while the logic takes their step as 0.1 V, so K_VCO/N reads 5% low at ss and 5% high at ff,
and the trim's steps of 9.7% add their own spread, which leaves no room above a centre of 3 MHz.
Fix: KVN_NOMINAL of 95, which puts the bandwidth at 2.45 to 3.09, 3.05 to 3.70 and 2.11 to 2.80 MHz
(same command, commit 3829baa).

**Bandwidth and peaking out of their rows, first ring.** Sign-off runs of the model bench (`signoff sim
signoff/dawrim.toml model --corner CORNER`, model fitted to the schematic): bw_max_mhz 4.76 at tt,
4.94 at ss and 4.54 at ff against 4 MHz, peaking_db 3.92 at ss against 1.5 dB. Cause: the first
ring's tuning curve is bent, so K_VCO within one band changes by up to 1.7 times over 0.2 to 0.5 V
(band 15 at tt: 2.31 GHz/V from 0.2 to 0.35 V, 1.35 GHz/V from 0.35 to 0.5 V), while the trim takes
one gain for the band from the outer taps. Settings that lock low in their band (R = -27 at tt, 290
mV; R = -43 at ss after the full-range step, band 0 at 260 mV) get the largest loop gain, and at ss
the first filter's C3/C2 of 0.6 (LR-10) adds the peaking. Fix: the ring of LR-2, with a fine range of 11.2 to
11.4% at every band and corner, and C3 at a quarter of C2.

**The fit did not repeat itself.** Two runs of the fit at tt differed by up to 2e-4 in four ring
entries, because each band's plateau length came from whichever band the other worker had finished
first, and the plateau length moves the measured frequency slightly. Fix: a band's plateaus are
sized from the band two codes below it, which always starts first. The parameter file of each
sign-off run at tt, ss and ff then equals the committed one of its corner in `tests/cases/` line for
line.

**The model bench took 14.1 min at ss** (sign-off run, against 15 min), 13.5 of them in the fit,
most of it the ring's slowest bands near 0.7 GHz, with three periods measured on each plateau. Fix:
two periods a plateau. The bench then takes 8.6 min at ss (fit 484 s, 974 s CPU in all).

**A ring run at ss stopped with a collapsed time step.** With the shorter plateaus, band 1 at ss
stopped at 5.125 ns with "Timestep too small" at a 2 ps maximum step. Fix: such a run is repeated
once with a 1 ps maximum step, which passes.

**A supply drop of 8% did not lose lock.** In the first run of the logic bench at tt (R = -43, ring
table scaled by 0.92 while locked) the loop stayed locked with VCTRL at 688 mV, because the ring
table went on along its end slope beyond 0.5 V up to the rail. The ring is measured and specified
from 0.2 to 0.5 V only. Fix: the model holds each band's end frequencies outside its grid. The same
case then loses lock after two windows and relocks in a faster band.

**The parameter file was not read in Verilator.** `$sscanf` in Verilator 5.046 returns -1, not the
number of items matched, when the line ends before the format, so every record was refused. Fix:
each line is split into words first, and each number is read alone.

**The logic testbench took 3 minutes to build.** Verilator inlines every task at each of its calls
and unrolled a 25 by 32 search loop, which made a 9.6 MB C++ file. Fix: the steps of the cases are
static methods of a class, which Verilator builds once, and the long loops carry
`unroll_disable`. The build then takes 44 s.

**C2 left out of the filter does not fail the spur row.** Planned as the circuit fault of the model,
it moved the worst fractional spur at tt from -51.7 to -42.6 dBc (model with the first fit's tt
parameters and C2 replaced by the 0.15 fF wire load, every R written through the logic), and C3 left
out gave -37.7 dBc; both stay within -30 dBc, as the spur row has about 20 dB of margin. The circuit
fault is R1 a decade low instead, caught by bandwidth_low.

**The pump stayed on after every detector reset.** In the first closed-loop runs of the model the
loop settled with a static time error of 1.75 ps at R = -20 and -13.6 ps at R = -19, where the
pump's own mismatch accounts for 0.02 ps. The pump current recorded at each event showed the
cause: after the reset pulse both switches were open, but the pump kept the small net current of
the overlap for the rest of the reference period. Verilator 5.046 lost the falling edges of UP and
DN when the detector cleared them with a blocking write after its reset delay, inside the process
that waits on their rising edges, so no other process saw them fall. Fix: the detector clears its
state with nonblocking writes. The same runs then rest at 0.02 ps, and every reset pulse equals
the fitted one to 1 fs (`tests/test_model.py`).

## Jitter estimate (`dawrim/noise.py`)

The estimate takes the ring's impulse sensitivity from 48 charge kicks of 3 fC in one transient,
two periods apart, and its device noise from .noise at 16 frozen states of its cycle. The pump,
the filter resistors and the logic's edges reach the output through the linear loop. The figures
are in the README (Random jitter estimate).

**The edge fit left 4.7 ps of residual.** The first kick run (1 fC, three periods apart, from 2 ns)
gave steps that made no sense. Two causes: the ring's start-up lifts VCTRL by 1.6 mV through C3, and
the lift decays through R3 over the whole run, so the period moved by 0.1 ps, and the fit took in
the start-up edges of the first nanosecond. Fix: the fit starts four periods before the first
kick, carries a slow drift of fifth order, and counts even and odd periods apart, because the
prescaler loads the ring differently in its two states (the periods alternate by about 0.07 ps).
The residual is then 17 fs.

**Eight kicks a node resolved neither peak of its sensitivity.** A stage node's sensitivity has a
peak at its rising edge and a trough at its falling edge, each about a tenth of a period wide, and
eight places a cycle fell on either side of them. Fix: the five stages are taken as alike, every
kick is placed against its own node's rising edge, and the forty kicks on the five stage nodes
give one curve. Two runs with their kicks at other places (three and two periods apart) agree
within 6% on the curve's mean and within 1% on its rms, against 13% node by node.

**The kick run took 252 CPU seconds** at a 1 ps step over 32 ns, past what the model bench may add.
A 2 ps step took 141 s but read the sensitivity 10 to 15% higher. Fix: kicks two periods apart
from 1 ns, 21 ns at 1 ps in 165 CPU seconds, with the same ring figure within 3%.

## Loop bench

The loop bench starts the closed loop with C1 0.15% of the target above the rest voltage and REF
at the lead that holds the ring on target, and meets its rows at every corner (figures in the
README's loop-bench section). At ff every run of the core needs a 2 ps step, and the bench runs at
that step to the end (second entry below). The other entries are failures met on the way, each
with its cause and the fix that stands.

**A loop with its pump cut passed the lock rows.** The bench started the loop at rest with a 50 ps
reference step, and its phase figure took the larger of the hold window's spread and its departure
from the level before the step. A loop with its pump cut holds the preset frequency and a flat
departure of the step, while a healthy one corrects only about a third of it in the run, so a run
at tt with the pump's output cut read -0.0049% and 47.0 ps and passed both lock rows; only the
model's agreement failed. That agreement was divided by the step, so a model with half or 1.5
times the loop gain passed it. Fix: C1 is preset 0.15% of the target above rest, with ICP and
VCTRL at rest and REF placed later than the predicted FB by the lead at which the pump's mean
current carries C1's discharge through R1 (106.8 ps at tt). A healthy loop holds the ring on target
while C1 discharges along the slow mode, and with the pump cut ICP and VCTRL settle at C1's level
and the ring runs 0.147% fast. The phase figure is the hold window's spread alone, and the
agreement is relative to the run's own correction after the step. At tt the healthy core read
-0.0637%, 12.9 ps and 2.46%, and with `tests/faults/pump_open.patch` on a copy of the same tree it
read +0.1412%, 28.2 ps and 160.6%, missing `lock_typical`, `lock_corners` and `model_agreement`
(`signoff sim signoff/dawrim.toml loop --corner tt`, transistors, 1813 and 1835 CPU seconds). The
offset and step were chosen with `model/linear.py`: a 0.25% offset gave more margin on the dead
pump but made the agreement read 18 to 35% for a model 5% off in I_CP, and a 100 ps step left a
healthy loop at 0.135% in the hold window. At 0.15% and 50 ps a healthy loop reads at most -0.070%
over 0.8 to 1.25 times the gain and the passives at 0.8 to 1.2, and a dead pump 0.133 to 0.147%.

**At ff the time step collapses at 3 ps.** Every run of the core at ff stopped with "timestep too
small" at a 3 ps maximum step: the start run from zero volts and the open-loop runs from its
snapshot, within their first nanosecond (`signoff sim` of commit b481328, band 31, every band bit
high, trim 7). Cause: at the FF corner and -40 C the ring's P and N lines rise from 20 to 80% in
3.0 ps (open-loop deck at 2 ps, 3.5 ns), as short as the step. The collapse needs both: the same
deck from the same state ran 2 ns at 3 ps with the FF models at 25 C, and with the TT or the SS
models at -40 C. The node that ngspice names, the drain of a band input's tie inverter, stays
within 1.5 mV of the rail up to the failure (every node written); the step fails on a ring edge,
with the output buffer and both prescalers switching. The attempts on the open-loop deck, each of
which stopped with the same message:

| Attempt | Stopped at |
|---|---|
| One tie inverter for each band bit, 200 Ohm in series with each, INVx3, the kit's schematic inverter, a wire load on every tie net | 0.36 to 0.39 ns |
| rshunt 1e10, gmin 1e-10, trap damping (xmu 0.2 to 0.01), gear, reltol 2e-3 | 0.14 to 0.58 ns |
| Without KLU | 0.36 ns, at a quarter of the speed |
| Pump and bias nodes solved again at the preset, as the closed run does | 0.36 ns |
| Breakpoints every 2 ps over the first nanosecond, then 3 ps | 1.20 ns, 0.2 ns after the step went back to 3 ps |
| A 2.5 ps maximum step | 2.23 ns |
| trtol 1, then trtol 0.3, at 3 ps | 2.23 ns; trtol 0.3 ran the open-loop deck's 3.5 ns in 78.6 CPU seconds against 102.5 at 2 ps, but the start run from zero stopped at 0.97 ns |

The small step is therefore needed on every ring edge and not only after a start. At a corner
whose first run collapses, the bench repeats it at 2 ps and keeps that step for its later runs.
Run to its end, the `signoff sim` run of commit 716c0c4 at ff met its three rows (-0.042 %,
34.9 ps, 2.97 %) and took 55.1 minutes with the cycles bench at ff beside it, against 45 planned for
the bench alone. Present state: the bench runs to its end at ff in CI, its runs there at a 2 ps
step, and meets its rows there (CI run of commit 70dfb10: -0.0563%, 11.4 ps and 6.14%, 2699 CPU seconds and 45.4 minutes).

**pbias 0.48 V above the supply in the start run.** The start run of the whole core begins from
zero volts (uic) with the pump and bias nodes preset to their operating point. The supply node had
no initial value, so the pump's compensation capacitor from pbiasz to VDD started with the preset
0.48 V across it the wrong way, and the supply's first step lifted pbiasz to VDD + 0.48 V and pbias
with it: 1.07 V at tt and 1.11 V at ff at the first point, still 0.92 V after 9 ns (snapshots of
the CI run of commit 1d96961). The up source was off for the whole start run. No figure moved with
it, as the pump is idle there and the closed and ten-cycle runs solve the pump and bias nodes
again. Fix: a start from zero gives the supply nodes their initial values too (commit 94544a4).

**Operating point of the whole core did not converge.** Gmin and source stepping failed on the
core, and on the detector, ring and buffer together, while each block converged alone. Cause: the
kit flip-flops and a ring with no defined state at time zero. Fix: the start run begins from zero
volts with `uic`, the filter, pump, bias and band plates set by `.ic`, and every later run carries
on from a snapshot of that run's nodes.

**Transient aborted with "timestep too small" near the first detector event.** At a 4 or 5 ps
maximum step the step collapsed to 1e-23 s at a flip-flop of the detector, at the EBRM's
synchroniser or at a tie inverter. On the first loop gear, a larger iteration limit, rshunt and gmin
did not help. Fix: a 3 ps maximum step, and a run whose step collapses is repeated once at 2 ps.

**Pump's down current missing at the start.** With `uic` the pump's replica amplifier starts from
zero volts, and its output node charges from a sub-microamp tail for hundreds of nanoseconds, so
the loop ran away from lock. Fix: the pump and bias nodes are solved at the control voltage of
each run (the pump bench's operating point) and preset. The closed run solves them again at the
rest voltage, because the nodes carried over from the start run sit at its ICP and share their
charge with ICP at the first detector events.

**First closure missed lock by 0.9%.** The EBRM passed a pulse every cycle while its reset was
held, and the bench took the first of those pulses for the first FB edge, so the reference was
aligned 2.5 ns away from the real pulse train. Fix: the reference is aligned with the FB pulses
after the EBRM's release, following the EBRM pattern from the pulse count, and the detector is
held in reset until 0.25 ns before the first FB edge.

**Preset biased by the ring's start-up kick (LR-5).** The open-loop runs started the ring from a
preset state, and the start kicked VCTRL by 3 to 8 mV through R3. The rest voltage taken from
frequency over 0.5 to 20 ns and VCTRL over 16 to 20 ns was 0.6 to 0.9 mV low, and 1 mV moves the
step response by about 50 ps at 140 ns, so the model missed the transistors by 58% at tt. Fix:
the ring starts once, in the start run. The two open-loop runs carry on from its snapshot with the
filter set 4 mV either side of the estimate, and frequency and VCTRL are averaged over the same
cycles. The model starts from the closed run's own C1, ICP and VCTRL 1 ns before the first REF
edge, its ring corrected to the frequency and VCTRL of the five cycles before the step.

**Ring gain of the fit 17% under the ring's own (LR-5).** In the `signoff sim` run of commit
60d0a2d at tt (band 27, trim 9, 110 ns) the two open-loop runs gave 1.070 GHz/V under the core's
load, while the fitted table, a quadratic through 0.2, 0.35 and 0.5 V, gave 0.893 GHz/V at the rest
voltage. The ring bench alone at band 27 gives 1.065 GHz/V between 361.4 and 369.4 mV and
0.73 GHz/V between 0.2 and 0.35 V, so the tuning curve bends and three points miss its local
slope. The transistor loop recovered from the step faster than the model, by 11.6% of the step
(that run's waveform judged again with the hold window below, as the run itself stopped at the old
window). Fix: the loop bench measures the chosen band at 0.2, 0.3, 0.35, 0.4 and 0.5 V, and the
model and the open-loop runs then agree within 4% on the gain. The model bench's ring table now
uses the same five points for every band (Real-number model).

**Hold window read the step's recovery (LR-6).** With a 100 ps step a healthy linear loop at the
fitted gains still reads -0.07 to -0.11% in a window that starts 90 ns after the step, because the
closed-loop modes of 45 ns and 760 ns have not died away, and a 40 ns window at the end of a 150 ns
run holds nine or ten REF edges depending on where the last one falls. Fix: a 50 ps step at the
sixth REF edge, a 100 ns run, and a hold window of the last ten REF edges. The bench prints what
the linear model reads in the same window from rest with the same step, as a check on the run.

**Run too long for its time.** On the present pump (102 devices), bias and ring the whole core
runs at 17 to 23 time points per CPU second against 30 on the first loop, so 150 ns would take
about 43 minutes on its own. Fix: a 100 ns closed run, the pump measured at the chosen code only,
and only the chosen band fitted over its tuning curve.

## Settling bench

The settling bench runs the core's detector, pump, bias and filter on transistors, with a
behavioural ring and dividers in its own deck, from a band-mid preset at R = -31 (README, Settling
bench). It meets both rows at every corner in CI (CI run of commit 848dff9: +0.0222%, 30.9 ps at tt, -0.0300%, 41.9 ps at ss, +0.0174%, 24.3 ps at ff), and with the pump's output cut
the bench fails as it must.

**Time steps above 5 ps collapse on the kit's devices (open, CPU time).** The bench was planned to
step at up to 50 ps between the reference-rate edges, for about 900 CPU seconds a corner. Every
run at a maximum step of 7 ps or more stopped with "timestep too small". The whole deck at 10, 20
and 50 ps stopped within 0.2 ns at the drain of the trim bits' tie inverter, a kit inverter with a
DC input, from a `uic` start and from an operating point alike. A deck of the behavioural FB source
and its two driver inverters alone stopped at the first or a later FB edge, with the extracted or
the schematic inverter, PWL, tanh or cosine pulse shapes, trap or gear, KLU or Sparse, rshunt 1e8
to 1e12, reltol down to 1e-5, xmu 0.3 to 0.45, pivtol or pivrel, and breakpoints forced every 20
to 100 ps. The same pair ran to its end at 5 ps, and so did one driver inverter alone at 50 ps. The
operating point warns of singular device-internal nodes (the thermal node of every BSIM-CMG
instance, whose self-heating is off in the kit's cards), which the capacitance of a short step
keeps regular; that would explain it, but is not confirmed. Present state: a 5 ps maximum step,
about 800 time points a reference cycle at 130 to 170 points per CPU second, and 300 reference
cycles (1.2 us) in place of the planned 3 us. A corner then takes about half an hour, and the
first runs at tt and ss passed the bench's 30-minute time-out, which is now 45 minutes.

**The FB check stopped at ff at 5 ps.** The bench's first run, 20 cycles of the behavioural FB
through its two driver inverters at the preset tap, stopped with "timestep too small" at 49.7 ns at
the first driver's drain at ff (`signoff sim signoff/outside_ci.toml settle --corner ff`, commit
1669a5f), as the loop bench's runs do at 3 ps there. Only the settling run was repeated at a
shorter step. Fix: the check run is repeated at 3 ps too, and the settling run keeps the step that
the check needed (commit 94544a4). At tt the settling run itself collapses at 5 ps and is run
again at 3 ps, so tt and ff take about half as long again as ss (2078, 1271 and 2021 CPU seconds at tt, ss and ff in the CI run of commit 70dfb10).

**The pump gave no up current after a `uic` start.** With the filter, pump and bias nodes set by
`.ic` and every other node at zero, the first UP pulses (0.9 ns each, FB lagging) left ICP flat,
and the 50 ps DN pulses of the detector's reset pulled it down, so VCTRL fell by 1.4 mV in 40 ns.
Device-internal nodes take no initial condition and start at zero under `uic`, and the bias
output IREF, a top-level net of the pump bench's operating-point deck, was not preset either. Fix:
the run starts from an operating point with the presets held by `.ic`, IREF included, and the first
UP pulse then raises ICP by 3.8 mV.

## Cycles bench (`benches/cycles.py`)

The cycles bench meets its three rows at tt, ss and ff in CI (README, Cycles bench). Its time is
over the 20 minutes planned for it at every corner, and furthest at ff (second entry below).

**A dead pump could score `correction_sign` 1.** The figure compared signs only: the filter's net
charge and the move of VCTRL against the preset error. With the pump's output cut, the ring's
coupling into VCTRL and leakage still move the filter by a few attocoulombs, with a sign that
nothing in the design sets. Fix: the figure is 1 only when the net charge is at least half of what a
linear pump gives for the run's own errors (I_CP of the chosen trim at the rest voltage times the
summed FB - REF error of the ten cycles) and VCTRL moves the same way. At tt the healthy core
delivers 9.01 fC against 9.06 fC expected (ratio 0.995), and with the pump's output cut
(`tests/faults/pump_open.patch` on a copy of commit d484046) the charge is -0.003 fC against
10.06 fC (ratio -0.0003), so the figure reads 0 and `cycles_sign` fails (`signoff sim
signoff/dawrim.toml cycles --corner tt`, transistors, 1220 and 1195 CPU seconds). Under the former
rule that pump-cut run would have read -1, as its charge and VCTRL move were both slightly negative.

**Over its time (open).** The ten-cycle run makes about 14,000 points at 3 ps, at 14 to 15 points
per CPU second, as the ring and the EBRM switch twice as often as in the loop bench at 2.4 GHz, and
at ff every run of the core needs a 2 ps step (Loop bench). In the CI run of commit 70dfb10 the
bench took 19.5, 19.0 and 25.4 minutes and 1028, 999 and 1393 CPU seconds at tt, ss and ff, against the 20 minutes planned. What remains to gain lies outside the ten
cycles: the start run of 9 ns (about 170 to 220 CPU seconds), which could stop once the second FB
pulse is seen, and the band search, whose six ring runs follow one another.

## CPU time of the transistor loop

**The first transistor loop ran at 1.5 ns a minute, about 100 minutes for 150 ns.** The maximum
step had to stay at 2 ps (at 3 ps the closed loop aborted after 28 minutes with a collapsed step
at the reference driver, and 4 or 5 ps failed within the first nanosecond; abstol 1e-10, gear,
gmin, rshunt and a larger iteration limit did not help). With the kit's extracted cell netlists,
the EBRM alone took about three quarters of the CPU time, and it took as long with its clock
stopped, so the cost was the size of the extracted cells and not their activity. Fix: the
detector, the divide-by-eight and the EBRM use transistor-level copies of the kit's SLVT cells
from its schematic netlist, with 0.15 fF on every inner net (`tools/kitcells.py`). A 12 ns
piece of the closed loop then took 234 s in place of 419 s.

**The detector's reset pulse fell to 31 ps** on the schematic-level cells, against 51 ps on the
extracted ones. Fix: four minimum inverters between the AOI21 and SETN, giving 48.7, 64.0 and
38.9 ps at tt, ss and ff; since replaced by x1 cells for the wire load (Phase detector).

**CI took 79.3 minutes, over its 75.** In the CI run of commit e552ce9 the loop bench took 58
minutes at tt and ss under the load of the other benches, and the planted filter fault then ran
the model bench again at every corner for 17 minutes. The loop bench's fit measured all 32 bands
to find the one nearest 2.4 GHz (520 s of wall time), and its closed loop got about 85% of a core.
Fix: the fit finds the band by bisection over the code and measures the codes beside the bracket
(six runs at tt, and every band if the measured codes do not fall in frequency), the other benches
run under `nice`, and the model fit runs three ngspice runs at a time. The CI run of commit 01517ba
took 67.9 minutes, with the loop bench at 43 minutes.

**With every binding row in the sign-off, CI took 85.5 minutes.** The CI run of commit 19d46cf,
the first with the settle, cycles and static phase error benches and the loop bench at ff in the
sign-off, used 571 CPU minutes and ended after 85.5 minutes, with other work on the machine from
44 minutes on. Its benches' own CPU time alone, 561 minutes, is 70 minutes of eight cores: the loop
bench took 121 CPU minutes over its three corners, the settle bench 107, the ring bench 93, the
model bench 75 and the cycles bench 66. The nine runs of the loop, settle and cycles benches take
the first nine slots, and the ring bench at ff, the costliest ring run, started 39 minutes in and
ended last. Present state: the run of commit 0929dc3, with nothing else on the machine, took
68.6 minutes and 504 CPU minutes of benches, its spec stage 3864 s (CI time in the README). The ring bench at ff still ends last, alone for its last
minutes, and at ff the model fit's 32 band runs need 2 ps (next entry), so a larger worker pool
for the ring bench when cores fall idle, and one ring sweep a corner where one bench can print
both its rows and the model's table, are what would shorten CI further.

**CI took 78.6 minutes with the logic rework.** The CI run of commit 9e90e6b (clean clone, empty
HOME, nothing else running) used 579 CPU minutes and ended after 78.6 minutes, against 75. The new
row `logic_loop_gain` had no corner list, so the logic bench ran at all three corners (472 CPU s more,
late in the run), the unit tests took 153 s, and the ring bench, whose inputs had not changed, took
7% more CPU than in the run of commit 70dfb10, so the machine was slower that day. Fix: the row is held
at tt like the bench's other rows, the unit tests start their longest logic simulations together,
the ring bench runs three workers, and the prescaler margin search takes three rounds for four
(commits 0992c0a and 848dff9), and the settle bench holds at 4 ps at tt. The CI run of commit
848dff9 then took 75.8 minutes and 575 CPU minutes, still 0.8 minutes over: the benches whose inputs
had not changed took 7 to 12% more CPU than in the run of commit 70dfb10, and 560 CPU minutes of
benches are 70 minutes of eight cores before set-up, unit tests and faults. Open: a cut of CPU time,
for example one sweep of the ring's bands a corner that both the ring rows and the model's table use.

**The ring, model-fit, impulse-sensitivity and EBRM runs used ngspice's default solver.** Their
decks had no `klu` option, where the core runs had it. The same ring run (band 0 at 0.2 V, tt) took
7.1 CPU seconds with KLU against 10.3, with the same waveform to every printed digit; the EBRM
deck over 3 ns took 45.7 against 53.9 s, within 12 nV. At ff nearly every ring run of the CI run
of commit 848dff9 was repeated at half its first step (2.3 to 3 ps), mostly at 1.5 ps; band 10 at
0.2 V aborted within 0.3 ns at 2.5 and 3 ps and ran whole at 2 ps (1831 points against 2435 at 1.5). Fix (commit 0929dc3): KLU in those four decks (not
in the pump's, which also serve .noise), and the retry at two thirds of the step. The ring bench
at ff then took 2127 CPU seconds against 2907 and the model bench 1299 against 1551, the ring's
figures at ff moved by at most 0.06% (`ring_high` 7.141 against 7.145 GHz), and CI took 68.6
minutes (CI time in the README).

**The model's ring table at 3 ps moved the logic's choices (reverted).** A ring-table run at a
3 ps step took 14.9 CPU seconds against 27.4 at 2 ps (band 15 at tt) and read 0.06% lower, and 4
ps collapsed. With the table at 3 ps (commit 583aae9), CI took 68.5 minutes and 503 CPU minutes,
but at ff 23 of the 32 band runs collapsed at 3 ps and ran again at 2 ps, and at ss the fit read
the ring 0.12% below the committed set. The logic then chose band 19 at 0.294 V for R = -20, whose
loop gain gave 1.57 MHz (`bandwidth_low`, at least 2), and the full-range write from R = -19 to
-43 stopped with ERROR 1 (`relock_range` 100 us), because band 0 reaches 4.8 GHz at ss only near
0.44 V and the rescaled table put it out of reach. Fix: the table is back at 2 ps. The two rows
show how little margin the fastest band has at ss (`ring_high` 4.901 GHz against 4.8) and how
much the loop gain falls below 0.3 V; both stand as they are in this tree.

**The fault stage doubled with a third planted fault.** In the CI run of commit f0714e4 the fault
stage took 1471 s against 858 s in the run of commit 1d96961, and CI 70.6 minutes. The sign-off
gives each fault an equal share of its cores: with three faults on eight cores the filter fault
had two, so its model reruns at tt and ss ran first and the one at ff started when ss ended, 13.5
minutes in. Fix: the filter fault is caught by the filter bench (seconds of CPU), and the fault
stage took 119 s in the CI run of commit 19d46cf and 132 s in that of commit 70dfb10.

# Control logic

The control logic `pll_ctrl` runs on REF (250 MHz) and sets up and watches the loop. It calibrates the
ring's bands and gains once from cold, picks a band and a pump trim for each word, presets the filter's
C1 node, loads the word into the EBRM and declares lock from a count of CNTCLK (f_VCO/16). Every flip-flop
is in the REF domain except a 14-bit counter clocked by CNTCLK, whose value crosses into REF in Gray code
through two flip-flops. No REF flip-flop samples CNTCLK or FB.

| File | Contents |
|---|---|
| `rtl/pll_ctrl.sv` | Top level, ports as in the architecture's Logic section |
| `rtl/pll_regs.sv` | Register block, word check and read multiplexer |
| `rtl/pll_sequencer.sv` | Start-up and relock sequencer, error codes |
| `rtl/pll_tables.sv` | Band and gain tables, scaling by a ratio |
| `rtl/pll_pick.sv` | Band search, preset tap and reach |
| `rtl/pll_trim.sv` | Pump trim code and its range check |
| `rtl/pll_ratio.sv` | New-to-old ratio of the present band (serial divider) |
| `rtl/pll_lock.sv` | Lock detector |
| `rtl/pll_window.sv` | Count over a fixed number of REF cycles |
| `rtl/pll_gray_counter.sv`, `rtl/pll_gray_sync.sv` | CNTCLK counter and its crossing into REF |
| `rtl/pll_word.sv` | EBRM word protocol and reset |

The compile order is in `rtl/pll_ctrl.f`. The design contains 1,095 flip-flops and 9,171 generic cells, and
no latch (Yosys `synth`, `make logic-yosys`).

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | REF, 250 MHz |
| rst_n | in | 1 | Asynchronous reset, active low |
| reg_addr, reg_wdata, reg_we | in | 3, 16, 1 | Register port, synchronous to REF |
| reg_rdata | out | 16 | Read data, combinational from reg_addr |
| cntclk | in | 1 | f_VCO/16 from the divide-by-eight |
| bias_en | out | 1 | Bias enable |
| preset_en, preset_sel | out | 1, 2 | C1 preset and its tap (0: 0.25 V, 1: 0.35 V, 2: 0.45 V, scaled by VDD/0.7) |
| pfd_rst_n | out | 1 | Detector reset, low while the loop is open |
| cnt_rst_n | out | 1 | Divide-by-eight reset, low while disabled |
| band, trim | out | 5, 4 | Ring band code and pump trim code |
| ebrm_s, ebrm_r, ebrm_load, ebrm_rst_n | out | 7, 7, 1, 1 | EBRM word, LOAD and reset |

Every output except reg_rdata comes straight from a flip-flop.

## Registers

| Address | Register | Access | Reset | Fields |
|---|---|---|---|---|
| 0 | CTRL | read-write | 0x0000 | 0 ENABLE, 1 RECALIBRATE (self-clearing, reads 0) |
| 1 | WORD | read-write | 0x056D | 6:0 R (two's complement), 10:8 S |
| 2 | STATUS | read-only | 0x0000 | 0 LOCKED, 1 CALIBRATED, 2 BUSY, 6:4 ERROR, 11:8 sequencer state |
| 3 | BAND | read-only | 0x0000 | 4:0 band in use |
| 4 | TRIM | read-only | 0x0008 | 3:0 pump trim in use |
| 5 | COUNT | read-only | 0x0000 | 13:0 CNTCLK count of the last lock window |
| 6 | TABLE_INDEX | read-write | 0x0000 | 4:0 band code, 5 table (0 band table, 1 gain table) |
| 7 | TABLE_DATA | read-only | 0x0000 | 9:0 entry selected by TABLE_INDEX |

The WORD reset value is S = 5, R = −19 (2.4 GHz). A band-table entry is the CNTCLK count of that band
at the 0.35 V tap over 256 REF cycles. A gain-table entry is the count at the 0.45 V tap less the count
at the 0.25 V tap, each over 2048 REF cycles. Both are held to 0 to 1023. Bits not listed read 0, and
writes to read-only registers are ignored.

| ERROR | Meaning | Sequencer |
|---|---|---|
| 0 | None | |
| 1 | No band reaches the target | Stops with the loop open |
| 2 | Gain outside the trim range | Stops with the loop open |
| 3 | Word refused, the old word stays | Carries on |
| 4 | No lock within 200 µs of closing the loop, or lock lost and not regained | Stops with the loop open |

An accepted word clears ERROR, and so does a cold start.

| State | Name | Loop | Action |
|---|---|---|---|
| 0 | OFF | open | Bias off, detector, divider and EBRM in reset |
| 1 | COLD_PRESET | open | Bias on, C1 preset to 0.35 V |
| 2 | BAND_SCAN | open | Band table |
| 3 | GAIN_SCAN | open | Gain table |
| 4 | PICK | either | Band search for the word |
| 5 | TRIM | open | Pump trim |
| 6 | TAP | open | Preset to the predicted tap, word into the EBRM |
| 7 | ACQUIRE | closed | Lock windows, 200 µs limit |
| 8 | TRACK | closed | Locked |
| 9 | REOPEN | open | C1 back to 0.35 V |
| 10 | REMEASURE | open | Present band over 256 cycles |
| 11 | RESCALE | open | Both tables scaled by the new-to-old ratio |
| 12 | RELOAD | closed | Word into the EBRM for an in-band change |
| 13 | HALT | open | Stopped after ERROR 1, 2 or 4 |

BUSY is set in every state except OFF, TRACK and HALT, and in those two as well while a word waits.
CLKOUT is valid only while LOCKED is set.

## Operation

### Cold calibration

Setting ENABLE starts a cold calibration, as does RECALIBRATE while ENABLE is set. RECALIBRATE stops a
calibration or measurement window in progress, so no count taken before it reaches a table. The sequencer
turns the bias on, releases the divide-by-eight, keeps the detector and the EBRM in reset and presets C1
to 0.35 V for 200 cycles, which is long enough from either rail at ss. It then counts every band at 0.35 V
for 256 cycles into the band table, with 8 cycles for the ring and the crossing to settle after each band
change. For the gain table it counts every band at 0.25 V and at 0.45 V for 2048 cycles each. The tap
order alternates from one band to the next (0.25 then 0.45 V, then 0.45 then 0.25 V), and a band change
needs no preset wait. CALIBRATED is set when the gain table is complete, 574 µs after ENABLE.

The sequencer then takes the word, picks its band, sets TRIM, presets C1 to the tap nearest the predicted
voltage, loads the word into the EBRM and closes the loop. Closing the loop releases the detector, the
EBRM and the preset on one REF edge, and starts the lock windows.

### Band, tap and trim

The search reads all 32 band-table entries, one a cycle, because the logic does not know which code is
fastest. It keeps the first code with the least |5 B − 32 (S+|R|)|, where B is the band-table count and
32 (S+|R|)/5 is the target count over 256 cycles. For a band with entries B and G, the secant between the
outer taps puts the target at

    d = (1024 (S+|R|) − 160 B) / (100 G)  volts from the middle tap.

The ring is not linear over that span. Its slope falls steeply below the middle tap and is 10 to 16%
above the secant near it, the same within about 2% over the bands of a corner. The ring's fitted tuning
curves put 0.2, 0.23, 0.47 and 0.5 V at d = −0.12, −0.105, +0.13 and about +0.16 V, so the logic's
limits are set on d. The voltages are those of taps at 0.25, 0.35 and 0.45 V; the taps scale with
VDD/0.7, and so do these.

| Test | Range of d | Control voltage on the fitted curves |
|---|---|---|
| Band reaches the target, otherwise ERROR 1 | −0.12 to +0.15 V | 0.2 to 0.5 V |
| Present band kept for a new word | −0.105 to +0.13 V | 0.23 to 0.47 V |
| Tap 0.25 V, 0.35 V, 0.45 V | below −0.05 V, between, above +0.05 V | |

The gain entry gives the secant's K_VCO/N = 24.414 G / (S+|R|) MHz/V. The pump trim takes it times the
ring's shape at d, the local slope over the secant, from a 28-entry table (`rtl/pll_shape.sv`) indexed by
d in 10 mV steps from −0.12 to +0.15 V. The table is generated by `tools/shape_table.py` from the fitted
ring tables of the three corners in `tests/cases/` (geometric mean over bands and corners). It runs from
0.45 at −0.12 V through 0.63 at −0.10 V to 1.16 at +0.02 V and 1.05 at +0.15 V. The index is found in 27
cycles by comparing 2 (1024 (S+|R|) − 160 B) with the half-step thresholds (2k + 1) G.

The pump current is I_1x · 2^((2 code − 15)/15), so the code that sets I_CP · K_VCO/N nearest the nominal
(KVN_NOMINAL, 95 MHz/V at I_1x) in ratio is the number of thresholds KVN_NOMINAL · 2^((14 − 2c)/15)
(c = 0 to 14) that the shaped K_VCO/N lies below. The thresholds are constants in 1/256 count per turn and
are compared with 5 · shape · G, one a cycle. The product then lies within ±4.7% of nominal in the logic's
own view. A shaped K_VCO/N above 2.16 times or below 0.46 times the nominal is outside the ±8% that codes 0
and 15 reach, and gives ERROR 2 (46.05 to 215.91 MHz/V accepted at 100 MHz/V in the trim testbench). The
trim takes 43 cycles.

### Word changes

A write of WORD is checked at once. An accepted word is stored and waits for the sequencer, which takes the
newest word whenever it reaches a band search. While the loop is closed only the present band is tested.
If its own entries put the new target within the keep range above, the loop stays closed: the trim is
taken again for the new N, the word alone is loaded into the EBRM and lock is counted again (RELOAD).

Otherwise the loop is opened and C1 is preset to 0.35 V, for 100 cycles from a locked loop and for 200
cycles otherwise, since a loop that never locked may sit at a rail. The present band is counted for 256
cycles, every entry of both tables is scaled by the ratio of the new count to its table entry (Q2.10,
rounded), and the band is searched again. A new band differs from its scaled entry by up to three counts,
so it is counted at 0.35 V for 256 cycles before its tap is chosen and its entry is replaced (CONFIRM).
The trim and tap preset then follow as after a cold calibration. A word written while the loop is open is
taken before the loop closes.

The EBRM word changes only while LOAD is low, at least two REF cycles after LOAD fell. LOAD rises one
cycle after the word changes and stays high for two cycles. While the EBRM is in reset LOAD is high, and it
stays high for two REF cycles after the reset is released, so the EBRM's latches hold the word before its
first add.

### Lock

Lock is counted only with the loop closed, in ACQUIRE and TRACK, over contiguous windows of 5120 REF
cycles. Each window starts on the edge that ends the one before, and its CNTCLK count is taken on that
edge, so no CNTCLK edge falls between windows. A window of a locked loop reads 128 (S+|R|) counts, or one
more or less. The detector keeps the signed sum of (count − 128 (S+|R|)) from an origin, the first window
boundary at least 1280 cycles (5.1 µs) after the loop closed or a new word reached the EBRM. The window in
progress at a closing or a write is not summed. For a phase-locked loop the sum stays within ±1, and for a
constant frequency error it grows by 0.3 counts a window at 0.01% and 2.4 GHz.

| Rule | Condition |
|---|---|
| Lock declared | The sum within ±1 at four window ends in a row |
| Lock lost | The sum beyond ±2, or one window more than 2 counts from 128 (S+\|R\|) |

Four windows reject a constant error of 0.016% or more at 2.4 GHz and 0.008% at 4.8 GHz, so LOCKED
follows a closing or a write by 87 to 108 µs, while the output frequency settles within 0.1% in 1 to 2 µs
for a kept word and 3 to 5 µs across the range (model bench). After a loss the detector stops summing
until the next closing or word.

The loss rule applies after every closing and every kept word, whether or not LOCKED was declared. A loss
in TRACK, or the first loss in ACQUIRE, starts a recovery: REOPEN with the 200-cycle preset, REMEASURE and
RESCALE as for a band change, a search for the present word, and a new ACQUIRE. A second loss without a lock
between them, or 50,000 cycles (200 µs) in ACQUIRE without lock, stops the sequencer with ERROR 4 and the
loop open. The 200 µs restart at every closing and every kept word. Entering TRACK clears ERROR 1, 2 and 4.

### Other cases

| Case | Behaviour |
|---|---|
| Word with S other than 5, R outside −43 to −19, or bits 15:11 or 7 set | Refused, ERROR 3, old word and loop untouched |
| Word refused in HALT | Refused, the halt's ERROR 1, 2 or 4 stays |
| Two words in consecutive cycles | The second is used, no error |
| Word during calibration or while the loop is open | Taken when the sequencer next searches, BUSY stays set |
| Word while disabled | Kept, used by the next calibration |
| ENABLE cleared | OFF at once: loop open, EBRM and detector in reset, CALIBRATED and LOCKED cleared |
| RECALIBRATE | Window in progress stopped, cold calibration from the start, from any state |
| New word in HALT | REOPEN with the 200-cycle preset, then as for a band change |

## Parameters

| Parameter | Default | Reason |
|---|---|---|
| KVN_NOMINAL | 95 | K_VCO/N in MHz/V at which the trim code is 7.5. The model bench put the loop's bandwidth at 2.29 to 4.02 MHz over the corners at 100, above the middle of the 2 to 4 MHz window |
| TRIM_TOLERANCE_PCT | 8 | Trim error allowed at codes 0 and 15 |
| TAP_PRESET_CYCLES | 75 | A 0.1 V tap step settles to 2 mV in 0.3 µs |
| WIDE_PRESET_CYCLES | 100 | 0.25 V to 0.45 V |
| RETURN_PRESET_CYCLES | 100 | From a locked loop's control voltage (0.2 to 0.5 V) back to 0.35 V |
| RAIL_PRESET_CYCLES | 200 | C1 (84 pF at ss) from a rail to 0.35 V at the preset's 50 µA takes 0.59 µs; used at a cold start, after a loss and from HALT |
| BAND_SETTLE_CYCLES | 8 | Ring, divide-by-eight and the three-cycle Gray crossing after a band change |
| LOCK_TIMEOUT_CYCLES | 50000 | 200 µs from a closing or a kept word |

## Clock crossing

The CNTCLK counter is a binary count with a registered Gray copy. Its reset is asserted with rst_n and
released through two CNTCLK flip-flops. In REF the Gray value passes two flip-flops and is decoded into a
registered binary count, three cycles behind. Every window is the difference of two such counts. The
latency cancels, and a reading is the floor or the ceiling of the true count. The Gray bus must reach the
first REF flip-flops with a skew under one CNTCLK period (1.8 ns at 550 MHz), which the flow must
constrain as a maximum delay between the two clocks.

## Limitations

The preset taps scale with VDD/0.7 while the logic takes the outer taps as 0.2 V apart, so a gain entry
reads K_VCO/N about 5% low at 0.665 V and 5% high at 0.735 V, and the trim moves the loop gain the other
way. The trim's codes are 9.7% apart, and one band-table count (0.65% at 2.4 GHz over 256 cycles) moves d
by up to 17 mV, over which the shape falls by 8 to 14% near the bottom of the keep range. With the pump's
own spread, I_CP · R1 · K_VCO/N at LOCKED reads FIGURE_GAIN in the model bench, against the ±15% that the
model's assertion allows. The bandwidth and peaking rows hold over that spread (FIGURE_BW). Taps made from
the bias current through resistors, which would not scale with VDD, would remove the largest part.

The band table is known to one count in 150 to 600 over 256 cycles. Near the middle between two bands, and
more so after a rescale, the search can take the neighbour of the band whose true 0.35 V frequency is
nearest, and both reach the target. In the sequencer testbench after two rescales this chose a band with a
3.2% offset where one with 1.9% existed.

A change across bands takes about 3.4 µs from the write to the closing of the loop (100 or 200 cycles of
preset, 256 of counting the present band, 256 of counting the new one, 75 of tap preset, and about 150 for
the searches, the division, the scaling and the trim), and the output frequency is within 0.1% FIGURE_RANGE
after the write in the model bench, against 6 µs.

## Verification

The unit testbenches run in Icarus 13 without an analog model. `make logic` lints the RTL
(`verilator --lint-only -Wall`), reads and synthesises it in Yosys with `read_slang` and checks that no
latch is inferred, runs `tests/test_logic.py`, and runs the sequencer testbench in Icarus and in Verilator 5
and compares their output.

| Testbench | Covers |
|---|---|
| `tb/pll_gray_tb.sv` | Counter and crossing with CNTCLK at 10.3 to 598.6 MHz and bit skews up to 170 ps: the REF count stays within one count of the edges |
| `tb/pll_lock_tb.sv` | Lock detector: ±1 accepted, ±2 refused, 0.12% low refused, lost after two missed windows in a row, not after one, nothing counted with the loop open |
| `tb/pll_trim_tb.sv` | Every gain entry at S+\|R\| from 24 to 48, at KVN_NOMINAL = 100 and 75: nearest code, product within 8%, refused outside the range at both ends |
| `tb/pll_pick_tb.sv` | Band search with rising, falling and scrambled codes, tap and reach, ties, no gain, ring too slow or too fast |
| `tb/pll_ctrl_tb.sv` | Sequencer with a stand-in ring: cold start, writes during calibration, in-band and cross-band words, eight refused words, two words back to back, supply moves with recovery and a stale table, ERROR 1, 2 and 4, ENABLE and RECALIBRATE, word protocol and lock declared only within 0.1% |
| `tb/pll_ctrl_reset_tb.sv` | Reset test with `rtl/ebrm.sv`: inputs unknown until reset, clocks running, reset asserted and released between clock edges, and again while calibrating. It prints `reset_unknowns` |

`tests/test_logic.py` also plants faults in copies of the RTL (a binary crossing, a ±2 lock window, a lock
lost after one or three missed windows, a 2560-cycle window, trim and search arithmetic off by a factor
of two or with a flipped comparison, TRIM left without reset) and checks that each one fails.

Results of `make logic` on commit d51b22b (RTL, sequencer testbench in Icarus, the same transcript
in Verilator):

| Figure | Value |
|---|---|
| Cold calibration, ENABLE to CALIBRATED | 573.9 µs |
| Lock declared after closing the loop | 20.5 µs |
| In-band word to LOCKED | 20.7 µs |
| Cross-band word to closed loop, to LOCKED | 2.20 µs, 22.7 µs |
| Stand-in ring moved 10% down to lock lost | 41.0 µs |
| Closing the loop to ERROR 4 | 200.0 µs |
| Reset test, unknown output bits | 0 |

In the reset test the EBRM stays in reset, as the loop does not close without calibration. Its release
is covered by the EBRM bench and, with the model, by the logic bench.

### Logic bench around the model

`tb/dawrim_model_tb.sv` closes the loop around `dawrim_model`, the unmodified `pll_ctrl` driving the
real-number model, and works through the register port only. It reads one of the committed parameter
sets in `tests/cases/` and runs one case a simulation. The logic bench (`python -m benches.logic`)
builds it with Verilator into its run folder, runs every case, and prints the sum of the failed checks
as `failures`, then the reset test's `reset_unknowns`.

| Case | Parameter set | Contents |
|---|---|---|
| `sequence` | tt | Cold start at R = -19; a 100 MHz word that the logic's own tables keep in the band; full-range words both ways; two words in consecutive cycles; S = 7, R = -18 and R = -44 refused; RECALIBRATE while locked with a word written during its band scan; ENABLE dropped while locked, a word while disabled and a cold start at R = -31; ENABLE dropped in the gain scan and a cold start at R = -43; the ring scaled by 0.92 while locked |
| `unlockable` | tt | The ring capped 1% under the target when the loop first closes, then 0.12% and 0.08% under 2.4 GHz from HALT, each with VCTRL at the rail and ERROR 4 after 200 µs; the cap removed and a word that brings the loop back |
| `trim_limits` | tt | The ring's slope set for K_VCO/N of 49 and 203 MHz/V at the word nearest a band's middle tap, each through a calibration: TRIM 15 and 0, and lock |
| `slow_ring` | ss | Cold start at R = -43; the ring scaled by 0.5 and RECALIBRATE: ERROR 1 and no lock |
| `supply_move` | ff | Cold start at R = -19; the ring scaled by 0.93, as a supply move from 0.735 to 0.665 V, and a full-range word on the stale tables: within 0.1% in at most 6 µs |

Every case checks the STATUS fields, BAND, TRIM and WORD that it is about, and the model's output
frequency within 0.1% whenever LOCKED is read. Throughout every case the testbench also checks that
LOCKED never rises where lock is impossible and never stands with the loop open or off the target
(except for up to two windows after the testbench moves the ring), and it compares every calibration
and lock window with the CNTCLK edges that the model produced over the same span: the reading must
lie within one count. The model's own assertions add to the failures.

Results of `signoff sim signoff/dawrim.toml logic` on commit ca31cf1 (model, parameter sets fitted to
the schematic):

| Figure | Value |
|---|---|
| Failed checks, all cases | 0 |
| Windows compared with CNTCLK, and its range | 1,067 windows, 53.5 to 440.2 MHz |
| 100 MHz word in the band (tt, R -33 to -34), within 0.1% and LOCKED | 1.03 µs, 20.7 µs |
| Full-range words (tt), within 0.1% and LOCKED | 2.40 to 2.43 µs, 22.7 µs |
| Full-range word on tables 7% stale (ff), within 0.1% | 2.72 µs |
| Ring capped 1%, 0.12% and 0.08% short | never LOCKED, VCTRL at 0.698 V, ERROR 4 after 200.0 µs |
| Slope set for 49 and 203 MHz/V | TRIM 15 and 0, both locked |
| Bench time, build of the testbench included | 94 s wall, 94 s CPU |


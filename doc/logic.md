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

Setting ENABLE starts a cold calibration, as does RECALIBRATE while ENABLE is set. The sequencer turns
the bias on, releases the divide-by-eight, keeps the detector and the EBRM in reset and presets C1 to
0.35 V for 150 cycles. It then counts every band at 0.35 V for 256 cycles into the band table, with 8
cycles for the ring and the crossing to settle after each band change. For the gain table it counts every
band at 0.25 V and at 0.45 V for 2048 cycles each. The tap order alternates from one band to the next
(0.25 then 0.45 V, then 0.45 then 0.25 V), and a band change needs no preset wait. CALIBRATED is set when
the gain table is complete, after 573.9 µs.

The sequencer then takes the word, picks its band, sets TRIM, presets C1 to the tap nearest the predicted
voltage, loads the word into the EBRM and closes the loop. Closing the loop releases the detector, the
EBRM and the preset on one REF edge, and starts the lock windows.

### Band, tap and trim

The search reads all 32 band-table entries, one a cycle, because the logic does not know which code is
fastest. It keeps the first code with the least |5 B − 32 (S+|R|)|, where B is the band-table count and
32 (S+|R|)/5 is the target count over 256 cycles. For the chosen band, with gain entry G, the control
voltage is predicted in tap steps (0.1 V) from 0.35 V as (1024 (S+|R|) − 160 B) / (20 G). The tap is 0.45 V
above +0.5 step, 0.25 V below −0.5 step, and 0.35 V between. The band reaches the target when the
prediction lies within ±1.5 steps, which is the ring's 0.2 to 0.5 V range, and otherwise the sequencer stops
with ERROR 1.

The gain gives K_VCO/N = 24.414 G / (S+|R|) MHz/V. The pump current is I_1x · 2^((2 code − 15)/15), so the
code that sets I_CP · K_VCO/N nearest the nominal (KVN_NOMINAL, 95 MHz/V at I_1x) in ratio is the number
of thresholds KVN_NOMINAL · 2^((14 − 2c)/15) (c = 0 to 14) that K_VCO/N lies below. The thresholds are
constants in 1/256 count per turn and are compared with 1280 G, one a cycle. The product then lies within
±4.7% of nominal. K_VCO/N above 2.16 times or below 0.46 times the nominal is outside the ±8% that codes 0
and 15 reach, and gives ERROR 2 (46.05 to 215.91 MHz/V accepted at 100 MHz/V in the trim testbench).

### Word changes

A write of WORD is checked at once. An accepted word is stored and waits for the sequencer, which takes the
newest word whenever it reaches a band search. While the loop is closed the search runs on the present
table without opening the loop. If it returns the present band and the band reaches the target, the word
alone is loaded into the EBRM and lock is counted again (RELOAD). Otherwise the loop is opened and C1 is
preset to 0.35 V for 100 cycles, the present band is counted for 256 cycles, and every entry of both tables
is scaled by the ratio of the new count to its table entry (Q2.10, rounded). The search, trim and tap preset
then follow as after a cold calibration. A word written while the loop is open is taken before the loop
closes.

The EBRM word changes only while LOAD is low, at least two REF cycles after LOAD fell. LOAD rises one
cycle after the word changes and stays high for two cycles. While the EBRM is in reset LOAD is high, and it
stays high for two REF cycles after the reset is released, so the EBRM's latches hold the word before its
first add.

### Lock

Lock is counted only in ACQUIRE and TRACK, with the loop closed. A window lasts 5120 REF cycles and must
read 128 (S+|R|) ± 1 CNTCLK cycles. One good window declares lock, and two missed windows in a row lose it.
Windows follow each other with one cycle between them. ACQUIRE stops with ERROR 4 after 50,000 cycles
(200 µs) without a good window. A lock lost in TRACK starts a recovery: REOPEN, REMEASURE and RESCALE as for
a band change, a new search for the present word, and a new ACQUIRE.

### Other cases

| Case | Behaviour |
|---|---|
| Word with S other than 5, R outside −43 to −19, or bits 15:11 or 7 set | Refused, ERROR 3, old word and loop untouched |
| Two words in consecutive cycles | The second is used, no error |
| Word during calibration or while the loop is open | Taken when the sequencer next searches, BUSY stays set |
| Word while disabled | Kept, used by the next calibration |
| ENABLE cleared | OFF at once: loop open, EBRM and detector in reset, CALIBRATED and LOCKED cleared |
| RECALIBRATE | Cold calibration from the start, from any state |
| New word in HALT | REOPEN, then as for a band change |

## Parameters

| Parameter | Default | Reason |
|---|---|---|
| KVN_NOMINAL | 95 | K_VCO/N in MHz/V at which the trim code is 7.5. The model bench put the loop's bandwidth at 2.29 to 4.02 MHz over the corners at 100, above the middle of the 2 to 4 MHz window |
| TRIM_TOLERANCE_PCT | 8 | Trim error allowed at codes 0 and 15 |
| COLD_PRESET_CYCLES | 150 | C1 (84 pF at ss) from 0 V to 0.35 V at 50 µA is slew limited, 0.6 µs |
| TAP_PRESET_CYCLES | 75 | A 0.1 V tap step settles to 2 mV in 0.3 µs |
| WIDE_PRESET_CYCLES | 100 | 0.25 V to 0.45 V |
| RETURN_PRESET_CYCLES | 100 | From the loop's control voltage (0.2 to 0.5 V) back to 0.35 V |
| BAND_SETTLE_CYCLES | 8 | Ring, divide-by-eight and the three-cycle Gray crossing after a band change |
| LOCK_TIMEOUT_CYCLES | 50000 | 200 µs from closing the loop |

## Clock crossing

The CNTCLK counter is a binary count with a registered Gray copy. Its reset is asserted with rst_n and
released through two CNTCLK flip-flops. In REF the Gray value passes two flip-flops and is decoded into a
registered binary count, three cycles behind. Every window is the difference of two such counts. The
latency cancels, and a reading is the floor or the ceiling of the true count. The Gray bus must reach the
first REF flip-flops with a skew under one CNTCLK period (1.8 ns at 550 MHz), which the flow must
constrain as a maximum delay between the two clocks.

## Limitations

The preset taps scale with VDD/0.7 while the trim arithmetic takes the tap step as 0.1 V, so the measured
K_VCO/N reads 5% low at 0.665 V and 5% high at 0.735 V. With the ±4.7% step of the trim, I_CP · K_VCO/N
can then be up to 10% from nominal at the supply's ends (a calculation, not a run).

The band table is known to one count in 150 to 600 over 256 cycles. Near the middle between two bands, and
more so after a rescale, the search can take the neighbour of the band whose true 0.35 V frequency is
nearest, and both reach the target. In the sequencer testbench after two rescales this chose a band with a
3.2% offset where one with 1.9% existed.

A change across bands takes 2.2 µs from the write to the closing of the loop in the sequencer testbench
(100 cycles of preset, 256 of counting, 75 of tap preset, and about 120 for the two searches, the
division, the scaling and the trim). The architecture's relock budget allows 1.35 µs for these steps.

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


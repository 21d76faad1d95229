Design review
=============

The plan was reviewed before design work by reading and arithmetic, and the findings DR-1 to DR-13
changed it. A second reading of the plan added R-1 to R-3. The first closed loop on transistors was
then reviewed with its benches and runs (LR-1 to LR-10), and the revised plan once more (P-1 to P-5).
The runs with doubled wire loads, which stand in for layout, added W-1. The landing with every
transistor row at three corners was reviewed with its runs, benches and logic (CR-1 to CR-14 and
CR-L1 to CR-L7, the lesser findings). The pump trim taken from the ring's tuning-curve shape, which
changed the architecture's trim rule, was reviewed by cases on commit 0d446b8 (ST-1 to ST-5). The
landing of the lock detector, band keeping and shaped trim was reviewed with a clean-clone CI run, two
behavioural loops around the logic and a transistor sweep of the ring at 10 mV steps on commit 4f3c555
(FR-1 to FR-3), and its revised plan by cases and arithmetic (FR-4 to FR-8).
Each row names the failing case, its severity, the fix, and the test or run that covers it. "Not
built yet" means the part that carries the fix comes later, and the row stays in ``signoff/pending``
until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A register between the word multiplexer and the adder drives ACC to -2|R| and wraps 7 bits for
       |R| >= 36, so R = -36 to -43 give a wrong ratio.
     - high
     - One-cycle select loop: the multiplexer feeds the adder, and ACC stays in [-43, 4].
     - ``tb/ebrm_tb.sv`` (R from -19 to -43, S pulses per S+|R| cycles, ACC never wraps), run by
       ``make unit``.
   * - DR-2
     - A pass enable retimed on the rising clock edge and ANDed with the clock lets a 25 to 45 ps runt
       through at the next rising edge, which the detector takes as a second edge.
     - high
     - Each clock phase is gated by a latch-based clock gate (kit ICG cell) and the two are ORed. The RTL
       models the half-period edge.
     - Blocks bench at 2.76 GHz at every corner, rows ``ebrm_against_rtl`` (pulse train against
       ``rtl/ebrm.sv`` through a reset release and a word change) and ``ebrm_pulse`` (narrowest FB
       pulse). The cycles bench (ten cycles of the whole core at 4.8 GHz) reads 0 errors over 108
       CK cycles at tt, ss and ff, outside CI (README, Cycles bench).
   * - DR-3
     - A ripple select loop of RVT cells takes about 450 ps at the slow corner against 417 ps at
       4.8 GHz, and the fastest bands at ff miscount.
     - high
     - SLVT cells, select loop within 308 ps at ss (85% of the period at 2.76 GHz). Bands are counted
       through their own TSPC and divide-by-eight.
     - Blocks bench at 2.76 GHz at every corner, which prints the select-loop delay and its margin
       against 308 ps, and row ``tspc_speed`` for the count path.
   * - DR-4
     - The logic sampled FB on REF: edges within 417 ps of REF alias and go metastable.
     - high
     - CNTCLK (f_VCO/16) is counted in its own domain and read in Gray code through two flip-flops.
     - ``tb/pll_gray_tb.sv`` (CNTCLK from 10.3 to 598.6 MHz with bit skews, a binary crossing planted
       as a fault fails), run by ``tests/test_logic.py``; the logic bench compares every calibration
       and lock window with the model's CNTCLK edges, 22.5 to 544.9 MHz over its cases. The flow's
       crossing report is not built yet.
   * - DR-5
     - Five binary band bits over a 3.4:1 span give steps up to 7.7%, so low codes overlap by under 3%
       at ss.
     - high
     - Band code decoded onto graded capacitors, steps at most 4.5% over 3.95:1, fine range at least
       9%, overlap at least 4%.
     - Ring bench (``benches/ring.py``, sign-off rows ``ring_low``, ``ring_high`` and
       ``ring_overlap`` at every corner), and ``ring_steps`` since the band plan of LR-2.
   * - DR-6
     - Gain from two 64-cycle counts is known to 29%, so the trim can set 1.9 or 4.4 MHz.
     - high
     - Gain from two 2048-cycle windows (2.5%), once at start-up into a gain table.
     - ``tb/pll_trim_tb.sv`` (every gain entry, both ends of the trim range and outside it), run by
       ``tests/test_logic.py``; logic bench case ``trim_limits`` (trim 15 and 0 chosen and locked);
       model bench ``bw_min_mhz`` and ``bw_max_mhz`` after the logic's own trim at every corner.
   * - DR-7
     - R3 = 300 kOhm adds 70 nV/rtHz on VCTRL, taking jitter to 5.1 ps.
     - high
     - R3 = 60 kOhm and C3 = 0.28 pF, both resistors budgeted at 1.5 ps.
     - ``blocks/lf.sp`` carries the values. Model bench ``rj_ps`` at tt, with ``rj_r1_ps`` and
       ``rj_r3_ps``; ``tests/test_jitter.py``.
   * - DR-8
     - The whole transistor loop for 500 ns takes 170 to 200 minutes a corner.
     - high
     - Presets of all filter nodes and of the oscillator, prescaler and EBRM states, about 150 ns, the
       step rate measured, corners run side by side, no planted fault on the loop rows.
     - Loop bench run time in the README and the CI time.
   * - DR-9
     - A preset behind R3 charges C1 through 330 kOhm (8.7 us) with the pump live.
     - medium
     - PRESET drives the C1 node from a buffer of at least 50 uA, and the detector is held in reset
       during calibration and preset.
     - ``benches/cp.py`` (preset settling). ``tb/pll_ctrl_tb.sv`` fails on a preset with the detector
       running. Model bench ``relock_band_us`` and ``relock_range_us`` at every corner.
   * - DR-10
     - A lock detector of +-1 pulse in 32 cycles accepts 3.1% error.
     - medium
     - +-1 CNTCLK count over 5120 cycles (2560 in the first plan, doubled because a reading is the floor
       or ceiling of the true count), counted only with the loop closed, and every write of R clears lock.
     - ``tb/pll_lock_tb.sv`` (5120-cycle window, +-1 accepted, +-2 and 0.12% low refused, lost after two
       missed windows) and ``tb/pll_ctrl_tb.sv`` (lock cleared by every accepted word, lock lost with
       the stand-in ring 1% off). Logic bench case ``unlockable`` (ring 1%, 0.12% and 0.08% short with
       VCTRL at the rail, never LOCKED) and case ``sequence`` (ring scaled by 0.92: lock lost and
       regained).
   * - DR-11
     - A model comparison dominated by the preset: 1 mV of preset error makes 20 ps.
     - medium
     - A 50 ps step, and the model starts from the transistor run's own filter state, with its ring
       corrected to the run's frequency and VCTRL over the cycles before the step.
     - Loop bench (``step_error_pct``).
   * - DR-12
     - Loop gain at 50 MHz of -40 dB at ff, and a full input period of EBRM error, give -34 dBc.
     - medium
     - C2 pole at 6x, third pole at 5x, and the residue picks CLK or CLKB, halving the error.
     - Model bench ``spur_dbc`` at every corner and fractional R.
   * - DR-13
     - The listed values gave a 2.18 MHz crossover, reaching 3.98 MHz at ss with 15% trim error.
     - medium
     - Crossover 1.9 MHz, I_CP 5.3 uA at 75 MHz/V, trim within 8%.
     - Model bench ``bw_min_mhz``, ``bw_max_mhz`` and ``peaking_db`` at every corner and R.
   * - R-1
     - After a supply or temperature drop, recovery re-measures only the present band, and stale
       entries of the other bands keep it choosing bands that can't lock.
     - high
     - In recovery, every band-table entry is scaled by the present band's new-to-old frequency ratio
       before a band is chosen.
     - ``tb/pll_ctrl_tb.sv`` (stand-in ring moved 10% down while locked: lock lost, table scaled,
       lock regained), run by ``tests/test_logic.py``.
   * - R-2
     - A band-changing write of R after the supply or temperature has moved uses a stale table, so the
       chosen band can be 7% low with a 4.5% control range, and relock misses 6 us.
     - high
     - A band-changing write first measures the present band at 0.35 V for 256 cycles and scales the
       whole band table (about 1.2 us more).
     - ``tb/pll_ctrl_tb.sv`` (a band-changing word after a 3 to 4% move of the stand-in ring reopens
       the loop and picks from the rescaled table); logic bench case ``supply_move`` (ring scaled by
       0.93 at ff, full-range word within 0.1% in 6 us).
   * - R-3
     - The lock rows judged only movement inside the hold window, so a loop with the pump cut off keeps
       a flat 150 ps error and passes, while a good loop still settling fails for steps above 165 ps.
     - high
     - ``phase_error_ps`` is the larger of the hold window's peak-to-peak of five-cycle means and their
       largest departure from the five-cycle mean before the step. The loop bench's step is 50 ps,
       so a loop that never corrects it reads 50 ps, the bound of ``lock_corners_phase``, and that
       row alone no longer separates it. Row ``model_agreement`` holds the correction to the model's.
     - ``tests/test_measure.py`` (a flat, uncorrected step reads 100 ps). With the open-pump patch
       (``tests/faults/pump_open.patch``) the settle bench at tt reads -0.804% and exits with an
       error, once on a copy of commit 366b753; the settle bench is not in CI yet.
   * - LR-1
     - Ring at ss, band 12, VCTRL fixed at 0.3449 V, fell 0.67% over 100 ns, because the bottom plates
       of the off band capacitors had no DC path. The loop's open-loop preset went stale, and ss
       missed lock.
     - high
     - A PMOS keeper from every plate to its own ring node, gated by the band bit, so an off plate
       follows its node and carries no charge.
     - Ring bench row ``ring_drift`` (5 to 10 ns against 95 to 100 ns, fixed VCTRL, band nearest
       2.4 GHz) at every corner. The ring bench measures the bands with the plates preset.
   * - LR-2
     - Band steps of 7.6 to 11.9% over 5.75:1 needed a 10 to 20% fine range, so K_VCO/N was 148 to
       197 MHz/V and the trim sat at code 0.
     - high
     - Band code decoded onto nine capacitor terms, code 0 fastest. Steps of at most 6%, fine range
       at least 10.5%, span only what the corners need.
     - Ring bench rows ``ring_steps``, ``ring_fine_range``, ``ring_low``, ``ring_high``,
       ``ring_overlap`` at every corner, with K_VCO/N of the slowest and fastest band printed. Model
       bench ``bw_min_mhz``, ``bw_max_mhz`` and ``peaking_db``.
   * - LR-3
     - Pump current at code 0 of 2.62 to 3.34 uA over the corners, I_CP*R1 1.26 times its tt value at
       ss, and four mirror stages near threshold with a current sigma of 10 to 30%.
     - high
     - A threshold-difference reference over a resistor of the filter's kind, so I_CP*R1 tracks. Two
       mirror stages of stacked 20 nm devices, and the trim centred on the logic's nominal gain.
     - Pump bench rows ``pump_match``, ``pump_tracking`` (every corner) and ``pump_mismatch``
       (32 seeds at tt); the planted fault ``pump_down_resistor`` (the down sink given the replica
       sink's resistor) must fail ``pump_match``. Model bench trim codes after calibration at every R.
   * - LR-4
     - Devices of 40, 60 and 100 nm in the ring, pump and bias, which the kit's rules do not allow.
     - medium
     - Every gate 20 nm long, longer devices as series stacks.
     - Every block netlist, read by the ring, blocks, model and loop benches.
   * - LR-5
     - The model comparison missed by 58% at tt, because the rest voltage mixed VCTRL and frequency
       from different windows while the ring's start-up kick decayed.
     - high
     - Frequency and VCTRL over the same cycles, from runs that carry on from a settled start, the
       real-number model started from the run's own filter state, and the chosen band's tuning curve
       measured at five control voltages, as three points missed its local gain by 17%.
     - Loop bench ``step_error_pct`` (row ``model_agreement``).
   * - LR-6
     - The hold window read the step's recovery slope, so a healthy loop could fail
       ``freq_error_pct``.
     - medium
     - A 50 ps step at the sixth REF edge, a 100 ns run, and a hold window of the last ten REF edges,
       where a healthy linear loop reads about 0.05% and 35 ps; the bench prints that for every run.
     - Loop bench rows ``lock_corners`` and ``lock_corners_phase``. The settle bench reads +0.0175%
       and 24.4 ps at tt, -0.0299% and 41.9 ps at ss, and +0.0140% and 19.7 ps at ff (``signoff
       sim`` of commits 366b753, 1669a5f and 94544a4), outside CI.
   * - LR-7
     - Only ACC was reset in the EBRM, reset release was asynchronous to CK, and the word latches were
       transparent while the retimed LOAD was high.
     - high
     - Every flip-flop but the LOAD retimer reset, release through two CK flip-flops, and the word
       protocol of the architecture, in RTL and transistors alike.
     - Reset test (row ``logic_reset``), ``tb/ebrm_tb.sv``, and blocks bench row
       ``ebrm_against_rtl`` through a reset release and a word change at 2.76 GHz at every corner.
   * - LR-8
     - Unit tests ran transistor benches for 17 minutes, while the pump, bias, detector, TSPC, divider
       and buffer benches never ran in the sign-off.
     - medium
     - Unit tests without transistors, and one ``blocks`` command bench with the project's own rows at
       every corner.
     - CI time in the README. ``blocks`` rows.
   * - LR-9
     - The TSPC and ring benches had light lumped loads, VCTRL came from an ideal source, and the loop's
       resets were ideal sources.
     - low
     - Each block loaded by its next stage's netlist, and every control input through a kit inverter.
     - Ring bench (output buffer, two TSPC stages with their clock-pin loads, VCTRL through R3 and C3),
       blocks bench, loop bench.
   * - LR-10
     - C3/C2 of 0.6 coupled the third pole to the C2 pole, 1.7 times the bandwidth.
     - low
     - C2 1.2 pF, R3 27 kOhm, C3 0.3 pF (C2/4), with both resistors' jitter computed.
     - Model bench ``peaking_db``. ``model/linear.py`` gives the resistors' jitter, tested in
       ``tests/test_cp.py``; model bench ``rj_ps`` at tt.
   * - P-1
     - The EBRM reset cleared the LOAD retimer, so the word loaded before release never opened the
       latches and a cold start could hang with FB silent.
     - high
     - The LOAD retimer is left out of the reset, LOAD stays high with the word steady through reset
       and two REF cycles after, and no lock within 200 us of closing sets ERROR 4.
     - Reset test, logic bench cold starts and case ``unlockable`` (ERROR 4), blocks bench EBRM group
       through a reset release.
   * - P-2
     - A 9% fine range beside a 6% step gives only 2.8% overlap.
     - high
     - Fine range at least 10.5% at every band and corner.
     - Ring bench rows ``ring_fine_range``, ``ring_steps`` and ``ring_overlap``.
   * - P-3
     - S = 7 was accepted, and the lock detector then expected the wrong count forever.
     - medium
     - Every S other than 5 is refused with ERROR 3, and the old word stays.
     - Logic bench refused words (S = 7, R = -18, R = -44), ``tb/pll_ctrl_tb.sv``.
   * - P-4
     - A +-1 count over 2560 cycles passed a ring 0.12% low with VCTRL railed.
     - medium
     - A 5120-cycle window, 128(S+|R|) +- 1, counted only with the loop closed.
     - ``tb/pll_lock_tb.sv``, logic bench case ``unlockable`` (1%, 0.12% and 0.08% short, never
       LOCKED).
   * - P-5
     - The filter resistors give 2.65 ps at K_VCO/N = 110 MHz/V, not 2.2 ps.
     - medium
     - Budget corrected, the ring allowed 2.4 ps.
     - Model bench ``rj_ps`` at tt with each source's share (``rj_ring_ps``, ``rj_pump_ps``,
       ``rj_r1_ps``, ``rj_r3_ps``, ``rj_detector_ps``); ``tests/test_jitter.py``.
   * - W-1
     - With the wire loads doubled to 0.3 fF the detector's reset pulse read 85.5 ps at ss against 30
       to 70, because its reset path of the kit's smallest cells grew 30% with the load; over the
       corners and both loads it spanned 38.8 to 85.5 ps.
     - medium
     - An AOI21x1, one INVxp33 and three INVx1: 32.6 to 67.7 ps over the corners and both loads.
     - Blocks bench row ``pfd_reset_pulse`` at every corner; ``make wireloads`` (``doc/wire_loads.md``)
       and ``make crossings`` (``doc/crossings.md``).

   * - CR-1
     - The loop bench stepped the phase by 50 ps against a 50 ps phase row, and a loop with its
       pump's output cut held the preset frequency and a flat 50 ps departure: at tt it read
       -0.0049% and 47.0 ps and passed both lock rows.
     - high
     - C1 is preset 0.15% of the target above the rest voltage, with REF at the lead at which the
       pump holds the ring on target. A healthy loop keeps the ring on target while C1 discharges
       along its slow mode; with the pump cut ICP and VCTRL settle at C1's level and the ring runs
       0.147% fast. The phase figure is the hold window's spread alone, and the share of the offset
       removed is printed beside the linear loop's prediction.
     - Loop bench rows ``lock_typical``, ``lock_corners`` and the project row
       ``loop_offset_removed`` at every corner; ``tests/test_loop.py`` (the judge on a dead linear
       loop reads 0.142% and fails); a run at tt with ``tests/faults/pump_open.patch`` read
       +0.141% (failure notes, Loop bench).
   * - CR-2
     - ``model_agreement`` divided the largest difference by the step, while the loop corrects under
       half of it in the run, so a model with half or 1.5 times the loop gain passed.
     - high
     - The difference is divided by the run's own correction after the step (the largest departure
       of its five-cycle means from the first one after the step); a correction under a tenth of
       the step fails the bench.
     - ``tests/test_loop.py``: linear models at 0.5 and 1.5 times I_CP or K_VCO read 37% or more
       against the nominal, the nominal 0; the pump-cut run at tt read 160.6%.
   * - CR-3
     - ``correction_sign`` compared signs only, and with the pump cut the filter still moves by
       coupling and leakage, with a sign nothing sets.
     - medium
     - 1 only when the filter's net charge is at least half of I_CP times the summed time error of
       the run's own cycles and VCTRL moves the same way.
     - ``tests/test_cycles.py``; cycles bench at tt: ratio 0.995 healthy, -0.0003 with
       ``tests/faults/pump_open.patch`` (sign 0).
   * - CR-4
     - Lock windows with a one-cycle gap read a loop railed 0.04% slow at R = -19 as 3071 and 3070
       in turn, so LOCKED was declared and never dropped.
     - high
     - Contiguous windows and the signed sum of count errors from an origin (architecture, Logic).
     - ``tb/pll_lock_tb.sv`` through ``tests/test_logic.py`` (railed 0.04%, 0.02% and 0.01% never
       locked over 40 or more windows at 8 phases, LOCKED held over 100 windows, a window with a gap
       caught); logic bench cases ``unlockable`` (0.12, 0.08, 0.04 and 0.02% at R = -19, 0.01% at
       R = -43, never locked, ERROR 4) and ``hold``.
   * - CR-5
     - Every 100 MHz write from R = -19 to -31 changed band and reopened the loop (2.2 us), and
       ``relock_band_us`` was judged only over the writes the logic kept in band.
     - high
     - Keep the band while its own table entries reach the target within 0.23 to 0.47 V; judge the
       row over every write the fitted table puts in one band's reach.
     - Model bench ``relock_band_us`` and ``relock_band_writes`` at every corner; logic bench case
       ``keep`` (BAND unchanged); ``tb/pll_pick_tb.sv`` keep edges and their planted faults.
   * - CR-6
     - RECALIBRATE left the calibration window running, and its stale count was written into the
       band table.
     - high
     - Stop the window and restart it with the cold preset.
     - Logic bench case ``recalibrate`` (RECALIBRATE on the last cycle of a band window, a gain window
       and a remeasure, tables within one count of a clean calibration);
       ``test_stale_count_after_recalibrate_caught``.
   * - CR-7
     - The model's Select, band and trim assertions could not fail.
     - medium
     - Select against a checker accumulator, the band's reach and the trim's gain at the operating
       point.
     - ``tests/test_assertions.py`` (each check fails on a wrong EBRM, band or code); planted logic
       fault ``trim_centre_high`` (trim centred on 104 MHz/V), which only the model's trim assertion
       catches, on the logic bench.
   * - CR-8
     - The settle, cycles and static phase error benches and the loop at ff ran outside the
       sign-off, so five binding rows were judged only by their own runs.
     - high
     - Every binding row in CI: the three benches are in ``signoff/dawrim.toml``, the loop bench
       runs to its end at ff, the locked rows list the longest benches first, and the filter fault
       reruns a bench of the filter alone.
     - CI run (README, CI time), with each bench's wall and CPU time at each corner.
   * - CR-9
     - The logic bench's parameter sets predated the present detector (reset pulse 48.7, 64.4 and
       38.8 ps against 41.0, 54.7 and 32.6 ps), and nothing noticed.
     - low
     - Regenerated; the model bench prints the largest difference between its own fit and the
       committed set of its corner.
     - Model bench project row ``model_committed_set`` (at most 1%) at every corner;
       ``tests/test_model.py``.
   * - CR-10
     - Two lock windows within +-1 accept a loop railed 0.02% slow at R = -19.
     - high
     - Four windows within +-1.
     - ``tb/pll_lock_tb.sv`` (railed 0.02% at S+|R| = 24 and 0.01% at 48 never locked; planted two
       windows and a span of +-2 caught); logic bench case ``unlockable``.
   * - CR-11
     - A lock sum whose origin is the closing keeps the acquisition's phase, so 1.6% of closings at
       R = -43 never lock.
     - high
     - Origin at the first window boundary 1280 REF cycles after a closing or a new word.
     - ``tb/pll_lock_tb.sv`` (closings at 16 phases and words at 8 places in the window all lock;
       an origin 128 cycles on caught); logic bench case ``closings`` (16 closings at R = -43 with
       REF stepped from -0.9 to +0.9 period).
   * - CR-12
     - A kept write can need more than the band reaches, and nothing starts recovery.
     - high
     - The loss rule and ERROR 4 after every write; a band change ends by measuring the new band.
     - Logic bench case ``keep`` (a kept write whose need lies past the band's reach, and a ring
       scaled 8% after a kept write, both recover and lock).
   * - CR-13
     - A bench that judges every write whose targets share a band judges writes the logic must
       reopen.
     - high
     - Judge the writes the band in use reaches between 0.25 and 0.45 V on the fitted table, and
       print how many.
     - Model bench ``relock_band_writes`` at every corner; ``tests/test_model.py`` (writes judged
       up and down by the band before the write, at nominal and at supply-scaled taps).
   * - CR-14
     - A trim assertion of I_CP K_VCO/N within +-8% fails a correct design.
     - medium
     - Assert I_CP R1 K_VCO/N at the operating point within +-15%, and the code nearest the
       logic's own table entry.
     - ``tests/test_assertions.py``; rows ``model_loop_gain`` and ``logic_loop_gain``. The model
       bench's row is not met, with its figure in ``signoff/pending`` (see the failure notes).
   * - CR-L1
     - ``ring_start`` ran the common-mode start of even bands only at 0.5 V and their zero start
       only at 0.2 V.
     - low
     - Every band starts from zero and with P and N equal at both 0.2 and 0.5 V (128 runs).
     - Ring bench row ``ring_start`` at every corner; ``tests/test_ring.py``.
   * - CR-L2
     - ``tspc_margin_pct`` printed its 50% search ceiling at every corner and took band 0 as the
       fastest.
     - low
     - The fastest of the candidate bands is measured at 0.5 V, and the search runs to four times
       its frequency; a ceiling that passes prints no margin.
     - Digital bench row ``tspc_speed`` at every corner; ``tests/test_digital.py``.
   * - CR-L3
     - A refused word in HALT overwrote the halt's error code, and an older word's error outlived a
       newer word that locks.
     - low
     - Keep the halt's code; a word that locks clears an older error.
     - ``tb/pll_ctrl_tb.sv`` (a word refused in HALT after ERROR 2 or ERROR 4 leaves that code; the
       lock that follows ERROR 4 reads ERROR 0), run by ``test_sequencer``.
   * - CR-L4
     - RELOAD kept the old trim although N changes.
     - low
     - RELOAD takes the trim again.
     - ``test_sequencer`` (a kept word that moves the trim) and
       ``test_kept_word_on_the_old_trim_caught``.
   * - CR-L5
     - The recovery preset of 100 cycles is sized for VCTRL inside 0.2 to 0.5 V, not at a rail
       (84 pF at 50 uA needs about 0.59 us at ss).
     - low
     - A recovery preset long enough from a rail: 200 cycles at a cold start, after a loss and from
       HALT.
     - Logic bench case ``unlockable`` (a word from HALT with VCTRL at the rail locks).
   * - CR-L6
     - The tap formula in the logic reference divides by 20 GHz where the RTL uses 10.
     - low
     - Correct the reference.
     - The control logic reference, Band, tap and trim (d in volts is the offset over 100 G).
   * - CR-L7
     - The Gray testbench's offset fit absorbs any constant latency.
     - low
     - Pin the crossing's latency.
     - ``test_gray_crossing_holds_its_latency`` and ``test_extra_crossing_stage_caught``.
   * - ST-1
     - Near the bottom of the keep window one band-table count moves the shape's index by two bins
       and the shape by 24%. At ff, band 26 kept from R = -23 to -22 (0.2585 V) reads its entry one
       count low in about 9% of count phases: trim 9 for 11, loop gain 0.750 of nominal, 1.96 MHz
       against the 2 MHz row (calculation on the committed parameter sets).
     - high
     - Every band-table count carries a half count (CNTCLK counted on both edges over the same 256
       cycles), the keep window starts where the curve follows the ring within 5% (0.281 V at ff),
       and the shape is taken in 5 mV bins. The 512-cycle count first proposed was not built
       (FR-5, FR-6).
     - Logic bench trim sweep, project rows ``trim_bandwidth_low``, ``trim_bandwidth_high`` and
       ``trim_peaking`` (every count phase in eighths).
   * - ST-2
     - The keep and reach limits lie less than one count inside the ring's 0.2 and 0.5 V for the
       bands with the least gain, so a ring 0.3% off its tables can keep a band that rails.
     - medium
     - The half-count entry of ST-1 and the keep windows of FR-3, which start 0.038 to 0.081 V above
       0.2 V on the corners' fitted tables; the loss rule recovers what is left.
     - Logic bench case ``keep`` (a kept write past the band's reach recovers).
   * - ST-3
     - The judged window lies 0.76 to 0.85 counts inside the keep limit at the bottom for the bands
       with the least gain, not the full count the 0.02 V margin was meant to cover.
     - low
     - The half-count entry of ST-1, which halves the count's share of the margin.
     - Model bench ``relock_band_writes``; with the committed sets no judged write is reopened.
   * - ST-4
     - No gating check covered the low bins of the shape table: a generator slip that shifts every
       bin by 10 mV left the logic bench at 0 failures and 13.4%.
     - medium
     - A known-answer test of the generator on an analytic tuning curve.
     - ``tests/test_setting.py`` (``test_shape_table_of_a_known_curve``; the shifted bins fail it).
   * - ST-5
     - Comments called the shape's bin a hundredth of a tap step, and the logic reference gave one
       count as 17 mV of d.
     - low
     - 10 mV bins, and 18 mV.
     - The control logic reference, Limitations.
   * - FR-1
     - Each rescale multiplied the stored band and gain tables by a quantized new-to-old ratio and
       rounded them, so the tables walked: a sweep of every R both ways at ss left the slow bands
       2.5 to 3.3% low, picked a band that could not be trimmed (ERROR 2) and refused the next two
       writes. The logic bench's sweep case, pasted into a copy of commit 4f3c555, failed at all
       eight count phases at ss with entries 4 to 8 counts off.
     - high
     - Entries written at calibration alone. A remeasure sets one scale, the band's calibrated
       entry over its new count, which the logic applies to the target.
     - Logic bench case ``sweep`` (every R both ways twice, four count phases at ss: every write
       LOCKED with ERROR 0, entries unchanged, the band in use within one count of the model).
   * - FR-2
     - Quadratics through three of the ring table's five points missed the transistor ring's local
       slope by -5.4 to +6.5% over 0.23 to 0.47 V.
     - high
     - A not-a-knot cubic spline through the five points, in ``model/params.py``, in the
       SystemVerilog model and in the shape generator.
     - ``tests/test_model.py`` (a cubic reproduced exactly, value and slope, in Python and in the
       Verilator model); one recorded transistor sweep of three bands a corner (failure notes,
       Real-number model): the spline's worst departure from the transistor slope over 0.23 to
       0.47 V is +1.5 to +3.2% a band, against -5.9 to +7.1% for the quadratics.
   * - FR-3
     - The keep test put the target on the straight line between the taps, and one mean shape over
       every band and corner set the trim: a write at ff was kept in band 27 at 0.212 V (1.14 MHz,
       1.86 dB), and at tt R = -34 at 0.227 V (1.997 MHz).
     - high
     - Three curves, one for each corner's fitted table, chosen at calibration by the tables' mean
       gain (the three counts of one band do not tell the corners apart); each keep window is the
       run of 5 mV bins of the secant's prediction where its curve follows every band within 5%
       and every band stays within 0.23 to 0.47 V, so the curve's bend is in its bounds.
     - Logic bench trim sweep, with every band once in use written to every R; on the RTL of commit
       4f3c555 the same sweep read 1.988 MHz at tt.
   * - FR-4
     - A prediction anchored on the 2048-cycle tap counts holds only until the first rescale.
     - high
     - Not used; the half count comes from counting both edges.
     - Logic bench trim sweep.
   * - FR-5
     - 512-cycle counts at calibration and confirm leave the remeasure at 256 cycles, so a recovery
       that picks the same band keeps a one-count entry.
     - high
     - Every band-table count (calibration, remeasure, confirm) counts both edges over 256 cycles.
     - Logic bench trim sweep, which recovers every band in use and steps its remeasure.
   * - FR-6
     - The budget across the range did not match the sequencer; with 512-cycle confirms a write
       during ACQUIRE settled at 5.9 to 6.3 us.
     - high
     - No count lengthened; the budget is rebuilt from the sequencer's cycle counts.
     - Model bench ``relock_range_us`` at every corner.
   * - FR-7
     - No bench judged every phase of the band count: a design that repeats ST-1 passed CI.
     - high
     - A logic-bench case that steps every count a setting reads across its quantization interval
       in eighths, through the RTL's own search, keep test, scale and trim, and judges the linear
       loop at the spline's slope and the fitted current of the chosen code.
     - Project rows ``trim_bandwidth_low``, ``trim_bandwidth_high`` and ``trim_peaking``; with the
       trim's shape left out (a planted copy) the sweep reads 1.83 to 3.84 MHz.
   * - FR-8
     - A maximum delay of one CNTCLK period keeps a Gray reading coherent but not its moment: an
       arrival spread s moves a window's length by s.
     - medium
     - Gray buses held between a maximum and a minimum delay, their spread printed by the flow bench.
     - Flow bench, not built yet.

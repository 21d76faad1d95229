Design review
=============

The plan was reviewed before design work by reading and arithmetic, and the findings below changed it.
A second reading of the plan added the cases R-1 to R-3. Each row names the failing case, its severity,
the fix, and the test or run that covers it. "Not built yet" means the part that carries the fix comes
later, and the row stays in ``signoff/pending`` until then.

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
       pulse). The cycles bench is not built yet.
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
       ``ring_overlap`` at every corner). Steps of 7 to 11% remain, with the overlap carried by
       the fine range.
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
     - ``blocks/lf.sp`` carries the values. Jitter budget not built yet.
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
       largest departure from the five-cycle mean before the step. The step is 50 ps.
     - ``tests/test_measure.py`` (a flat, uncorrected step reads 100 ps) and
       ``tests/test_loop_cases.py`` (the behavioural loop with the pump output left open, a patch
       applied to a copy, reads over 80 ps while the clean loop passes).
   * - LR-5
     - The model missed the transistors by 58% at tt: the rest voltage mixed VCTRL over 16 to 20 ns
       with frequency over 0.5 to 20 ns while the ring's start-up kick decayed.
     - high
     - The ring starts once; the open-loop runs carry on from its snapshot and take frequency and VCTRL
       over the same cycles; the model starts from the closed run's own state, and the chosen band's
       tuning curve is measured at five control voltages.
     - Loop bench ``step_error_pct``.
   * - LR-6
     - The hold window read the step's recovery slope, so a healthy loop could fail ``freq_error_pct``.
     - medium
     - A 50 ps step at the sixth REF edge, a 100 ns run, and the hold window over the last ten REF
       edges; the bench prints the linear model's figures in the same window.
     - Loop bench ``freq_error_pct`` and ``phase_error_ps``; ``tests/test_loop.py`` (healthy-lock figures).

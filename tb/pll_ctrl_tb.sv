`timescale 1ps / 1fs

module pll_ctrl_tb;

  // set when a planted fault is run: the first failure ends the run
  parameter bit STOP_AT_FAILURE = 1'b0;

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] WORD = 3'd1;
  localparam logic [2:0] STATUS = 3'd2;
  localparam logic [2:0] TABLE_INDEX = 3'd6;
  localparam logic [2:0] TABLE_DATA = 3'd7;

  localparam logic [15:0] LOCKED = 16'h0001;
  localparam logic [15:0] CALIBRATED = 16'h0002;
  localparam logic [15:0] BUSY = 16'h0004;
  localparam logic [15:0] ERROR = 16'h0070;
  localparam logic [15:0] STATE = 16'h0f00;

  localparam real F_REF = 250.0e6;

  // a word or a closing to LOCKED: the origin up to 6400 cycles on, then
  // four windows of 5120 cycles
  localparam real LOCK_US = 130.0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic [2:0] reg_addr = STATUS;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic cntclk = 1'b0;
  logic bias_en, preset_en, pfd_rst_n, cnt_rst_n, ebrm_load, ebrm_rst_n;
  logic [1:0] preset_sel;
  logic [4:0] band;
  logic [3:0] trim;
  logic [6:0] ebrm_s, ebrm_r;

  always #2000 clk = ~clk;

  pll_ctrl dut (
    .clk(clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(reg_rdata), .cntclk(cntclk), .bias_en(bias_en), .preset_en(preset_en),
    .preset_sel(preset_sel), .pfd_rst_n(pfd_rst_n), .cnt_rst_n(cnt_rst_n), .band(band), .trim(trim),
    .ebrm_s(ebrm_s), .ebrm_r(ebrm_r), .ebrm_load(ebrm_load), .ebrm_rst_n(ebrm_rst_n)
  );

  // ring stand-in: 32 bands 5.2% apart, band code 0 the fastest, frequency
  // linear in the control voltage with K_VCO/f = slope; a closed loop sits
  // on the EBRM's target, or at the end of the band's 0.2 to 0.5 V range
  real slowest = 1.2e9;
  real slope = 0.42;
  real supply = 1.0;
  real tilt = 0.0;
  real loop_error = 0.0;
  real vco = 0.0;
  real control = 0.35;

  // tilt moves the fast bands against the slow ones, as a drift that a
  // scale from one band's ratio cannot follow
  function automatic real centre(int code);
    return slowest * supply * (1.0 + tilt * (16 - code) / 16.0) * 1.052 ** (31 - code);
  endfunction

  function automatic real target(logic [6:0] r);
    int turns = 5 - int'($signed(r));
    return 2.0 * F_REF * turns / 5.0;
  endfunction

  function automatic real needed(int code, real f);
    return 0.35 + (f / centre(code) - 1.0) / slope;
  endfunction

  // CNTCLK; `slip` edges are added (positive) or left out (negative), each
  // inside a low half period so that every other edge keeps its time. The
  // idle wait is off the REF grid, so that CNTCLK edges do not line up with
  // REF edges, where the two simulators may order them differently.
  int slip = 0;
  real half = 0.0;

  initial begin
    forever begin
      if (half == 0.0 || !cnt_rst_n) begin
        cntclk = 1'b0;
        #(1000.001);
      end else if (!cntclk && slip > 0) begin
        #(half / 4.0) cntclk = 1'b1;
        #(half / 4.0) cntclk = 1'b0;
        #(half / 2.0) cntclk = 1'b1;
        slip--;
      end else if (!cntclk && slip < 0) begin
        #(2.0 * half);
        slip++;
      end else begin
        #(half) cntclk = ~cntclk;
      end
    end
  end

  int failures = 0;
  longint cycle = 0;

  always @(posedge clk) cycle++;

  task automatic fail(string text);
    $display("FAIL %0.3f us: %s", $realtime / 1e6, text);
    failures++;
    if (STOP_AT_FAILURE) begin
      $display("pll_ctrl_tb: stopped at the first failure");
      $finish;
    end
  endtask

  // register port
  task automatic write(logic [2:0] address, logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    reg_addr = STATUS;
    #1;
  endtask

  task automatic read(logic [2:0] address, output logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = STATUS;
    #1;
  endtask

  function automatic logic [15:0] word(int r);
    return {5'b0, 3'd5, 1'b0, 7'(r)};
  endfunction

  // STATUS is on the read port between accesses
  task automatic wait_status(logic [15:0] mask, logic [15:0] value, real timeout_us, string name);
    longint limit = cycle + longint'(timeout_us * 250.0);
    while ((reg_rdata & mask) != value && cycle < limit) @(negedge clk);
    if ((reg_rdata & mask) != value)
      fail($sformatf("%s: STATUS %h after %0.1f us", name, reg_rdata, timeout_us));
    #1;
  endtask

  task automatic expect_status(logic [15:0] mask, logic [15:0] value, string name);
    @(negedge clk);
    if ((reg_rdata & mask) != value) fail($sformatf("%s: STATUS %h", name, reg_rdata));
    #1;
  endtask

  task automatic wait_state(int code, real timeout_us, string name);
    longint limit = cycle + longint'(timeout_us * 250.0);
    while (int'(dut.state_code) != code && cycle < limit) @(negedge clk);
    if (int'(dut.state_code) != code) fail($sformatf("%s: state %0d, not %0d", name, dut.state_code, code));
    #1;
  endtask

  // state log, compared between simulators
  logic [3:0] last_state = '0;

  always @(negedge clk) begin
    if (dut.state_code != last_state)
      $display("state %0d at %0.3f us", dut.state_code, $realtime / 1e6);
    last_state = dut.state_code;
  end

  // word protocol of the EBRM
  logic [13:0] last_word;
  logic last_load = 1'b1, last_reset = 1'b0;
  longint word_changed = -10, load_fell = -10, load_rose = -10, released = -10;

  always @(negedge clk) begin
    if (rst_n) begin
      if ({ebrm_s, ebrm_r} != last_word) begin
        if (ebrm_load || last_load) fail("word changed with LOAD high");
        if (cycle - load_fell < 2) fail("word changed within two cycles of LOAD falling");
        word_changed = cycle;
      end
      if (ebrm_load && !last_load) begin
        if (cycle - word_changed < 1) fail("LOAD rose with the word");
        load_rose = cycle;
      end
      if (!ebrm_load && last_load) begin
        if (cycle - load_rose < 2) fail("LOAD high for under two cycles");
        if (cycle - released < 2) fail("LOAD fell within two cycles of the EBRM reset release");
        load_fell = cycle;
      end
      if (ebrm_rst_n && !last_reset) begin
        if (!ebrm_load || cycle - word_changed < 3) fail("EBRM released without the word loaded");
        released = cycle;
      end
    end
    last_word = {ebrm_s, ebrm_r};
    last_load = ebrm_load;
    last_reset = ebrm_rst_n;
  end

  // lock declared only with the loop closed and within 0.1% of the target
  bit loop_opened = 1'b0, lock_seen = 1'b0, was_locked = 1'b0, off_target;
  int off_cycles = 0, closings = 0;
  longint closed_at = 0;
  logic [1:0] closing_tap;

  // Ring first, recomputed only when its inputs move, then the checks. The
  // main thread moves a knob only after a falling edge, never on it, so that
  // both simulators see the change at the same edge.
  logic [16:0] ring_inputs, last_inputs = '0;
  real last_knobs = 0.0, wanted = 0.0;

  always @(negedge clk) begin
    ring_inputs = {bias_en, preset_en, preset_sel, pfd_rst_n, band, ebrm_r};
    if (ring_inputs != last_inputs || supply + 3.0 * slope + 7.0 * loop_error + 11.0 * tilt != last_knobs) begin
      wanted = target(ebrm_r);
      if (!bias_en) begin
        vco = 0.0;
      end else begin
        if (preset_en) control = 0.25 + 0.1 * preset_sel;
        else if (pfd_rst_n) begin
          control = needed(band, wanted);
          if (control < 0.2) control = 0.2;
          if (control > 0.5) control = 0.5;
        end
        vco = centre(band) * (1.0 + slope * (control - 0.35));
        if (pfd_rst_n && !preset_en) vco = vco * (1.0 + loop_error);
      end
      half = vco == 0.0 ? 0.0 : 8.0e12 / vco;
      last_inputs = ring_inputs;
      last_knobs = supply + 3.0 * slope + 7.0 * loop_error + 11.0 * tilt;
    end

    if (!pfd_rst_n) loop_opened = 1'b1;
    if (dut.locked) begin
      if (!pfd_rst_n || preset_en || !bias_en) fail("LOCKED with the loop open");
      off_target = vco < wanted * 0.999 || vco > wanted * 1.001;
      if (off_target && !was_locked)
        fail($sformatf("LOCKED at %0.2f MHz for %0.2f MHz", vco / 1e6, wanted / 1e6));
      off_cycles = off_target ? off_cycles + 1 : 0;
      if (off_cycles == 3 * 5120 + 10) fail("LOCKED held over three windows off the target");
      lock_seen = 1'b1;
    end else begin
      off_cycles = 0;
    end
    was_locked = dut.locked;
    if (pfd_rst_n && preset_en) fail("preset with the detector running");
    if (dut.state_code != 4'd0 && dut.state_code != 4'd8 && dut.state_code != 4'd13 && !dut.busy)
      fail("BUSY low while the sequencer works");
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1 && (^{reg_rdata, bias_en, preset_en, preset_sel, pfd_rst_n, cnt_rst_n, band, trim, ebrm_s,
                              ebrm_r, ebrm_load, ebrm_rst_n, dut.count_now, dut.edges_now}) === 1'bx)
      fail("unknown output");
  end

  always @(posedge pfd_rst_n) begin
    closed_at = cycle;
    closing_tap = preset_sel;
    closings++;
  end

  // slips of two CNTCLK edges, out in one lock window and back in the next
  bit slipping = 1'b0;
  int slip_sign = 1;

  always @(negedge clk) begin
    if (slipping && dut.lock.window.running && dut.lock.window.remaining == 13'd2560) begin
      slip = 2 * slip_sign;
      slip_sign = -slip_sign;
    end
  end

  // the chosen band, trim and tap against the ring: band nearest within
  // `slack` of the target, pump product within 8%, the tap nearest the
  // voltage needed
  task automatic check_setting(int r, real slack, bit kept, string name);
    real f, miss, best, kvn, product, volts;
    f = target(7'(r));
    miss = f > centre(band) ? f - centre(band) : centre(band) - f;
    best = miss;
    for (int code = 0; code < 32; code++) begin
      real other = f > centre(code) ? f - centre(code) : centre(code) - f;
      if (other < best) best = other;
    end
    if (!kept && miss > best + slack * f + F_REF / 16.0)
      fail($sformatf("%s: band %0d is %0.1f MHz off, another %0.1f MHz", name, band, miss / 1e6, best / 1e6));

    // the ring here is linear, so the logic's shape factor is its own choice
    kvn = slope * centre(band) * F_REF / f / 1e6 * table_shape(band, r);
    product = 2.0 ** ((2.0 * trim - 15.0) / 15.0) * kvn / real'(dut.KVN_NOMINAL);
    if (product < 0.92 || product > 1.08)
      fail($sformatf("%s: trim %0d at %0.1f MHz/V gives %0.3f of nominal", name, trim, kvn, product));

    volts = needed(band, f);
    if (kept ? volts < 0.2 || volts > 0.5
             : (closing_tap == 2'd0 && volts > 0.31) || (closing_tap == 2'd2 && volts < 0.39)
               || (closing_tap == 2'd1 && (volts < 0.29 || volts > 0.41)))
      fail($sformatf("%s: preset tap %0d for %0.3f V", name, closing_tap, volts));

    if (ebrm_r != 7'(r) || ebrm_s != 7'd5)
      fail($sformatf("%s: EBRM word S %0d R %0d", name, ebrm_s, $signed(ebrm_r)));

    $display("%s: R %0d, band %0d, trim %0d (%0.1f MHz/V, %0.3f of nominal), tap %0d for %0.3f V", name,
             r, band, trim, kvn, product, closing_tap, volts);
  endtask

  // the logic's own view of the present band: S+|R| over its scale (in
  // 1/256), the control voltage that its entries predict, and the trim
  // code that its gain entry asks for
  function automatic int table_turns(int r);
    return ((5 - r) * int'(dut.ratio) + 32) / 64;
  endfunction

  function automatic real table_volts(int code, int r);
    return 0.35 + (0.04 * table_turns(r) - 0.8 * dut.tables.band_table[code]) / dut.tables.gain_table[code];
  endfunction

  // the chosen curve's shape at the predicted voltage, in 5 mV bins
  function automatic real table_shape(int code, int r);
    int bin;
    if (dut.tables.gain_table[code] == 0) return 1.0;
    bin = $rtoi($floor((8.0 * table_turns(r) - 160.0 * dut.tables.band_table[code]) / dut.tables.gain_table[code]
                       + 0.5));
    bin = bin < pll_shape::LOW_BIN ? pll_shape::LOW_BIN : bin > pll_shape::HIGH_BIN ? pll_shape::HIGH_BIN : bin;
    return pll_shape::shape(dut.curve, 7'(bin)) / 256.0;
  endfunction

  function automatic int table_trim(int code, int r);
    real kvn = 24.414 * 256.0 * dut.tables.gain_table[code] / table_turns(r) * table_shape(code, r);
    real error, least = 1e9;
    int best = 0;
    for (int c = 0; c < 16; c++) begin
      error = $ln(2.0 ** ((2.0 * c - 15.0) / 15.0) * kvn / real'(dut.KVN_NOMINAL));
      if (error < 0) error = -error;
      if (error < least) begin
        least = error;
        best = c;
      end
    end
    return best;
  endfunction

  // the present curve's keep window, 0.02 V inside its bounds
  function automatic bit well_kept(real volts);
    return volts >= 0.35 + 0.005 * pll_shape::keep_low(dut.curve) + 0.02
        && volts <= 0.35 + 0.005 * pll_shape::keep_high(dut.curve) - 0.02;
  endfunction

  // a neighbouring word that the present band keeps well inside its
  // window; one whose trim moves if there is one
  function automatic int kept_word(int from);
    int found = 0;
    for (int r = from + 1; r >= from - 1; r -= 2) begin
      if (r > -19 || r < -43) continue;
      if (well_kept(table_volts(band, r)) && (found == 0 || table_trim(band, r) != trim)) found = r;
    end
    return found;
  endfunction

  // a band measured at 0.35 V against the ring, and the scale that its
  // calibrated entry over the new count gives
  function automatic int edges_of(int code);
    return int'($floor(32.0 * centre(code) / F_REF));
  endfunction

  task automatic check_measured(string name);
    int measured = dut.sequencer.measured;
    int expected_ratio = (dut.tables.band_table[band] * 16384 + measured / 2) / measured;
    if (dut.sequencer.fresh_band != band || measured < edges_of(band) - 1 || measured > edges_of(band) + 1)
      fail($sformatf("%s: new band %0d measured %0d edges for %0.1f MHz, band %0d last measured", name, band,
                     measured, centre(band) / 1e6, dut.sequencer.fresh_band));
    if (dut.ratio != 16'(expected_ratio))
      fail($sformatf("%s: scale %0d, %0d from entry %0d over %0d edges", name, dut.ratio, expected_ratio,
                     dut.tables.band_table[band], measured));
  endtask

  // tables of a clean calibration, read through the register port
  int clean_band [32], clean_gain [32];
  int clean_band_sum = 0, clean_gain_sum = 0;
  logic [1:0] clean_curve;

  // The last entry is written a cycle after the sequencer moves on, so
  // the comparison waits for it.
  task automatic compare_tables(int bands, int gains, string name);
    int bad = 0, band_sum = 0, gain_sum = 0;
    @(negedge clk);
    for (int i = 0; i < bands; i++)
      if (dut.tables.band_table[i] < clean_band[i] - 1 || dut.tables.band_table[i] > clean_band[i] + 1) begin
        fail($sformatf("%s: band entry %0d reads %0d, %0d clean", name, i, dut.tables.band_table[i], clean_band[i]));
        bad++;
      end
    for (int i = 0; i < gains; i++)
      if (dut.tables.gain_table[i] < clean_gain[i] - 2 || dut.tables.gain_table[i] > clean_gain[i] + 2) begin
        fail($sformatf("%s: gain entry %0d reads %0d, %0d clean", name, i, dut.tables.gain_table[i], clean_gain[i]));
        bad++;
      end
    if (bands == 32 && gains == 32) begin
      for (int i = 0; i < 32; i++) begin
        band_sum += dut.tables.band_table[i];
        gain_sum += dut.tables.gain_table[i];
      end
      if (int'(dut.tables.band_sum) != band_sum || int'(dut.tables.gain_sum) != gain_sum || dut.curve != clean_curve) begin
        fail($sformatf("%s: sums %0d and %0d of entries that sum to %0d and %0d, curve %0d, %0d clean", name,
                       dut.tables.band_sum, dut.tables.gain_sum, band_sum, gain_sum, dut.curve, clean_curve));
        bad++;
      end
    end
    if (bad == 0) $display("%s: %0d band and %0d gain entries as in a clean calibration", name, bands, gains);
  endtask

  // RECALIBRATE written when the calibration window has `remaining` cycles
  // to run: at 1 it reaches the sequencer with the window's count, at 0 one
  // cycle after the sequencer took the count
  task automatic land_recalibrate(int remaining, string name);
    longint limit = cycle + 10000;
    while (!(dut.window.running && dut.window.remaining == 13'(remaining)) && cycle < limit) @(negedge clk);
    if (cycle >= limit) fail($sformatf("%s: no calibration window", name));
    write(CTRL, 16'h0003);
    $display("%s: RECALIBRATE in state %0d at %0.3f us", name, last_state, $realtime / 1e6);
    wait_state(1, 1.0, name);
  endtask

  logic [15:0] data;
  logic [4:0] old_band;
  logic [3:0] old_trim;
  longint start, took;
  int r_now, r_next, prior, table_band [32];
  real factor, volts, follows;
  bit reachable;

  initial begin
    #(1000);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // reset values
    read(WORD, data);
    if (data != 16'h056d) fail($sformatf("WORD resets to %h", data));
    read(CTRL, data);
    if (data != 16'h0000) fail($sformatf("CTRL resets to %h", data));
    expect_status(16'hffff, 16'h0000, "STATUS after reset");
    if (bias_en || preset_en || pfd_rst_n || cnt_rst_n || ebrm_rst_n || !ebrm_load || trim != 4'd8)
      fail("outputs after reset");

    // a word while disabled is kept for the calibration
    write(WORD, word(-30));
    read(WORD, data);
    if (data != word(-30)) fail("WORD not written while disabled");
    expect_status(BUSY | STATE, 16'h0000, "idle with a word waiting");

    // cold start, two words written during the calibration
    write(CTRL, 16'h0001);
    start = cycle;
    repeat (2) @(negedge clk);
    if (!bias_en || !cnt_rst_n || !preset_en || preset_sel != 2'd1 || pfd_rst_n || ebrm_rst_n)
      fail("cold start outputs");
    expect_status(BUSY | CALIBRATED | LOCKED, BUSY, "calibrating");
    repeat (25000) @(negedge clk);
    write(WORD, word(-30));
    write(WORD, word(-31));
    expect_status(BUSY | ERROR, BUSY, "words during calibration");
    wait_status(CALIBRATED, CALIBRATED, 1000.0, "calibration");
    took = cycle - start;
    $display("cold calibration: %0.1f us", took / 250.0);
    if (took < 125000 || took > 162500) fail("cold calibration outside 0.5 to 0.65 ms");
    wait_status(LOCKED | BUSY, LOCKED, LOCK_US, "first lock");
    $display("lock %0.1f us after closing the loop", (cycle - closed_at) / 250.0);
    expect_status(ERROR | CALIBRATED, CALIBRATED, "locked after calibration");
    check_setting(-31, 0.0, 1'b0, "cold start");

    // tables against the ring, kept as a clean calibration's
    for (int i = 0; i < 64; i++) begin
      write(TABLE_INDEX, 16'(i));
      read(TABLE_DATA, data);
      if (i < 32) begin
        clean_band[i] = data;
        clean_band_sum += data;
        if (data < edges_of(i) - 1 || data > edges_of(i) + 1)
          fail($sformatf("band table %0d reads %0d for %0.1f MHz", i, data, centre(i) / 1e6));
      end else begin
        clean_gain[i - 32] = data;
        clean_gain_sum += data;
        if (data < int'(25.6 * slope * centre(i - 32) / F_REF) - 2
            || data > int'(25.6 * slope * centre(i - 32) / F_REF) + 2)
          fail($sformatf("gain table %0d reads %0d", i - 32, data));
      end
    end

    // curve of the tables' mean gain
    clean_curve = 2'(int'(4096 * longint'(clean_gain_sum) >= longint'(pll_shape::LIMIT_0) * clean_band_sum)
                     + int'(4096 * longint'(clean_gain_sum) >= longint'(pll_shape::LIMIT_1) * clean_band_sum));
    $display("mean gain %0.5f: curve %0d", clean_gain_sum / (4.0 * clean_band_sum), dut.curve);
    if (dut.curve != clean_curve) fail($sformatf("curve %0d, %0d for the tables", dut.curve, clean_curve));

    // A word that the present band keeps: the word and the trim for its N,
    // the loop closed throughout, lock cleared and counted again
    r_now = kept_word(-31);
    if (r_now == 0) fail("no word that the present band keeps");
    loop_opened = 1'b0;
    old_band = band;
    old_trim = trim;
    write(WORD, word(r_now));
    expect_status(LOCKED, 16'h0000, "lock cleared by a word");
    start = cycle;
    wait_status(LOCKED | BUSY, LOCKED, LOCK_US, "lock after a kept word");
    $display("kept word R %0d at %0.3f V: locked %0.1f us after the write, trim %0d to %0d", r_now,
             table_volts(band, r_now), (cycle - start) / 250.0, old_trim, trim);
    if (loop_opened) fail("loop opened for a kept word");
    if (band != old_band) fail("band changed for a kept word");
    if (int'(trim) != table_trim(band, r_now)) fail($sformatf("trim %0d kept, %0d for the new N", trim, table_trim(band, r_now)));
    if (trim == old_trim) fail("no kept word that moves the trim");
    check_setting(r_now, 0.0, 1'b1, "kept word");

    // RECALIBRATE with a remeasure's count, with a band window's count, as an
    // old band window would end on the new scan's first start, with the first
    // gain window's count and a cycle after it: no stale count reaches a table
    write(WORD, word(-19));
    wait_state(10, 10.0, "remeasure");
    land_recalibrate(1, "remeasure");
    wait_state(2, 10.0, "band scan after RECALIBRATE");
    while (band != 5'd2) @(negedge clk);
    compare_tables(2, 0, "after the remeasure");
    land_recalibrate(1, "band window");
    while (band != 5'd3) @(negedge clk);
    compare_tables(3, 0, "after the band window");
    land_recalibrate(dut.RAIL_PRESET_CYCLES + 4, "old band window over the new start");
    wait_state(3, 100.0, "gain scan after RECALIBRATE");
    compare_tables(32, 0, "band scan after the old window");
    while (band != 5'd1 || dut.sequencer.second) @(negedge clk);
    land_recalibrate(1, "first gain window");
    wait_state(3, 100.0, "gain scan after RECALIBRATE");
    compare_tables(32, 0, "band scan after the gain window");
    while (band != 5'd1 || dut.sequencer.second) @(negedge clk);
    land_recalibrate(0, "first gain window, a cycle later");
    wait_state(3, 100.0, "gain scan after RECALIBRATE");
    while (band != 5'd2) @(negedge clk);
    compare_tables(32, 2, "first gain entries after the gain window");
    wait_status(CALIBRATED, CALIBRATED, 1000.0, "calibration after RECALIBRATE");
    compare_tables(32, 32, "calibration after the gain windows");
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US, "lock after RECALIBRATE");
    check_setting(-19, 0.0, 1'b0, "after RECALIBRATE");

    // a word across the range: present band measured, loop reopened, the new
    // band measured for the scale before the tap preset
    loop_opened = 1'b0;
    write(WORD, word(-30));
    start = cycle;
    wait_status(LOCKED | BUSY, LOCKED, LOCK_US, "lock across the range");
    $display("R -30: loop closed %0.2f us and locked %0.1f us after the write", (closed_at - start) / 250.0,
             (cycle - start) / 250.0);
    if (!loop_opened) fail("loop not reopened for a band change");
    if (closed_at - start > 1100) fail("loop closed over 4.4 us after the write");
    check_measured("across the range");
    check_setting(-30, 0.0, 1'b0, "across the range");

    // refused words leave everything in place
    loop_opened = 1'b0;
    for (int i = 0; i < 8; i++) begin
      logic [15:0] bad;
      case (i)
        0: bad = 16'h046d;
        1: bad = 16'h066d;
        2: bad = word(-18);
        3: bad = word(-44);
        4: bad = word(5);
        5: bad = 16'h856d;
        6: bad = 16'h05ed;
        default: bad = 16'h0d6d;
      endcase
      write(WORD, bad);
      expect_status(ERROR | LOCKED | BUSY, 16'h0031, $sformatf("word %h refused", bad));
      read(WORD, data);
      if (data != word(-30)) fail($sformatf("word %h replaced WORD, now %h", bad, data));
    end
    if (loop_opened || ebrm_r != 7'(-30)) fail("a refused word reached the loop");
    write(WORD, word(-29));
    expect_status(ERROR, 16'h0000, "error cleared by an accepted word");
    wait_status(LOCKED | BUSY, LOCKED, LOCK_US, "lock after R -29");

    // a refusal after the locking word was accepted stands through the lock
    write(WORD, word(-28));
    write(WORD, word(-44));
    wait_status(LOCKED | BUSY, LOCKED, LOCK_US, "lock after R -28");
    expect_status(ERROR, 16'h0030, "refusal after the accepted word");

    // back to back, the last word wins
    write(WORD, word(-25));
    write(WORD, word(-26));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US, "lock after two words");
    check_setting(-26, 0.0, 1'b0, "two words back to back");
    if (dut.word_pending) fail("a word left pending");

    // supply drop: lock lost, present band measured, the target scaled and
    // the entries left as calibrated
    loop_opened = 1'b0;
    for (int i = 0; i < 32; i++) table_band[i] = dut.tables.band_table[i];
    supply = 0.90;
    start = cycle;
    wait_status(LOCKED, 16'h0000, 60.0, "lock lost after the supply drop");
    $display("lock lost %0.1f us after the supply drop", (cycle - start) / 250.0);
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US, "lock regained after the supply drop");
    if (!loop_opened) fail("recovery did not reopen the loop");
    check_setting(-26, 0.015, 1'b0, "recovery");
    for (int i = 0; i < 32; i++)
      if (dut.tables.band_table[i] != table_band[i])
        fail($sformatf("band %0d entry moved: %0d from %0d", i, dut.tables.band_table[i], table_band[i]));
    if (dut.ratio < 16'(int'(16384 / 0.9 * 0.995)) || dut.ratio > 16'(int'(16384 / 0.9 * 1.005)))
      fail($sformatf("scale %0.4f after a 10%% supply drop", dut.ratio / 16384.0));

    // a band change after a small supply move and a tilt, which the loop
    // follows: the new band is measured and sets the scale, not the
    // present band's
    tilt = 0.03;
    reachable = 1'b0;
    for (int i = 0; i < 4 && !reachable; i++) begin
      factor = i == 0 ? 1.04 : i == 1 ? 0.96 : i == 2 ? 1.03 : 0.97;
      volts = 0.35 + (target(ebrm_r) / (centre(band) * factor) - 1.0) / slope;
      reachable = volts > 0.21 && volts < 0.49;
    end
    if (!reachable) fail("no supply move that the loop follows");
    supply = supply * factor;
    repeat (12000) @(negedge clk);
    expect_status(LOCKED, LOCKED, "lock held through the supply move");
    loop_opened = 1'b0;
    write(WORD, word(-40));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US, "lock after the stale-table word");
    if (!loop_opened) fail("band-changing word did not reopen the loop");
    check_setting(-40, 0.015, 1'b0, "band change on a stale table");
    check_measured("band change on a stale table");
    tilt = 0.0;
    supply = 0.90;
    write(WORD, word(-26));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US, "lock at the supply drop");

    // A kept word whose need lies past the band's reach: the ring moved
    // since the band was measured, so the loop rails and recovers.
    r_next = 0;
    for (int i = 0; i < 6 && r_next == 0; i++) begin
      factor = i == 0 ? 0.95 : i == 1 ? 1.05 : i == 2 ? 0.96 : i == 3 ? 1.04 : i == 4 ? 0.97 : 1.03;
      follows = 0.35 + (target(ebrm_r) / (centre(band) * factor) - 1.0) / slope;
      for (int r = -25; r >= -27; r -= 2) begin
        volts = 0.35 + (target(7'(r)) / (centre(band) * factor) - 1.0) / slope;
        if (well_kept(table_volts(band, r)) && (volts < 0.19 || volts > 0.51)
            && follows > 0.21 && follows < 0.49)
          r_next = r;
      end
    end
    if (r_next == 0) fail("no kept word past the band's reach");
    supply = supply * factor;
    repeat (1000) @(negedge clk);
    expect_status(LOCKED, LOCKED, "lock held through the supply move");
    loop_opened = 1'b0;
    old_band = band;
    write(WORD, word(r_next));
    start = cycle;
    wait_state(9, 100.0, "recovery of a kept word past the reach");
    $display("kept word R %0d at %0.3f V on the table, %0.3f V needed: recovery %0.1f us after the write", r_next,
             table_volts(old_band, r_next), needed(old_band, target(7'(r_next))), (cycle - start) / 250.0);
    if (old_band != band || cycle - start < 5120) fail("a word past the reach not kept, or reopened before a lock window");
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US + 20.0, "lock after a kept word past the reach");
    check_setting(r_next, 0.015, 1'b0, "kept word past the reach");

    // the ring moves while a kept word acquires: the loss rule recovers it
    r_now = kept_word(r_next);
    if (r_now == 0) fail("no word that the present band keeps");
    old_band = band;
    write(WORD, word(r_now));
    repeat (2500) @(negedge clk);
    #1;
    if (band != old_band || int'(dut.state_code) != 7) fail("kept word not acquiring with the loop closed");
    loop_opened = 1'b0;
    supply = supply * 0.92;
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US + 60.0, "lock after the ring moved under a kept word");
    if (!loop_opened) fail("ring moved under a kept word: no recovery");
    check_setting(r_now, 0.015, 1'b0, "ring moved under a kept word");
    supply = 0.90;
    write(WORD, word(-26));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US + 60.0, "lock at the supply drop again");

    // a loop 0.12% off never locks: lost twice, ERROR 4, loop opened
    loop_error = 0.0012;
    write(WORD, word(-34));
    expect_status(LOCKED, 16'h0000, "lock cleared by R -34");
    lock_seen = 1'b0;
    prior = closings;
    wait_status(ERROR, 16'h0040, 250.0, "no lock");
    took = cycle - closed_at;
    $display("ERROR 4 %0.1f us after the last of %0d closings", took / 250.0, closings - prior);
    if (took < 10240 || took > 10260 || closings - prior != 2) fail("ERROR 4 not at the second loss");
    if (lock_seen) fail("lock declared 0.12% off");
    if (pfd_rst_n || !preset_en) fail("loop left closed after ERROR 4");
    expect_status(BUSY | LOCKED, 16'h0000, "stopped after ERROR 4");
    write(WORD, word(-18));
    expect_status(ERROR | STATE, 16'h0d40, "refused word in HALT after ERROR 4");

    // a new word after the stop
    loop_error = 0.0;
    write(WORD, word(-34));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US, "lock after ERROR 4");

    // lock lost and not regained
    loop_opened = 1'b0;
    loop_error = 0.01;
    wait_status(LOCKED, 16'h0000, 60.0, "lock lost with the loop 1% off");
    lock_seen = 1'b0;
    wait_status(ERROR, 16'h0040, 300.0, "lock lost and not regained");
    if (!loop_opened || lock_seen) fail("recovery did not reopen the loop, or locked 1% off");
    loop_error = 0.0;
    write(WORD, word(-34));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US, "lock after lock lost");

    // two edges out and back in alternate windows: neither lock nor loss,
    // ERROR 4 200 us after the closing
    slipping = 1'b1;
    write(WORD, word(-38));
    lock_seen = 1'b0;
    prior = closings;
    wait_status(ERROR, 16'h0040, 300.0, "no lock while slipping");
    took = cycle - closed_at;
    $display("slipping: ERROR 4 %0.1f us after closing the loop", took / 250.0);
    if (took < 49900 || took > 50200 || closings - prior != 1) fail("ERROR 4 not 200 us after the one closing");
    if (lock_seen) fail("lock declared while slipping");
    slipping = 1'b0;
    slip = 0;
    write(WORD, word(-38));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US, "lock after slipping");

    // no band reaches: ERROR 1, loop open, no lock
    supply = 0.35;
    write(WORD, word(-30));
    expect_status(LOCKED, 16'h0000, "lock cleared by R -30");
    lock_seen = 1'b0;
    wait_status(ERROR, 16'h0010, 100.0, "no band");
    repeat (100) @(negedge clk);
    if (pfd_rst_n || !preset_en || lock_seen) fail("loop closed without a band");
    expect_status(BUSY | LOCKED | STATE, 16'h0d00, "stopped without a band");
    write(WORD, 16'h066d);
    expect_status(ERROR | STATE, 16'h0d10, "refused word in HALT after ERROR 1");
    supply = 1.0;
    write(WORD, word(-30));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US, "lock after ERROR 1");
    if (!lock_seen) fail("lock not declared after ERROR 1");

    // An older word's error set after a newer word was accepted: the ring
    // cannot reach 4.8 GHz, and a 2.4 GHz word comes during the search.
    write(WORD, word(-43));
    wait_state(9, 10.0, "older word reopens the loop");
    supply = 0.7;
    while (!(int'(dut.state_code) == 4 && !pfd_rst_n && dut.pick.busy)) @(negedge clk);
    write(WORD, word(-19));
    wait_status(ERROR, 16'h0010, 10.0, "older word out of reach");
    wait_status(LOCKED | BUSY | ERROR, LOCKED, LOCK_US + 10.0, "lock after an older word's error");
    check_setting(-19, 0.015, 1'b0, "newer word");

    // ENABLE low opens the loop and clears CALIBRATED and LOCKED
    write(CTRL, 16'h0000);
    expect_status(16'h0fff & ~ERROR, 16'h0000, "disabled");
    repeat (2) @(negedge clk);
    if (bias_en || preset_en || pfd_rst_n || cnt_rst_n || ebrm_rst_n || !ebrm_load)
      fail("outputs with ENABLE low");

    // ENABLE high calibrates from cold, and RECALIBRATE starts again; the
    // ring's gain is above the trim range, so it ends in ERROR 2
    supply = 1.0;
    slope = 1.0;
    lock_seen = 1'b0;
    write(CTRL, 16'h0001);
    expect_status(STATE, 16'h0100, "cold start after ENABLE");
    repeat (5000) @(negedge clk);
    write(CTRL, 16'h0003);
    start = cycle;
    expect_status(CALIBRATED | STATE | ERROR, 16'h0100, "recalibrating");
    read(CTRL, data);
    if (data != 16'h0001) fail($sformatf("RECALIBRATE reads back, CTRL %h", data));
    wait_status(CALIBRATED, CALIBRATED, 1000.0, "recalibration");
    if (cycle - start < 125000) fail("RECALIBRATE did not start from cold");
    wait_status(ERROR, 16'h0020, 10.0, "gain outside the trim range");
    repeat (100) @(negedge clk);
    if (pfd_rst_n || lock_seen) fail("loop closed outside the trim range");
    expect_status(CALIBRATED | BUSY | STATE, 16'h0d02, "stopped outside the trim range");
    write(WORD, 16'h0d6d);
    expect_status(ERROR | STATE, 16'h0d20, "refused word in HALT after ERROR 2");

    $display("simulated %0.1f us", $realtime / 1e6);
    if (failures == 0) $display("pll_ctrl_tb: PASS");
    else               $display("pll_ctrl_tb: %0d failures", failures);
    $finish;
  end

  initial begin
    #(12.0e9);
    fail("testbench timed out");
    $display("pll_ctrl_tb: %0d failures", failures);
    $finish;
  end

endmodule

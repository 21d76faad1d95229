`timescale 1ps / 1fs

module pll_ctrl_tb;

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
  real slope = 0.4;
  real supply = 1.0;
  real loop_error = 0.0;
  real vco = 0.0;
  real control = 0.35;

  function automatic real centre(int code);
    return slowest * supply * 1.052 ** (31 - code);
  endfunction

  function automatic real target(logic [6:0] r);
    int turns = 5 - int'($signed(r));
    return 2.0 * F_REF * turns / 5.0;
  endfunction

  function automatic real needed(int code, real f);
    return 0.35 + (f / centre(code) - 1.0) / slope;
  endfunction

  initial begin
    forever begin
      if (vco == 0.0 || !cnt_rst_n) begin
        cntclk = 1'b0;
        #(1000);
      end else begin
        #(8.0e12 / vco) cntclk = ~cntclk;
      end
    end
  end

  int failures = 0;
  longint cycle = 0;

  always @(posedge clk) cycle++;

  task automatic fail(string text);
    $display("FAIL %0.3f us: %s", $realtime / 1e6, text);
    failures++;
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
  int off_cycles = 0;
  longint closed_at = 0;
  logic [1:0] closing_tap;

  // ring first, recomputed only when its inputs move, then the checks
  logic [16:0] ring_inputs, last_inputs = '0;
  real last_knobs = 0.0, wanted = 0.0;

  always @(negedge clk) begin
    ring_inputs = {bias_en, preset_en, preset_sel, pfd_rst_n, band, ebrm_r};
    if (ring_inputs != last_inputs || supply + 3.0 * slope + 7.0 * loop_error != last_knobs) begin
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
      last_inputs = ring_inputs;
      last_knobs = supply + 3.0 * slope + 7.0 * loop_error;
    end

    if (!pfd_rst_n) loop_opened = 1'b1;
    if (dut.locked) begin
      if (!pfd_rst_n || preset_en || !bias_en) fail("LOCKED with the loop open");
      off_target = vco < wanted * 0.999 || vco > wanted * 1.001;
      if (off_target && !was_locked)
        fail($sformatf("LOCKED at %0.2f MHz for %0.2f MHz", vco / 1e6, wanted / 1e6));
      off_cycles = off_target ? off_cycles + 1 : 0;
      if (off_cycles == 3 * 5121 + 10) fail("LOCKED held over three windows off the target");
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
                              ebrm_r, ebrm_load, ebrm_rst_n, dut.count_now}) === 1'bx)
      fail("unknown output");
  end

  always @(posedge pfd_rst_n) begin
    closed_at = cycle;
    closing_tap = preset_sel;
  end

  // the chosen band, trim and tap against the ring: band nearest within
  // `slack` of the target, pump product within 8%, the tap nearest the
  // voltage needed
  task automatic check_setting(int r, real slack, string name);
    real f, miss, best, kvn, product, volts;
    f = target(7'(r));
    miss = f > centre(band) ? f - centre(band) : centre(band) - f;
    best = miss;
    for (int code = 0; code < 32; code++) begin
      real other = f > centre(code) ? f - centre(code) : centre(code) - f;
      if (other < best) best = other;
    end
    if (miss > best + slack * f + F_REF / 16.0)
      fail($sformatf("%s: band %0d is %0.1f MHz off, another %0.1f MHz", name, band, miss / 1e6, best / 1e6));

    kvn = slope * centre(band) * F_REF / f / 1e6;
    product = 2.0 ** ((2.0 * trim - 15.0) / 15.0) * kvn / 100.0;
    if (product < 0.92 || product > 1.08)
      fail($sformatf("%s: trim %0d at %0.1f MHz/V gives %0.3f of nominal", name, trim, kvn, product));

    volts = needed(band, f);
    if ((closing_tap == 2'd0 && volts > 0.31) || (closing_tap == 2'd2 && volts < 0.39)
        || (closing_tap == 2'd1 && (volts < 0.29 || volts > 0.41)))
      fail($sformatf("%s: preset tap %0d for %0.3f V", name, closing_tap, volts));

    if (ebrm_r != 7'(r) || ebrm_s != 7'd5)
      fail($sformatf("%s: EBRM word S %0d R %0d", name, ebrm_s, $signed(ebrm_r)));

    $display("%s: R %0d, band %0d, trim %0d (%0.1f MHz/V, %0.3f of nominal), tap %0d for %0.3f V", name,
             r, band, trim, kvn, product, closing_tap, volts);
  endtask

  // a word in the present band, with the code that the ring says
  function automatic int in_band_word(int from);
    int best;
    real miss, least;
    for (int r = from + 1; r >= from - 1; r -= 2) begin
      if (r > -19 || r < -43) continue;
      best = 0;
      least = 1e12;
      for (int code = 0; code < 32; code++) begin
        miss = target(7'(r)) - centre(code);
        if (miss < 0) miss = -miss;
        if (miss < least) begin
          least = miss;
          best = code;
        end
      end
      if (best == band && needed(band, target(7'(r))) > 0.22 && needed(band, target(7'(r))) < 0.48)
        return r;
    end
    return 0;
  endfunction

  logic [15:0] data;
  logic [4:0] old_band;
  longint start, took;
  int r_now, table_band [32], table_gain [32];
  real factor, volts;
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
    write(WORD, word(-36));
    write(WORD, word(-37));
    expect_status(BUSY | ERROR, BUSY, "words during calibration");
    wait_status(CALIBRATED, CALIBRATED, 1000.0, "calibration");
    took = cycle - start;
    $display("cold calibration: %0.1f us", took / 250.0);
    if (took < 125000 || took > 162500) fail("cold calibration outside 0.5 to 0.65 ms");
    wait_status(LOCKED | BUSY, LOCKED, 100.0, "first lock");
    $display("lock %0.1f us after closing the loop", (cycle - closed_at) / 250.0);
    expect_status(ERROR | CALIBRATED, CALIBRATED, "locked after calibration");
    check_setting(-37, 0.0, "cold start");

    // tables against the ring
    for (int i = 0; i < 64; i++) begin
      write(TABLE_INDEX, 16'(i));
      read(TABLE_DATA, data);
      if (i < 32) begin
        table_band[i] = data;
        if (data < int'($floor(16.0 * centre(i) / F_REF)) - 1 || data > int'($floor(16.0 * centre(i) / F_REF)) + 1)
          fail($sformatf("band table %0d reads %0d for %0.1f MHz", i, data, centre(i) / 1e6));
      end else begin
        table_gain[i - 32] = data;
        if (data < int'(25.6 * slope * centre(i - 32) / F_REF) - 2
            || data > int'(25.6 * slope * centre(i - 32) / F_REF) + 2)
          fail($sformatf("gain table %0d reads %0d", i - 32, data));
      end
    end

    // a word in the present band: the word alone, lock cleared
    r_now = in_band_word(-37);
    if (r_now == 0) fail("no word in the present band");
    loop_opened = 1'b0;
    old_band = band;
    write(WORD, word(r_now));
    expect_status(LOCKED, 16'h0000, "lock cleared by a word");
    start = cycle;
    wait_status(LOCKED | BUSY, LOCKED, 60.0, "lock after an in-band word");
    $display("in-band word R %0d: locked %0.1f us after the write", r_now, (cycle - start) / 250.0);
    if (loop_opened) fail("loop opened for an in-band word");
    if (band != old_band) fail("band changed for an in-band word");

    // a word across the range: present band measured, loop reopened
    loop_opened = 1'b0;
    write(WORD, word(-19));
    start = cycle;
    wait_status(LOCKED | BUSY, LOCKED, 60.0, "lock across the range");
    $display("R -19: loop closed %0.2f us and locked %0.1f us after the write", (closed_at - start) / 250.0,
             (cycle - start) / 250.0);
    if (!loop_opened) fail("loop not reopened for a band change");
    if (closed_at - start > 1000) fail("loop closed over 4 us after the write");
    check_setting(-19, 0.0, "across the range");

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
      if (data != word(-19)) fail($sformatf("word %h replaced WORD, now %h", bad, data));
    end
    if (loop_opened || ebrm_r != 7'(-19)) fail("a refused word reached the loop");
    write(WORD, word(-20));
    expect_status(ERROR, 16'h0000, "error cleared by an accepted word");
    wait_status(LOCKED | BUSY, LOCKED, 60.0, "lock after R -20");

    // back to back, the last word wins
    write(WORD, word(-25));
    write(WORD, word(-26));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, 60.0, "lock after two words");
    check_setting(-26, 0.0, "two words back to back");
    if (dut.word_pending) fail("a word left pending");

    // supply drop: lock lost, present band measured, the table scaled
    loop_opened = 1'b0;
    for (int i = 0; i < 32; i++) table_band[i] = dut.tables.band_table[i];
    supply = 0.90;
    start = cycle;
    wait_status(LOCKED, 16'h0000, 60.0, "lock lost after the supply drop");
    $display("lock lost %0.1f us after the supply drop", (cycle - start) / 250.0);
    wait_status(LOCKED | BUSY | ERROR, LOCKED, 100.0, "lock regained after the supply drop");
    if (!loop_opened) fail("recovery did not reopen the loop");
    check_setting(-26, 0.015, "recovery");
    for (int i = 0; i < 32; i++)
      if (dut.tables.band_table[i] < int'(table_band[i] * 0.9) - 2 || dut.tables.band_table[i] > int'(table_band[i] * 0.9) + 2)
        fail($sformatf("band %0d not scaled: %0d from %0d", i, dut.tables.band_table[i], table_band[i]));

    // a band change after a small supply move, which the loop follows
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
    wait_status(LOCKED | BUSY | ERROR, LOCKED, 60.0, "lock after the stale-table word");
    if (!loop_opened) fail("band-changing word did not reopen the loop");
    check_setting(-40, 0.015, "band change on a stale table");
    supply = 0.90;
    write(WORD, word(-26));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, 100.0, "lock at the supply drop");

    // a loop 0.12% off never locks: ERROR 4, loop opened
    loop_error = 0.0012;
    write(WORD, word(-34));
    expect_status(LOCKED, 16'h0000, "lock cleared by R -34");
    lock_seen = 1'b0;
    wait_status(ERROR, 16'h0040, 250.0, "no lock");
    took = cycle - closed_at;
    $display("ERROR 4 %0.1f us after closing the loop", took / 250.0);
    if (took < 49900 || took > 50200) fail("ERROR 4 not at 200 us");
    if (lock_seen) fail("lock declared 0.12% off");
    if (pfd_rst_n || !preset_en) fail("loop left closed after ERROR 4");
    expect_status(BUSY | LOCKED, 16'h0000, "stopped after ERROR 4");

    // a new word after the stop
    loop_error = 0.0;
    write(WORD, word(-34));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, 100.0, "lock after ERROR 4");

    // lock lost and not regained
    loop_opened = 1'b0;
    loop_error = 0.01;
    wait_status(LOCKED, 16'h0000, 60.0, "lock lost with the loop 1% off");
    lock_seen = 1'b0;
    wait_status(ERROR, 16'h0040, 300.0, "lock lost and not regained");
    if (!loop_opened || lock_seen) fail("recovery did not reopen the loop, or locked 1% off");
    loop_error = 0.0;
    write(WORD, word(-34));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, 100.0, "lock after lock lost");

    // no band reaches: ERROR 1, loop open, no lock
    supply = 0.35;
    write(WORD, word(-30));
    expect_status(LOCKED, 16'h0000, "lock cleared by R -30");
    lock_seen = 1'b0;
    wait_status(ERROR, 16'h0010, 100.0, "no band");
    repeat (100) @(negedge clk);
    if (pfd_rst_n || !preset_en || lock_seen) fail("loop closed without a band");
    expect_status(BUSY | LOCKED | STATE, 16'h0d00, "stopped without a band");
    supply = 1.0;
    write(WORD, word(-30));
    wait_status(LOCKED | BUSY | ERROR, LOCKED, 100.0, "lock after ERROR 1");
    if (!lock_seen) fail("lock not declared after ERROR 1");

    // ENABLE low opens the loop and clears CALIBRATED and LOCKED
    write(CTRL, 16'h0000);
    expect_status(16'h0fff & ~ERROR, 16'h0000, "disabled");
    repeat (2) @(negedge clk);
    if (bias_en || preset_en || pfd_rst_n || cnt_rst_n || ebrm_rst_n || !ebrm_load)
      fail("outputs with ENABLE low");

    // ENABLE high calibrates from cold, and RECALIBRATE starts again; the
    // ring's gain is above the trim range, so it ends in ERROR 2
    slope = 1.0;
    lock_seen = 1'b0;
    write(CTRL, 16'h0001);
    expect_status(STATE, 16'h0100, "cold start after ENABLE");
    repeat (25000) @(negedge clk);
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

    $display("simulated %0.1f us", $realtime / 1e6);
    if (failures == 0) $display("pll_ctrl_tb: PASS");
    else               $display("pll_ctrl_tb: %0d failures", failures);
    $finish;
  end

  initial begin
    #(4.0e9);
    fail("testbench timed out");
    $display("pll_ctrl_tb: %0d failures", failures);
    $finish;
  end

endmodule

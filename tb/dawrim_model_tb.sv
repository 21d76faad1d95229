`timescale 1ps / 1fs

module dawrim_model_tb;

  localparam real REF_PERIOD = 1e12 / dawrim_params::F_REF;
  localparam real US = 1e6;

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] WORD = 3'd1;
  localparam logic [2:0] STATUS = 3'd2;
  localparam logic [2:0] BAND = 3'd3;
  localparam logic [2:0] TRIM = 3'd4;
  localparam logic [2:0] TABLE_INDEX = 3'd6;
  localparam logic [2:0] TABLE_DATA = 3'd7;

  localparam logic [15:0] LOCKED = 16'h0001;
  localparam logic [15:0] CALIBRATED = 16'h0002;
  localparam logic [15:0] BUSY = 16'h0004;
  localparam logic [15:0] ERROR = 16'h0070;
  localparam logic [15:0] STATE = 16'h0f00;

  localparam int COLD_PRESET = 1;
  localparam int BAND_SCAN = 2;
  localparam int GAIN_SCAN = 3;
  localparam int TRACK = 8;
  localparam int REOPEN = 9;
  localparam int REMEASURE = 10;
  localparam int HALT = 13;

  // LOCKED comes 87 to 108 us after a write: origin 5.1 us on, then four 20.48 us windows
  localparam real LOCK_WAIT_US = 150.0;
  localparam int LOCK_WINDOW = 5120;

  logic REF, rst_n, reg_we, CLKOUT;
  logic [2:0] reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  real VCTRL, frequency, time_error;

  dawrim_model dut (.*);

  typedef class Steps;

  // REF, whose next four half periods can be stretched or shortened to step its phase
  real ref_shift;
  int shift_left;

  initial begin
    REF = 1'b0;
    ref_shift = 0.0;
    shift_left = 0;
    forever begin
      if (shift_left > 0) begin
        #(REF_PERIOD / 2 + ref_shift);
        shift_left--;
      end else begin
        #(REF_PERIOD / 2);
      end
      REF = ~REF;
    end
  end

  longint cycle;
  real last_ref_rise, last_cntclk_rise;

  always @(posedge REF) begin
    cycle++;
    last_ref_rise = $realtime;
  end

  always @(posedge dut.CNTCLK) last_cntclk_rise = $realtime;

  int failures;
  string scenario;
  real write_time;

  function automatic real target(int r);
    return 2.0 * dawrim_params::F_REF * real'(5 - r) / 5.0;
  endfunction

  function automatic logic [15:0] word(int r);
    return {5'b0, 3'd5, 1'b0, 7'(r)};
  endfunction

  function automatic int state_now();
    return int'(dut.control.state_code);
  endfunction

  // every calibration and lock window against the CNTCLK edges of the model
  // A window that ends at REF edge E counts the crossed count from edge
  // E - cycles - 4 to E - 4, three cycles of gray crossing behind CNTCLK.
  // Calibration windows count rising and falling edges, lock windows rising
  // edges alone.
  localparam longint HISTORY = 8192;
  longint cntclk_edges, cntclk_falls;
  longint edge_history [HISTORY];
  longint both_history [HISTORY];
  int windows_checked;
  real cntclk_lowest, cntclk_highest;

  always @(posedge dut.CNTCLK) cntclk_edges++;
  always @(negedge dut.CNTCLK) cntclk_falls++;

  function automatic logic [12:0] slot(longint edge_number);
    return 13'(edge_number % HISTORY);
  endfunction

  task automatic check_window(int span, longint reading, bit both, string name);
    longint counted;
    real rate;

    if (cycle <= longint'(span) + 8) return;
    if (both) counted = both_history[slot(cycle - 4)] - both_history[slot(cycle - 4 - longint'(span))];
    else counted = edge_history[slot(cycle - 4)] - edge_history[slot(cycle - 4 - longint'(span))];
    if (counted - reading > 1 || reading - counted > 1)
      Steps::fail($sformatf("%0s window of %0d cycles read %0d CNTCLK %0s, the model gave %0d", name, span,
                            reading, both ? "edges" : "cycles", counted));
    rate = real'(counted) * dawrim_params::F_REF / span / (both ? 2.0 : 1.0);
    if (rate < cntclk_lowest) cntclk_lowest = rate;
    if (rate > cntclk_highest) cntclk_highest = rate;
    windows_checked++;
  endtask

  always @(posedge REF) begin
    edge_history[slot(cycle)] = cntclk_edges;
    both_history[slot(cycle)] = cntclk_edges + cntclk_falls;
    if (dut.control.window.done)
      check_window(int'(dut.control.window.cycles), longint'(dut.control.window.count), 1'b1, "calibration");
    if (dut.control.lock.window.done)
      check_window(5120, longint'(dut.control.lock.window.count), 1'b0, "lock");
  end

  // LOCKED against the frequency of the model
  // A case that moves the ring under a locked loop marks it disturbed, since
  // LOCKED then stands for up to two windows by design.
  bit forbid_lock, disturbed, off_reported, was_locked, watch_reopen, reopened;
  real last_outside;

  initial begin
    cycle = 0;
    failures = 0;
    cntclk_edges = 0;
    cntclk_falls = 0;
    windows_checked = 0;
    cntclk_lowest = 1e12;
    cntclk_highest = 0.0;
    forbid_lock = 1'b0;
    disturbed = 1'b0;
    off_reported = 1'b0;
    was_locked = 1'b0;
    watch_reopen = 1'b0;
    reopened = 1'b0;
    last_outside = 0.0;
  end

  function automatic real loop_target();
    return 2.0 * dawrim_params::F_REF * real'(int'(dut.ebrm_s) + 128 - int'(dut.ebrm_r)) / real'(int'(dut.ebrm_s));
  endfunction

  function automatic bit on_target(real f, real wanted);
    return f > 0.999 * wanted && f < 1.001 * wanted;
  endfunction

  always @(posedge REF) begin
    if (dut.filled > 5 && !on_target(dut.mean_frequency, loop_target())) last_outside = $realtime;
    if (dut.control.locked) begin
      if (forbid_lock && !was_locked) Steps::fail("LOCKED declared where lock is impossible");
      if (!dut.pfd_rst_n || dut.preset_en) Steps::fail("LOCKED with the loop open");
      if (!disturbed && !off_reported && !on_target(dut.mean_frequency, loop_target())) begin
        Steps::fail($sformatf("LOCKED at %0.6f GHz for %0.6f GHz", dut.mean_frequency / 1e9, loop_target() / 1e9));
        off_reported = 1'b1;
      end
    end else begin
      disturbed = 1'b0;
      off_reported = 1'b0;
    end
    was_locked = dut.control.locked;
    if (watch_reopen && state_now() == REOPEN) reopened = 1'b1;
  end

  // band and gain tables as the logic holds them: band entries in CNTCLK edges over 256 cycles at
  // 0.35 V, gain entries in whole counts over 2048 cycles from 0.25 to 0.45 V
  int table_band [32], table_gain [32];

  // S+|R| of R over the logic's present scale, in 1/256, rounded as pll_ctrl does
  function automatic longint target_scaled(int r);
    int turns = 5 - r;
    return (longint'(turns) * longint'(dut.control.ratio) + 64'sd32) >>> 6;
  endfunction

  // the target of R against band CODE as pll_pick takes it; the secant puts the control voltage
  // offset / (25600 gain) from 0.35 V
  function automatic longint table_offset(int code, int r);
    return 1024 * target_scaled(r) - 20480 * longint'(table_band[code]);
  endfunction

  function automatic real table_voltage(int code, int r);
    if (table_gain[code] <= 0) return 1.0;
    return 0.35 + real'(table_offset(code, r)) / (25600.0 * real'(table_gain[code]));
  endfunction

  // keep test of pll_pick on the tables, and its window in volts of the secant
  function automatic bit table_keeps(int code, int r);
    longint unit, doubled;

    unit = 256 * longint'(table_gain[code]);
    doubled = 2 * table_offset(code, r);
    return doubled >= unit * longint'(pll_shape::keep_low(dut.control.curve))
        && doubled <= unit * longint'(pll_shape::keep_high(dut.control.curve));
  endfunction

  function automatic real keep_edge(bit high);
    if (high) return 0.35 + 0.005 * real'(pll_shape::keep_high(dut.control.curve));
    return 0.35 + 0.005 * real'(pll_shape::keep_low(dut.control.curve));
  endfunction

  // the ring's own gain count between the outer taps, as the gain table takes it
  function automatic real gain_count(int code);
    return (dawrim_params::ring_frequency(code, dawrim_params::preset_tap[2])
          - dawrim_params::ring_frequency(code, dawrim_params::preset_tap[0])) * 2048.0 / (16.0 * dawrim_params::F_REF);
  endfunction

  // the ring's own CNTCLK edges over 256 cycles at the middle tap, as the band table takes them
  function automatic real band_edges(int code);
    return 32.0 * dawrim_params::ring_output(code, dawrim_params::preset_tap[1]) / dawrim_params::F_REF;
  endfunction

  // K_VCO/N as the logic will take it for R in band CODE from the ring's own counts, with the
  // ring's slope scaled by SLOPE: the curve chosen by the mean gain, the secant's gain and the
  // shape at the bin of its prediction, all before the entries are rounded
  function automatic real predicted_kvn(int code, int r, real slope, output int curve);
    real band_sum, gain_sum, gain;
    int bin;

    band_sum = 0.0;
    gain_sum = 0.0;
    for (int b = 0; b < 32; b++) begin
      band_sum += band_edges(b);
      gain_sum += slope * gain_count(b);
    end
    curve = int'(4096.0 * gain_sum >= real'(pll_shape::LIMIT_0) * band_sum)
          + int'(4096.0 * gain_sum >= real'(pll_shape::LIMIT_1) * band_sum);
    gain = slope * gain_count(code);
    bin = $rtoi($floor((262144.0 * real'(5 - r) - 20480.0 * band_edges(code)) / (128.0 * gain) + 0.5));
    if (bin < pll_shape::LOW_BIN) bin = pll_shape::LOW_BIN;
    if (bin > pll_shape::HIGH_BIN) bin = pll_shape::HIGH_BIN;
    return 24.414 * gain / real'(5 - r) * real'(pll_shape::shape(2'(curve), 7'(bin))) / 256.0;
  endfunction

  // steps of the cases, as class methods so that Verilator builds each once
  // rather than inlining it at every call
  class Steps;

    static task automatic fail(string text);
      $display("FAIL %0.3f us [%0s]: %0s", $realtime / US, scenario, text);
      failures++;
    endtask

    // register port
    static task automatic write_register(logic [2:0] address, logic [15:0] data);
      @(negedge REF);
      reg_addr = address;
      reg_wdata = data;
      reg_we = 1'b1;
      write_time = $realtime + REF_PERIOD / 2;
      @(negedge REF);
      reg_we = 1'b0;
      reg_addr = STATUS;
      #1;
    endtask

    static task automatic read_register(logic [2:0] address, output logic [15:0] data);
      @(negedge REF);
      reg_addr = address;
      #1;
      data = reg_rdata;
      reg_addr = STATUS;
      #1;
    endtask

    // STATUS is on the read port between accesses
    static task automatic wait_status(logic [15:0] mask, logic [15:0] value, real limit_us, string name);
      real stop = $realtime + limit_us * US;
      while ((reg_rdata & mask) != value && $realtime < stop) @(negedge REF);
      if ((reg_rdata & mask) != value)
        fail($sformatf("%0s: STATUS %h after %0.1f us", name, reg_rdata, limit_us));
      #1;
    endtask

    static task automatic expect_status(logic [15:0] mask, logic [15:0] value, string name);
      @(negedge REF);
      if ((reg_rdata & mask) != value) fail($sformatf("%0s: STATUS %h", name, reg_rdata));
      #1;
    endtask

    static task automatic wait_state(int code, real limit_us, string name);
      real stop = $realtime + limit_us * US;
      while (state_now() != code && $realtime < stop) @(negedge REF);
      if (state_now() != code) fail($sformatf("%0s: state %0d, not %0d", name, state_now(), code));
    endtask

    // outcome of a word
    static task automatic check_locked(int r, string name);
      logic [15:0] data;

      expect_status(LOCKED | CALIBRATED | BUSY | ERROR | STATE, LOCKED | CALIBRATED | 16'(TRACK << 8), name);
      read_register(WORD, data);
      if (data != word(r)) fail($sformatf("%0s: WORD reads %h", name, data));
      if (int'($signed(dut.ebrm_r)) != r || dut.ebrm_s != 7'd5)
        fail($sformatf("%0s: EBRM word S %0d R %0d", name, dut.ebrm_s, $signed(dut.ebrm_r)));
      if (!on_target(dut.mean_frequency, target(r)))
        fail($sformatf("%0s: %0.6f GHz for %0.6f GHz", name, dut.mean_frequency / 1e9, target(r) / 1e9));
      read_register(BAND, data);
      if (data > 16'd31) fail($sformatf("%0s: BAND reads %h", name, data));
      read_register(TRIM, data);
      if (data > 16'd15) fail($sformatf("%0s: TRIM reads %h", name, data));
      $display("%0s: R %0d locked, band %0d, trim %0d, VCTRL %0.1f mV, %0.6f GHz", name, r, dut.band,
               dut.trim, VCTRL * 1e3, dut.mean_frequency / 1e9);
    endtask

    // a word, then LOCKED; returns the time from the write to 0.1% and to LOCKED
    static task automatic relock(int r, real limit_us, string name, output real settled_us, output real locked_us);
      write_register(WORD, word(r));
      expect_status(LOCKED | ERROR, 16'h0000, {name, ", just after the write"});
      wait_status(LOCKED, LOCKED, limit_us, name);
      locked_us = ($realtime - write_time) / US;
      settled_us = last_outside > write_time ? (last_outside - write_time) / US : 0.0;
      check_locked(r, name);
      $display("%0s: within 0.1%% %0.2f us and LOCKED %0.2f us after the write", name, settled_us, locked_us);
    endtask

    static task automatic cold_start(int r, string name);
      real enabled;

      write_register(WORD, word(r));
      write_register(CTRL, 16'h0001);
      enabled = write_time;
      repeat (2) @(negedge REF);
      if (!dut.bias_en || !dut.preset_en || dut.pfd_rst_n || dut.ebrm_rst_n)
        fail({name, ": outputs at the start of calibration"});
      if (state_now() != COLD_PRESET) fail($sformatf("%0s: state %0d after ENABLE", name, state_now()));
      expect_status(BUSY | CALIBRATED | LOCKED | ERROR, BUSY, {name, ", calibrating"});
      wait_status(CALIBRATED, CALIBRATED, 700.0, {name, ", calibration"});
      $display("%0s: calibrated %0.1f us after ENABLE", name, ($realtime - enabled) / US);
      if ($realtime - enabled < 570.0 * US) fail({name, ": calibration shorter than a whole one"});
      wait_status(LOCKED, LOCKED, LOCK_WAIT_US, {name, ", first lock"});
      check_locked(r, name);
    endtask

    static task automatic disable_and_check(string name);
      logic [15:0] data;

      write_register(CTRL, 16'h0000);
      repeat (2) @(negedge REF);
      if (dut.pfd_rst_n || dut.ebrm_rst_n || dut.bias_en || dut.preset_en)
        fail({name, ": loop not opened, or detector or EBRM out of reset"});
      expect_status(LOCKED | CALIBRATED | BUSY | STATE, 16'h0000, name);
      read_register(CTRL, data);
      if (data[0]) fail({name, ": ENABLE still reads 1"});
    endtask

    // the loop opened and closed again after a write
    static task automatic wait_closing(string name);
      real stop = $realtime + 20.0 * US;
      while (dut.pfd_rst_n && $realtime < stop) @(negedge REF);
      while (!dut.pfd_rst_n && $realtime < stop) @(negedge REF);
      if (!dut.pfd_rst_n) fail($sformatf("%0s: loop not closed again, state %0d", name, state_now()));
    endtask

    // calibration window of the logic, ending and about to end
    static task automatic wait_window_end();
      @(posedge REF iff dut.control.window.done);
    endtask

    // RECALIBRATE written so that it reaches the sequencer with the window's done
    static task automatic land_recalibrate(string name);
      real stop = $realtime + 50.0 * US;
      while (!(dut.control.window.running && dut.control.window.remaining == 1) && $realtime < stop)
        @(negedge REF);
      if (!dut.control.window.running) begin
        fail({name, ": no calibration window running"});
        return;
      end
      write_register(CTRL, 16'h0003);
      if (!dut.control.window.done) fail({name, ": RECALIBRATE missed the window's last cycle"});
    endtask

    static task automatic read_tables();
      logic [15:0] data;
      /*verilator unroll_disable*/
      for (int i = 0; i < 64; i++) begin
        write_register(TABLE_INDEX, 16'(i));
        read_register(TABLE_DATA, data);
        if (i < 32) table_band[i] = int'(data);
        else table_gain[i - 32] = int'(data);
      end
    endtask

    // cases

    static task automatic sequence_case();
      // S 7 with R -30, R -18, R -44
      logic [15:0] refused [3] = '{16'h0762, 16'h056e, 16'h0554};
      logic [15:0] data, band_before;
      real settled, locked_at, started;
      bit found;
      int r_now, band_now;
      real kept_at;

      cold_start(-19, "cold start at R -19");

      // a 100 MHz word that the logic's own tables keep in the band, 0.02 V inside its window
      r_now = -19;
      found = 1'b0;
      for (int attempt = 0; attempt < 12 && !found; attempt++) begin
        read_tables();
        band_now = int'(dut.band);
        for (int step = -1; step <= 1 && !found; step += 2) begin
          if (r_now + step > -19 || r_now + step < -43) continue;
          kept_at = table_voltage(band_now, r_now + step);
          if (table_keeps(band_now, r_now + step) && kept_at >= keep_edge(1'b0) + 0.02
              && kept_at <= keep_edge(1'b1) - 0.02) begin
            band_before = 16'(dut.band);
            reopened = 1'b0;
            watch_reopen = 1'b1;
            relock(r_now + step, LOCK_WAIT_US, "100 MHz word in the band", settled, locked_at);
            watch_reopen = 1'b0;
            $display("100 MHz word in the band: R %0d to %0d at %0.3f V by the tables", r_now, r_now + step,
                     kept_at);
            if (reopened) fail("in-band word reopened the loop");
            if (16'(dut.band) != band_before) fail("in-band word changed the band");
            if (settled > 2.0) fail($sformatf("in-band word within 0.1%% only after %0.2f us", settled));
            r_now += step;
            found = 1'b1;
          end
        end
        if (!found) begin
          r_now = r_now - 2 < -43 ? -19 : r_now - 2;
          relock(r_now, LOCK_WAIT_US, "word on the way to a band pair", settled, locked_at);
        end
      end
      if (!found) fail("no 100 MHz word stayed in its band");

      // full range both ways
      if (r_now != -19) relock(-19, LOCK_WAIT_US, "back to R -19", settled, locked_at);
      band_before = 16'(dut.band);
      relock(-43, LOCK_WAIT_US, "full range up", settled, locked_at);
      if (16'(dut.band) == band_before) fail("full-range word kept the band");
      relock(-19, LOCK_WAIT_US, "full range down", settled, locked_at);

      // the last of two words in consecutive cycles
      @(negedge REF);
      reg_addr = WORD;
      reg_we = 1'b1;
      reg_wdata = word(-25);
      @(negedge REF);
      reg_wdata = word(-37);
      write_time = $realtime + REF_PERIOD / 2;
      @(negedge REF);
      reg_we = 1'b0;
      reg_addr = STATUS;
      expect_status(ERROR, 16'h0000, "two words back to back");
      wait_status(LOCKED, LOCKED, LOCK_WAIT_US, "two words back to back");
      check_locked(-37, "two words back to back");

      // refused words: the old word and the loop stay
      foreach (refused[i]) begin
        band_before = 16'(dut.band);
        write_register(WORD, refused[i]);
        expect_status(ERROR | LOCKED | STATE, 16'h0031 | 16'(TRACK << 8), $sformatf("word %h refused", refused[i]));
        read_register(WORD, data);
        if (data != word(-37)) fail($sformatf("word %h refused: WORD reads %h", refused[i], data));
        if (int'($signed(dut.ebrm_r)) != -37 || 16'(dut.band) != band_before)
          fail($sformatf("word %h refused: the loop moved", refused[i]));
      end
      relock(-30, LOCK_WAIT_US, "accepted word after refused ones", settled, locked_at);

      // RECALIBRATE while locked, and a word during that calibration
      write_register(CTRL, 16'h0003);
      started = write_time;
      repeat (2) @(negedge REF);
      if (state_now() != COLD_PRESET) fail($sformatf("RECALIBRATE: state %0d", state_now()));
      expect_status(LOCKED | CALIBRATED | BUSY, BUSY, "RECALIBRATE while locked");
      wait_state(BAND_SCAN, 2.0, "RECALIBRATE");
      #(10.0 * US);
      write_register(WORD, word(-40));
      expect_status(BUSY | ERROR | LOCKED, BUSY, "word during calibration");
      if (state_now() != BAND_SCAN) fail("word during calibration: band scan left");
      wait_status(CALIBRATED, CALIBRATED, 700.0, "calibration with a word waiting");
      if ($realtime - started > 590.0 * US) fail("word during calibration restarted it");
      expect_status(BUSY, BUSY, "word during calibration, calibrated");
      wait_status(LOCKED, LOCKED, LOCK_WAIT_US, "word during calibration");
      check_locked(-40, "word during calibration");

      // ENABLE dropped while locked, a word while disabled, then a cold start
      disable_and_check("ENABLE dropped while locked");
      write_register(WORD, word(-31));
      expect_status(ERROR | BUSY, 16'h0000, "word while disabled");
      #(2.0 * US);
      cold_start(-31, "cold start at R -31");

      // ENABLE dropped during the gain scan, then a cold start
      write_register(CTRL, 16'h0003);
      wait_state(GAIN_SCAN, 300.0, "calibration to the gain scan");
      #(50.0 * US);
      disable_and_check("ENABLE dropped mid-calibration");
      #(2.0 * US);
      cold_start(-43, "cold start at R -43");

      // supply 5% down after lock: lock lost, then regained
      disturbed = 1'b1;
      dawrim_params::ring_scale = 0.92;
      wait_status(LOCKED, 16'h0000, 60.0, "supply drop, lock lost");
      wait_status(LOCKED, LOCKED, LOCK_WAIT_US, "supply drop, lock regained");
      check_locked(-43, "supply drop");
      dawrim_params::ring_scale = 1.0;
    endtask

    // closed loop with the ring capped under the target: VCTRL to the rail, never LOCKED, and
    // ERROR 4 with the loop open at the second loss, or 200 us after the last closing
    static task automatic railed_to_halt(string name, bit from_write);
      real start, highest;

      if (from_write) begin
        start = write_time;
      end else begin
        wait (dut.pfd_rst_n);
        start = $realtime;
      end
      highest = 0.0;
      while (state_now() != HALT && $realtime < start + 400.0 * US) begin
        @(negedge REF);
        if (VCTRL > highest) highest = VCTRL;
      end
      expect_status(ERROR | LOCKED | BUSY | STATE, 16'h0040 | 16'(HALT << 8), name);
      $display("%0s: ERROR 4 %0.1f us after the %0s, VCTRL up to %0.3f V", name, ($realtime - start) / US,
               from_write ? "write" : "first closing", highest);
      if (highest < dawrim_params::vdd - 0.1) fail({name, ": VCTRL short of the rail"});
      if (dut.pfd_rst_n) fail({name, ": loop left closed in HALT"});
    endtask

    // rings railed slow by a fraction of the target, at R -19 and -43, where a lock window of
    // 5120 cycles gains 0.3 counts a window at 0.01%
    static task automatic unlockable_case();
      real short_by [5] = '{0.0012, 0.0008, 0.0004, 0.0002, 0.0001};
      int short_r [5] = '{-19, -19, -19, -19, -43};

      forbid_lock = 1'b1;

      // first lock never comes, ring 1% short
      write_register(WORD, word(-25));
      write_register(CTRL, 16'h0001);
      wait_status(CALIBRATED, CALIBRATED, 700.0, "calibration");
      dawrim_params::ring_ceiling = 0.99 * target(-25);
      railed_to_halt("ring 1% short, first lock", 1'b0);

      foreach (short_by[i]) begin
        dawrim_params::ring_ceiling = (1.0 - short_by[i]) * target(short_r[i]);
        write_register(WORD, word(short_r[i]));
        expect_status(ERROR, 16'h0000, "accepted word clears ERROR 4");
        railed_to_halt($sformatf("ring %0.2f%% short at R %0d", 100.0 * short_by[i], short_r[i]), 1'b1);
      end

      // the ring restored, a word brings the loop back from HALT
      forbid_lock = 1'b0;
      disturbed = 1'b1;
      dawrim_params::ring_ceiling = 0.0;
      write_register(WORD, word(-30));
      wait_status(LOCKED, LOCKED, LOCK_WAIT_US, "from HALT");
      check_locked(-30, "from HALT");
    endtask

    // closings at R -43 with REF stepped by -0.9 to +0.9 of its period early in the acquisition,
    // each a few cycles later than the last, so that the lock windows meet every phase
    static task automatic closings_case();
      real settled, locked_at, step;

      cold_start(-43, "cold start at R -43");
      for (int k = 0; k < 16; k++) begin
        step = -0.9 + 1.8 * real'(k) / 15.0;
        write_register(WORD, word(-19));
        wait_closing("R -19 on the way");
        write_register(WORD, word(-43));
        wait_closing($sformatf("closing %0d", k));
        repeat (1 + (k * 7) % 40) @(posedge REF);
        ref_shift = step * REF_PERIOD / 4.0;
        shift_left = 4;
        wait_status(LOCKED, LOCKED, LOCK_WAIT_US, $sformatf("closing with REF stepped %0.2f period", step));
        locked_at = ($realtime - write_time) / US;
        check_locked(-43, $sformatf("closing with REF stepped %0.2f period", step));
        $display("closing %0d at %0.1f us: REF stepped %0.2f period, LOCKED %0.1f us after the write", k,
                 write_time / US, step, locked_at);
      end
    endtask

    // a locked loop keeps LOCKED over 100 lock windows
    static task automatic hold_case();
      longint first;
      int drops;

      cold_start(-31, "cold start at R -31");
      first = cycle;
      drops = 0;
      while (cycle < first + 100 * LOCK_WINDOW) begin
        @(negedge REF);
        if (!dut.control.locked) drops++;
      end
      if (drops != 0) fail($sformatf("LOCKED low for %0d cycles over 100 windows", drops));
      check_locked(-31, "after 100 windows");
    endtask

    // from R_NOW, walking down the range, a word whose 100 MHz neighbour NEXT the tables keep
    // in the band in use at LOW to HIGH volts
    static task automatic find_kept_write(inout int r_now, input int direction, input real low, input real high,
                                          output int next, output real volts);
      real settled, locked_at;

      next = 0;
      for (int attempt = 0; attempt < 25 && next == 0; attempt++) begin
        read_tables();
        volts = table_voltage(int'(dut.band), r_now + direction);
        if (r_now + direction <= -19 && r_now + direction >= -43 && table_keeps(int'(dut.band), r_now + direction)
            && volts >= low && volts <= high) begin
          next = r_now + direction;
        end else begin
          r_now = r_now - 1 < -42 ? -20 : r_now - 1;
          relock(r_now, LOCK_WAIT_US, "word on the way to a kept write", settled, locked_at);
        end
      end
      if (next == 0) fail($sformatf("no word with a neighbour kept at %0.2f to %0.2f V", low, high));
    endtask

    // writes that the tables keep in the band: one that the ring cannot follow, and one under
    // which the ring moves, both recovered by the loss rule without any LOCKED before
    static task automatic keep_case();
      real volts, scale;
      int r_now, r_next, code;

      cold_start(-19, "cold start at R -19");

      // the ring lowered after calibration so that the band in use needs more than 0.5 V
      r_now = -20;
      find_kept_write(r_now, -1, 0.40, 0.45, r_next, volts);
      if (r_next == 0) return;
      code = int'(dut.band);
      disturbed = 1'b1;
      scale = 0.995 * target(r_next) / dawrim_params::ring_frequency(code, 0.5);
      dawrim_params::ring_scale = scale;
      $display("kept write past the reach: R %0d to %0d in band %0d, %0.3f V by the tables, ring scaled %0.4f",
               r_now, r_next, code, volts, scale);
      reopened = 1'b0;
      watch_reopen = 1'b1;
      write_register(WORD, word(r_next));
      #(2.0 * US);
      if (int'(dut.band) != code || !dut.pfd_rst_n || reopened)
        fail("kept write past the reach: the loop did not keep its band and stay closed");
      wait_status(LOCKED, LOCKED, 2.0 * LOCK_WAIT_US, "kept write past the reach");
      watch_reopen = 1'b0;
      if (!reopened) fail("kept write past the reach: locked without a recovery");
      check_locked(r_next, "kept write past the reach");
      $display("kept write past the reach: LOCKED %0.1f us after the write, band %0d", ($realtime - write_time) / US,
               dut.band);

      // the ring 8% down 0.4 us after a kept write
      r_now = r_next;
      find_kept_write(r_now, r_now > -31 ? -1 : 1, 0.25, 0.45, r_next, volts);
      if (r_next == 0) return;
      reopened = 1'b0;
      watch_reopen = 1'b1;
      write_register(WORD, word(r_next));
      repeat (100) @(posedge REF);
      dawrim_params::ring_scale = 0.92 * scale;
      wait_status(LOCKED, LOCKED, 2.0 * LOCK_WAIT_US, "ring scaled after a kept write");
      watch_reopen = 1'b0;
      if (!reopened) fail("ring scaled after a kept write: locked without a recovery");
      check_locked(r_next, "ring scaled after a kept write");
      $display("ring scaled after a kept write, R %0d to %0d: LOCKED %0.1f us after the write", r_now, r_next,
               ($realtime - write_time) / US);
    endtask

    // RECALIBRATE on the last cycle of a band window, a gain window and a remeasure: the tables
    // afterwards match a clean calibration's within two edges (one count) of a band entry and two
    // counts of a gain entry
    static task automatic recalibrate_case();
      int clean_band [32], clean_gain [32];
      string where;

      cold_start(-31, "cold start at R -31");
      read_tables();
      foreach (clean_band[i]) begin
        clean_band[i] = table_band[i];
        clean_gain[i] = table_gain[i];
      end
      for (int k = 0; k < 3; k++) begin
        disturbed = 1'b1;
        if (k == 0) begin
          where = "band window";
          write_register(CTRL, 16'h0003);
          wait_state(BAND_SCAN, 2.0, "band scan");
          repeat (3) wait_window_end();
        end else if (k == 1) begin
          where = "gain window";
          write_register(CTRL, 16'h0003);
          wait_state(GAIN_SCAN, 300.0, "gain scan");
          repeat (3) wait_window_end();
        end else begin
          where = "remeasure";
          write_register(WORD, word(-19));
          wait_state(REMEASURE, 20.0, "remeasure");
        end
        land_recalibrate(where);
        wait_status(CALIBRATED, 16'h0000, 2.0, {where, ", recalibration"});
        wait_status(CALIBRATED, CALIBRATED, 700.0, {where, ", calibration"});
        read_tables();
        for (int i = 0; i < 32; i++) begin
          if (table_band[i] - clean_band[i] > 2 || clean_band[i] - table_band[i] > 2
              || table_gain[i] - clean_gain[i] > 2 || clean_gain[i] - table_gain[i] > 2)
            fail($sformatf("RECALIBRATE on the last cycle of a %0s: entry %0d reads %0d and %0d, clean %0d and %0d",
                           where, i, table_band[i], table_gain[i], clean_band[i], clean_gain[i]));
        end
        wait_status(LOCKED, LOCKED, LOCK_WAIT_US, {where, ", lock"});
        check_locked(k == 2 ? -19 : -31, {"RECALIBRATE on the last cycle of a ", where});
      end
    endtask

    static task automatic slow_ring_case();
      cold_start(-43, "cold start at R -43");

      // a ring that no band can bring to 4.8 GHz
      forbid_lock = 1'b1;
      disturbed = 1'b1;
      dawrim_params::ring_scale = 0.5;
      write_register(CTRL, 16'h0003);
      wait_status(CALIBRATED, 16'h0000, 2.0, "slow ring, recalibration");
      wait_status(CALIBRATED, CALIBRATED, 700.0, "slow ring, calibration");
      wait_state(HALT, 5.0, "slow ring");
      expect_status(ERROR | LOCKED | BUSY, 16'h0010, "slow ring, ERROR 1");
      if (dut.pfd_rst_n) fail("slow ring: loop closed in HALT");
    endtask

    static task automatic supply_move_case();
      real settled, locked_at;

      cold_start(-19, "cold start at R -19");

      // the supply moves from 0.735 to 0.665 V after calibration, then a full-range word
      disturbed = 1'b1;
      dawrim_params::ring_scale = 0.93;
      relock(-43, LOCK_WAIT_US, "full range on a stale table", settled, locked_at);
      if (settled > 6.0) fail($sformatf("full range on a stale table: within 0.1%% only after %0.2f us", settled));
    endtask

    // K_VCO/N as the logic took it at the band in use: gain entry, shape and scaled target
    static task automatic show_kvn(string name);
      $display("%0s: band %0d, curve %0d, gain entry %0d, shape %0d/256, %0.1f MHz/V as the logic takes it, trim %0d",
               name, dut.band, dut.control.curve, dut.table_gain, dut.table_shape,
               24.414 * real'(dut.table_gain) * real'(dut.table_shape) / real'(dut.scaled_turns), dut.trim);
    endtask

    // pump trim at both ends: the ring's slope set for K_VCO/N of 46.6 and 193 MHz/V as the
    // logic takes it, its secant times the shape of its curve at the predicted control voltage
    // Both lie at the geometric middle of the span that gives TRIM 15 (43.7 to 49.8 MHz/V) and
    // TRIM 0 (181.4 to 205.2 MHz/V), because the logic's own entries move its figure by up to 4%
    // at the low end (a gain entry near 46 counts, and 1.7 bins of shape a band edge).
    static task automatic trim_limits_case();
      real least, miss, low_slope, high_slope;
      int r_best, code, low_curve, high_curve;

      // the word whose target lies nearest the middle tap of a band
      least = 1.0;
      r_best = -19;
      /*verilator unroll_disable*/
      for (int r = -19; r >= -43; r--) begin
        for (int b = 0; b < 32; b++) begin
          miss = dawrim_params::ring_frequency(b, dawrim_params::preset_tap[1]) / target(r) - 1.0;
          if (miss < 0.0) miss = -miss;
          if (miss < least) begin
            least = miss;
            r_best = r;
            code = b;
          end
        end
      end

      // The curve follows the gain table, so the slope is found by a few fixed-point steps.
      low_slope = 1.0;
      high_slope = 1.0;
      repeat (4) begin
        low_slope *= 46.6 / predicted_kvn(code, r_best, low_slope, low_curve);
        high_slope *= 193.0 / predicted_kvn(code, r_best, high_slope, high_curve);
      end
      $display("trim limits at R %0d, band %0d: ring slope %0.3f on curve %0d and %0.3f on curve %0d", r_best, code,
               low_slope, low_curve, high_slope, high_curve);

      dawrim_params::ring_slope = low_slope;
      cold_start(r_best, "low gain");
      show_kvn("low gain");
      if (int'(dut.control.curve) != low_curve)
        fail($sformatf("low gain: curve %0d, not %0d", dut.control.curve, low_curve));
      if (dut.trim != 4'd15) fail($sformatf("low gain: trim %0d, not 15", dut.trim));

      disturbed = 1'b1;
      dawrim_params::ring_slope = high_slope;
      write_register(CTRL, 16'h0003);
      wait_status(CALIBRATED, 16'h0000, 2.0, "high gain, recalibration");
      wait_status(CALIBRATED, CALIBRATED, 700.0, "high gain, calibration");
      wait_status(LOCKED, LOCKED, LOCK_WAIT_US, "high gain, lock");
      check_locked(r_best, "high gain");
      show_kvn("high gain");
      if (int'(dut.control.curve) != high_curve)
        fail($sformatf("high gain: curve %0d, not %0d", dut.control.curve, high_curve));
      if (dut.trim != 4'd0) fail($sformatf("high gain: trim %0d, not 0", dut.trim));
      dawrim_params::ring_slope = 1.0;
    endtask

    // every R from -19 to -43 and back, twice, after a cold start whose calibration windows open
    // at a count phase stepped by +phase=K eighths of a CNTCLK period: every write locks with
    // ERROR 0, the tables stay within a count of the calibration's (two edges of a band entry),
    // and the band in use over the scale is within a count of its own 0.35 V edges
    static task automatic sweep_case();
      int phase, r, code, band_moved, gain_moved, worst_band, worst_gain, changes, last_band;
      int start_band [32], start_gain [32];
      real settled, locked_at, slowest, effective, miss, worst_miss, opened, rise_before, rise_after;
      string name;

      if (!$value$plusargs("phase=%d", phase)) phase = 0;

      // REF stepped late in the cold preset, where the ring sits near its band 0 count
      write_register(WORD, word(-19));
      write_register(CTRL, 16'h0001);
      repeat (160) @(negedge REF);
      ref_shift = real'(phase) * 0.5e12 / dawrim_params::ring_output(0, VCTRL);
      shift_left = 4;
      wait (dut.control.window.running);
      opened = last_ref_rise;
      rise_before = last_cntclk_rise;
      @(posedge dut.CNTCLK);
      rise_after = $realtime;
      $display("sweep: REF stepped %0d/8 of a CNTCLK period, first band window opened %0.3f of a period after a rise",
               phase, (opened - rise_before) / (rise_after - rise_before));
      wait_status(CALIBRATED, CALIBRATED, 700.0, "sweep, calibration");
      wait_status(LOCKED, LOCKED, LOCK_WAIT_US, "sweep, first lock");
      check_locked(-19, "sweep, first lock");
      read_tables();
      foreach (start_band[i]) begin
        start_band[i] = table_band[i];
        start_gain[i] = table_gain[i];
      end

      worst_band = 0;
      worst_gain = 0;
      worst_miss = 0.0;
      slowest = 0.0;
      changes = 0;
      last_band = int'(dut.band);
      /*verilator unroll_disable*/
      for (int i = 0; i < 98; i++) begin
        r = i % 49 <= 24 ? -19 - i % 49 : -67 + i % 49;
        name = $sformatf("sweep write %0d", i);
        relock(r, LOCK_WAIT_US, name, settled, locked_at);
        if (!dut.control.locked)
          $display("%0s: R %0d not locked, ERROR %0d, state %0d, band %0d", name, r, dut.control.error,
                   dut.control.state_code, dut.band);
        if (locked_at > slowest) slowest = locked_at;
        if (int'(dut.band) != last_band) changes++;
        last_band = int'(dut.band);

        // tables against the calibration
        read_tables();
        band_moved = 0;
        gain_moved = 0;
        for (int k = 0; k < 32; k++) begin
          if (table_band[k] - start_band[k] > band_moved || start_band[k] - table_band[k] > band_moved) begin
            band_moved = table_band[k] > start_band[k] ? table_band[k] - start_band[k]
                                                       : start_band[k] - table_band[k];
            code = k;
          end
          if (table_gain[k] - start_gain[k] > gain_moved || start_gain[k] - table_gain[k] > gain_moved)
            gain_moved = table_gain[k] > start_gain[k] ? table_gain[k] - start_gain[k]
                                                       : start_gain[k] - table_gain[k];
        end
        if (band_moved > 2)
          fail($sformatf("%0s: band entry %0d reads %0d edges, %0d at calibration", name, code, table_band[code],
                         start_band[code]));
        if (gain_moved > 1) fail($sformatf("%0s: a gain entry moved %0d counts from calibration", name, gain_moved));
        if (band_moved > worst_band) worst_band = band_moved;
        if (gain_moved > worst_gain) worst_gain = gain_moved;

        // the entry of the band in use as the logic compares it, against the ring
        code = int'(dut.band);
        effective = real'(table_band[code]) * 256.0 * real'(5 - r) / real'(dut.control.scaled_turns);
        miss = effective - band_edges(code);
        if (miss > 2.0 || miss < -2.0)
          fail($sformatf("%0s: band %0d over the scale holds %0.2f edges, the ring gives %0.2f", name, code,
                         effective, band_edges(code)));
        if (miss > worst_miss || -miss > worst_miss) worst_miss = miss < 0.0 ? -miss : miss;
      end
      $display("sweep at phase %0d/8: 98 writes, %0d band changes, LOCKED at most %0.1f us after a write", phase,
               changes, slowest);
      $display("sweep at phase %0d/8: entries moved %0d edges and %0d counts, band in use %0.2f edges off the ring",
               phase, worst_band, worst_gain, worst_miss);
    endtask

    static task automatic report();
      if (windows_checked == 0) fail("no calibration window was checked against CNTCLK");
      $display("%0d windows checked against CNTCLK at %0.1f to %0.1f MHz", windows_checked,
               cntclk_lowest / 1e6, cntclk_highest / 1e6);
      $display("failures = %0d", failures + dawrim_params::assertion_failures);
      $display("loop_gain_checks = %0d", dawrim_params::loop_gain_checks);
      $display("loop_gain_error_pct = %0.3f", 100.0 * dawrim_params::loop_gain_error);
      $finish;
    endtask

  endclass

  // one case a run, the model's own assertions counted with the failures; the sweep's 98 writes
  // take about 10.5 ms
  initial begin
    real limit_us;
    string name;

    if (!$value$plusargs("limit=%f", limit_us))
      limit_us = $value$plusargs("case=%s", name) && name == "sweep" ? 13000.0 : 5000.0;
    #(limit_us * US);
    Steps::fail($sformatf("case still running after %0.0f us", limit_us));
    Steps::report();
  end

  initial begin
    if (!$value$plusargs("case=%s", scenario)) $fatal(1, "dawrim_model_tb: +case= is required");
    reg_we = 1'b0;
    reg_addr = STATUS;
    reg_wdata = '0;
    rst_n = 1'b0;
    #(10.5 * REF_PERIOD + 300.0);
    rst_n = 1'b1;
    repeat (4) @(negedge REF);
    Steps::expect_status(16'hffff, 16'h0000, "STATUS after reset");

    case (scenario)
      "sequence": Steps::sequence_case();
      "unlockable": Steps::unlockable_case();
      "slow_ring": Steps::slow_ring_case();
      "supply_move": Steps::supply_move_case();
      "trim_limits": Steps::trim_limits_case();
      "closings": Steps::closings_case();
      "hold": Steps::hold_case();
      "keep": Steps::keep_case();
      "recalibrate": Steps::recalibrate_case();
      "sweep": Steps::sweep_case();
      default: $fatal(1, "dawrim_model_tb: no case %0s", scenario);
    endcase
    Steps::report();
  end

endmodule

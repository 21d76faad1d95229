`timescale 1ps / 1fs

module ebrm_tb;

  localparam int PERIOD = 400;
  localparam int PERIODS = 4;
  localparam int MAX_EDGES = 4096;

  // The shortest reference period is 4.8 CK cycles (R = -19), so the word
  // protocol's reference cycles are taken as 5 CK cycles, its tightest case.
  localparam int REF = 5;

  logic clk = 1'b0;
  int S = 5;
  logic [6:0] s_word = 7'd5;
  logic [6:0] r_word = 7'd0;
  logic load = 1'b0;
  logic rst_n = 1'b0;
  logic fb;
  logic [6:0] acc;
  logic sel;

  ebrm dut (
    .clk(clk), .clkb(~clk), .s(s_word), .r(r_word), .load(load), .rst_n(rst_n),
    .fb(fb), .acc(acc), .sel(sel)
  );

  always #(PERIOD / 2) clk = ~clk;

  // edge log
  longint edge_time [MAX_EDGES];
  int edge_count = 0;

  always @(posedge fb) begin
    if (edge_count < MAX_EDGES) edge_time[edge_count] = $time;
    edge_count++;
  end

  function automatic int count_between(longint start, longint stop);
    int count = 0;
    for (int i = 0; i < edge_count && i < MAX_EDGES; i++)
      if (edge_time[i] >= start && edge_time[i] < stop) count++;
    return count;
  endfunction

  // outputs every cycle: known from the first edge, idle in reset, ACC in range
  int range_low = -64;
  int range_high = 63;
  bit range_armed = 0;
  bit started = 0;
  int failures = 0;

  always @(posedge clk) started <= 1'b1;

  always @(negedge clk) begin
    if (started) begin
      if ((^{fb, acc, sel}) === 1'bx) begin
        $display("FAIL unknown output fb %b acc %b sel %b at %0t", fb, acc, sel, $time);
        failures++;
      end
      if (!rst_n && (fb !== 1'b0 || acc !== 7'd0)) begin
        $display("FAIL fb %b acc %b in reset at %0t", fb, acc, $time);
        failures++;
      end
    end
    if (range_armed) begin
      if ($signed(acc) < range_low || $signed(acc) > range_high) begin
        $display("FAIL acc %0d outside [%0d, %0d] at %0t", $signed(acc), range_low, range_high, $time);
        failures++;
      end
      if (sel !== acc[6]) begin
        $display("FAIL select %b against acc %b at %0t", sel, acc, $time);
        failures++;
      end
    end
  end

  // release in a low phase; FB stays low for two edges and passes on the third
  longint anchor;

  task automatic release_reset(int r);
    longint released_at, third;

    @(negedge clk);
    edge_count = 0;
    rst_n = 1'b1;
    released_at = $time;
    repeat (3) @(posedge clk);
    third = $time;
    #1;
    if (count_between(released_at, third) != 0 || count_between(third, third + 1) != 1) begin
      $display("FAIL R=%0d: %0d pulses before the third edge after the release, %0d on it", r,
               count_between(released_at, third), count_between(third, third + 1));
      failures++;
    end
    anchor = third;
    range_low = r;
    range_high = S - 1;
    range_armed = 1;
  endtask

  // cold start: word settled, LOAD raised a reference cycle later and held
  // for two reference cycles after the release
  task automatic start(int r);
    rst_n = 1'b0;
    range_armed = 0;
    @(negedge clk);
    s_word = 7'(S);
    r_word = 7'(r);
    repeat (REF) @(negedge clk);
    load = 1'b1;
    repeat (2 * REF) @(negedge clk);
    release_reset(r);
    fork
      begin
        repeat (2 * REF) @(negedge clk);
        load = 1'b0;
      end
    join_none
  endtask

  // a whole LOAD pulse inside the reset, which the retimer must still take in
  task automatic start_loaded_in_reset(int r);
    rst_n = 1'b0;
    range_armed = 0;
    @(negedge clk);
    s_word = 7'(S);
    r_word = 7'(r);
    repeat (REF) @(negedge clk);
    load = 1'b1;
    repeat (2 * REF) @(negedge clk);
    load = 1'b0;
    repeat (2 * REF) @(negedge clk);
    release_reset(r);
  endtask

  // word protocol: change only with LOAD low for two reference cycles,
  // raise LOAD one reference cycle later and hold it for two
  task automatic change_word(int r_new);
    repeat (2 * REF) @(negedge clk);
    r_word = 7'(r_new);
    repeat (REF) @(negedge clk);
    load = 1'b1;
    repeat (2 * REF) @(negedge clk);
    load = 1'b0;
  endtask

  // count, phase and range over PERIODS pattern periods from the first pulse
  task automatic check_pattern(int r);
    int n = S - r;
    longint error, step;
    int index, count;
    int case_failures = failures;

    repeat (PERIODS * n + 1) @(posedge clk);
    #1;

    index = 0;
    step = n * PERIOD;
    for (int i = 0; i < edge_count && i < MAX_EDGES; i++) begin
      if (edge_time[i] < anchor) continue;
      // in units of PERIOD / S, so the ideal times stay integer
      error = S * (edge_time[i] - anchor) - index * step;
      if (error < 0 || error >= S * PERIOD / 2) begin
        $display("FAIL R=%0d edge %0d at %0t: error %0.1f ps", r, i, edge_time[i],
                 real'(error) / S);
        failures++;
      end
      index++;
    end

    for (int k = 0; k < PERIODS * n - n; k++) begin
      count = count_between(anchor + k * PERIOD - PERIOD / 4, anchor + (k + n) * PERIOD - PERIOD / 4);
      if (count != S) begin
        $display("FAIL R=%0d window from cycle %0d: %0d pulses in %0d cycles", r, k, count, n);
        failures++;
      end
    end

    count = count_between(anchor, anchor + (PERIODS * n + 1) * PERIOD);
    if (count != PERIODS * S + 1) begin
      $display("FAIL R=%0d: %0d pulses in %0d periods", r, count, PERIODS);
      failures++;
    end
    if (failures == case_failures)
      $display("S=%0d R=%0d: %0d pulses in %0d cycles, phase error within half a period", S, r,
               count - 1, PERIODS * n);
  endtask

  // a word change takes effect only through LOAD
  task automatic check_reload(int r_old, int r_new);
    int n_old = S - r_old;
    int n_new = S - r_new;
    longint first;
    int count;
    int case_failures = failures;

    start(r_old);
    repeat (4 * REF) @(negedge clk);
    r_word = 7'(r_new);
    @(posedge clk);
    first = $time;
    repeat (2 * n_old) @(posedge clk);
    #1;
    count = count_between(first - PERIOD / 4, first + 2 * n_old * PERIOD - PERIOD / 4);
    if (count != 2 * S) begin
      $display("FAIL reload: word changed without LOAD gave %0d pulses in %0d cycles", count, 2 * n_old);
      failures++;
    end

    range_low = (r_new < r_old) ? r_new : r_old;
    r_word = 7'(r_old);
    change_word(r_new);
    repeat (n_new + n_old) @(posedge clk);
    range_low = r_new;
    @(posedge clk);
    first = $time;
    repeat (2 * n_new) @(posedge clk);
    #1;
    count = count_between(first - PERIOD / 4, first + 2 * n_new * PERIOD - PERIOD / 4);
    if (count != 2 * S) begin
      $display("FAIL reload: R=%0d after LOAD gave %0d pulses in %0d cycles", r_new, count, 2 * n_new);
      failures++;
    end
    if (failures == case_failures)
      $display("reload R=%0d to R=%0d: word held until LOAD, then %0d pulses in %0d cycles", r_old,
               r_new, count, 2 * n_new);
  endtask

  // reset asserted while running: FB idle at once, then a clean release
  task automatic check_reset_while_running(int r);
    int case_failures = failures;

    start(r);
    repeat (3 * REF + 3) @(negedge clk);
    #(PERIOD / 8);
    rst_n = 1'b0;
    range_armed = 0;
    #1;
    if (fb !== 1'b0 || acc !== 7'd0) begin
      $display("FAIL reset while running: fb %b acc %b", fb, acc);
      failures++;
    end
    repeat (REF) @(negedge clk);
    release_reset(r);
    check_pattern(r);
    if (failures == case_failures)
      $display("reset while running at R=%0d: FB idle in reset, pattern restarted", r);
  endtask

  int corner_s [3] = '{1, 4, 7};
  int corner_r [3] = '{-5, -8, -64};

  initial begin
    for (int r = -19; r >= -43; r--) begin
      start(r);
      check_pattern(r);
    end
    check_reload(-19, -43);
    check_reload(-43, -19);
    check_reload(-43, -31);
    check_reset_while_running(-37);

    start_loaded_in_reset(-23);
    check_pattern(-23);

    // the rest of the supported words
    foreach (corner_s[i]) begin
      S = corner_s[i];
      foreach (corner_r[j]) begin
        if (corner_r[j] < -S) begin
          start(corner_r[j]);
          check_pattern(corner_r[j]);
        end
      end
    end

    if (failures != 0) begin
      $display("ebrm_tb: FAIL, %0d failures", failures);
      $fatal(1, "ebrm_tb failed");
    end
    $display("ebrm_tb: PASS, R from -19 to -43 with S = 5, and S from 1 to 7 at the range ends");
    $finish;
  end

endmodule

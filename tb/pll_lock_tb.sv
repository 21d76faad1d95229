`timescale 1ps / 1fs

module pll_lock_tb;

  localparam int WIDTH = 14;
  localparam int WINDOW = 5120;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic [5:0] turns = 6'd24;
  logic [WIDTH-1:0] count_now = '0;
  logic locked, lost;
  logic [WIDTH-1:0] last_count;

  always #2000 clk = ~clk;

  pll_lock #(.WIDTH(WIDTH)) dut (
    .clk(clk), .rst_n(rst_n), .enable(enable), .turns(turns), .count_now(count_now),
    .locked(locked), .lost(lost), .last_count(last_count)
  );

  // CNTCLK count rising by exactly `per_window` over any WINDOW REF cycles
  int per_window = 3072;
  longint phase = 0;
  int windows = 0;
  int losses = 0;

  always @(negedge clk) begin
    phase = phase + per_window;
    count_now = count_now + WIDTH'(phase / WINDOW);
    phase = phase % WINDOW;
    if (dut.window_done) windows++;
  end

  always @(posedge lost) losses++;

  int failures = 0;

  task automatic expect_state(string name, bit want_locked, int want_losses);
    if (locked !== want_locked || losses != want_losses) begin
      $display("FAIL %s: locked %b after %0d windows, %0d losses (expected %b, %0d)", name, locked,
               windows, losses, want_locked, want_losses);
      failures++;
    end else begin
      $display("%s: locked %b, last count %0d", name, locked, last_count);
    end
  endtask

  // Called as a window starts, so the next `count` windows read exactly
  // `reading`; returns as the window after them starts.
  task automatic run_windows(int reading, int count);
    int target;
    per_window = reading;
    target = windows + count;
    do @(negedge clk); while (windows != target);
    @(posedge clk);
    #1;
  endtask

  // loop opened and closed again, then windows at one reading
  task automatic restart(int reading, int count);
    enable = 1'b0;
    per_window = reading;
    @(posedge clk);
    #1;
    enable = 1'b1;
    @(posedge clk);
    #1;
    run_windows(reading, count);
  endtask

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // no count with the loop open
    per_window = 3072;
    repeat (2 * WINDOW + 10) @(posedge clk);
    expect_state("disabled, right count", 0, 0);

    // window bounds, S+|R| = 24, 128 (S+|R|) = 3072
    enable = 1'b1;
    @(posedge clk);
    #1;
    run_windows(3072, 1);
    expect_state("first window, 3072", 1, 0);
    if (last_count != 3072) begin
      $display("FAIL last count %0d, expected 3072", last_count);
      failures++;
    end

    restart(3073, 1);
    expect_state("reading +1", 1, 0);
    restart(3071, 1);
    expect_state("reading -1", 1, 0);
    restart(3074, 3);
    expect_state("reading +2", 0, 0);
    restart(3070, 3);
    expect_state("reading -2", 0, 0);
    restart(3102, 3);
    expect_state("reading +30", 0, 0);

    // lost only after two missed windows in a row
    run_windows(3072, 1);
    expect_state("locked again", 1, 0);
    run_windows(3074, 1);
    expect_state("one missed window", 1, 0);
    run_windows(3072, 1);
    expect_state("good window between misses", 1, 0);
    run_windows(3070, 1);
    expect_state("one missed window again", 1, 0);
    run_windows(3070, 1);
    expect_state("two missed windows", 0, 1);
    run_windows(3070, 2);
    expect_state("still missing", 0, 1);

    // 4.8 GHz, S+|R| = 48
    turns = 6'd48;
    run_windows(6144, 1);
    expect_state("6144 at S+|R| = 48", 1, 1);
    run_windows(6146, 2);
    expect_state("6146 at S+|R| = 48", 0, 2);

    // a 0.12% error at 2.4 GHz reads 3068 or 3069
    turns = 6'd24;
    run_windows(3069, 3);
    expect_state("0.12% low", 0, 2);

    if (failures == 0) $display("pll_lock_tb: PASS");
    else               $display("pll_lock_tb: %0d failures", failures);
    $finish;
  end

endmodule

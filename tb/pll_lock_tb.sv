`timescale 1ps / 1fs

module pll_lock_tb;

  localparam int WIDTH = 14;
  localparam int WINDOW = 5120;

  // set when a planted fault is run: the first failure ends the run
  parameter bit STOP_AT_FAILURE = 1'b0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic restart = 1'b0;
  logic [5:0] turns = 6'd24;
  logic [WIDTH-1:0] count_now = '0;
  logic locked, lost;
  logic [WIDTH-1:0] last_count;

  always #2000 clk = ~clk;

  pll_lock #(.WIDTH(WIDTH)) dut (
    .clk(clk), .rst_n(rst_n), .enable(enable), .restart(restart), .turns(turns), .count_now(count_now),
    .locked(locked), .lost(lost), .last_count(last_count)
  );

  // CNTCLK stream at each REF cycle, in 2^-32 counts: a straight line of
  // `per_cycle`, a phase step whose remainder settles by 2^-`step_shift` a
  // cycle (0: at once), and a triangle of `wander` peak, 7777 cycles period
  localparam longint UNIT = 64'd1 << 32;

  longint cycle = 0, level = 0, per_cycle = 3 * UNIT / 5, step_left = 0, moved, wander = 0, wave;
  int step_shift = 0;

  always @(negedge clk) begin
    cycle++;
    level += per_cycle;
    if (step_left != 0) begin
      moved = step_left >>> step_shift;
      if (moved == 0 || step_shift == 0) moved = step_left;
      level += moved;
      step_left -= moved;
    end
    if (wander != 0) begin
      wave = cycle % 7777;
      wave = (wave < 3889 ? 4 * wave - 7777 : 3 * 7777 - 4 * wave) * wander / 7777;
    end else begin
      wave = 0;
    end
    count_now = WIDTH'((level + wave) >>> 32);
  end

  // `counts` a window from here on, `fraction` the new fractional part of the
  // count if not negative; a step still settling is taken at once
  task automatic set_line(real counts, real fraction);
    level += step_left;
    step_left = 0;
    if (fraction >= 0.0) level = (level & ~longint'(UNIT - 1)) + longint'(fraction * UNIT);
    per_cycle = longint'(counts * UNIT / WINDOW);
  endtask

  task automatic step(real counts, int shift);
    level += step_left;
    step_left = longint'(counts * UNIT);
    step_shift = shift;
  endtask

  int windows = 0, losses = 0, failures = 0;
  bit seen_locked = 1'b0;

  always @(posedge dut.window_done) windows++;
  always @(posedge lost) losses++;
  always @(posedge locked) seen_locked = 1'b1;

  task automatic fail(string text);
    $display("FAIL %s", text);
    failures++;
    if (STOP_AT_FAILURE) begin
      $display("pll_lock_tb: stopped at the first failure");
      $finish;
    end
  endtask

  // returns two cycles after the last window ends, once the detector has
  // taken its count
  task automatic wait_windows(int count);
    int target = windows + count;
    wait (windows >= target);
    repeat (2) @(negedge clk);
  endtask

  // loop opened for a few cycles and closed again
  task automatic close_loop(int open_cycles);
    @(negedge clk);
    enable = 1'b0;
    repeat (open_cycles) @(negedge clk);
    enable = 1'b1;
  endtask

  // a new word: the detector restarted for 40 cycles, as while the word
  // is loaded, and the stream moved by `counts` on the new line
  task automatic write_word(int new_turns, real counts);
    @(negedge clk);
    restart = 1'b1;
    turns = 6'(new_turns);
    set_line(128.0 * new_turns, -1.0);
    step(counts, 8);
    repeat (40) @(negedge clk);
    restart = 1'b0;
  endtask

  // locked at the present line, from a new closing
  task automatic lock_now(string name);
    close_loop(4);
    wait_windows(5);
    if (!locked) fail($sformatf("%s: not locked five windows after closing", name));
  endtask

  // A loop railed off its target, closed at eight phases and again after
  // each loss until 40 windows have run: every closing loses within six
  // windows, none locks
  task automatic railed(int n, real error);
    int mark, prior, total = 0;
    turns = 6'(n);
    seen_locked = 1'b0;
    for (int p = 0; p < 8; p++) begin
      @(negedge clk);
      enable = 1'b0;
      set_line(128.0 * n * (1.0 + error), (p + 0.5) / 8.0);
      @(negedge clk);
      enable = 1'b1;
      mark = windows;
      prior = losses;
      wait (losses != prior || windows >= mark + 6);
      repeat (2) @(negedge clk);
      if (losses == prior) fail($sformatf("railed %0.3f%% at S+|R| = %0d, phase %0d/8: not lost", error * 100.0, n, p));
      total += windows - mark;
    end
    while (total < 40) begin
      mark = windows;
      prior = losses;
      close_loop(800);
      wait (losses != prior || windows >= mark + 6);
      repeat (2) @(negedge clk);
      if (losses == prior) fail($sformatf("railed %0.3f%% at S+|R| = %0d: not lost after a closing", error * 100.0, n));
      total += windows - mark;
    end
    if (seen_locked) fail($sformatf("railed %0.3f%% at S+|R| = %0d: declared locked", error * 100.0, n));
    else $display("railed %0.3f%% at S+|R| = %0d: %0d windows from 8 phases, every closing lost, never locked",
                  error * 100.0, n, total);
  endtask

  int mark, prior, expected, declared, good, remaining, value;
  real size;

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // nothing counted with the loop open
    repeat (2 * WINDOW + 10) @(negedge clk);
    if (windows != 0 || seen_locked) fail("windows counted with the loop open");

    // Two counts out and back within two windows, as a transient without a
    // slip, keeps lock; a third count, or a window three out, loses it.
    turns = 6'd48;
    set_line(6144.0, 0.5);
    lock_now("excursion");
    prior = losses;
    repeat (WINDOW / 2) @(negedge clk);
    step(2.0, 0);
    wait_windows(1);
    step(-2.0, 0);
    wait_windows(2);
    if (!locked || losses != prior) fail("two counts out and back lost lock");

    step(2.0, 0);
    wait_windows(1);
    step(1.0, 0);
    wait_windows(1);
    if (locked || losses != prior + 1) fail("sum at three counts, no window over two: lock held");

    lock_now("window three out");
    prior = losses;
    repeat (WINDOW / 2) @(negedge clk);
    step(3.0, 0);
    wait_windows(1);
    if (locked || losses != prior + 1) fail("one window three counts out: lock held");

    lock_now("window three back");
    prior = losses;
    repeat (WINDOW / 2) @(negedge clk);
    step(2.0, 0);
    wait_windows(1);
    step(-3.0, 0);
    wait_windows(1);
    if (locked || losses != prior + 1) fail("sum at -1 after a window three counts back: lock held");

    // COUNT holds the last lock window with the loop open
    value = last_count;
    @(negedge clk);
    enable = 1'b0;
    repeat (WINDOW + 10) @(negedge clk);
    if (last_count != value || locked) fail("COUNT or LOCKED moved with the loop open");
    if (value != 6141) fail($sformatf("COUNT reads %0d for a window three counts back", value));

    // a railed loop at 2.4 GHz, 0.6 counts a window fast
    railed(24, 0.0002);

    // Phase-locked closings at 4.8 GHz that settle up to 0.9 REF period
    // (1.08 counts) off: the first window holds the acquisition and is not
    // summed, so lock comes with the fourth summed window.
    turns = 6'd48;
    good = 0;
    for (int p = 0; p < 16; p++) begin
      size = 1.08 * ((p % 4) - 1.5) / 1.5;
      @(negedge clk);
      enable = 1'b0;
      set_line(6144.0, (p + 0.5) / 16.0);
      step(size, 8);
      @(negedge clk);
      enable = 1'b1;
      mark = windows;
      prior = losses;
      wait (locked || windows >= mark + 7);
      declared = windows - mark;
      if (declared != 5 || losses != prior)
        fail($sformatf("closing %0.2f counts off at phase %0d/16: locked %b after %0d windows, %0d losses",
                       size, p, locked, declared, losses - prior));
      else good++;
    end
    $display("closings up to 1.08 counts off at 16 phases: %0d locked at the fourth summed window", good);

    // New words at eight places in the window: the window that holds the
    // word and any that ends within 1280 cycles of it are not summed.
    good = 0;
    for (int i = 0; i < 8; i++) begin
      remaining = i == 0 ? 300 : i == 1 ? 1000 : i == 2 ? 1200 : i == 3 ? 1400 : 900 * i - 1600;
      wait (dut.window.running && dut.window.remaining == 13'(remaining + 40));
      @(negedge clk);
      mark = windows;
      prior = losses;
      write_word(i % 2 == 0 ? 47 : 48, i % 3 == 0 ? -2.7 : 2.7);
      if (locked) fail("LOCKED held through a new word");
      expected = remaining >= 1280 ? 5 : 6;
      wait (locked || windows >= mark + 8);
      declared = windows - mark;
      if (declared != expected || losses != prior)
        fail($sformatf("word %0d cycles before a boundary: locked %b after %0d windows, %0d expected, %0d losses",
                       remaining, locked, declared, expected, losses - prior));
      else good++;
    end
    $display("words at 8 places in the window: %0d locked at the fourth summed window", good);

    // a locked loop whose phase wanders by 0.45 counts holds for 100 windows
    turns = 6'd48;
    set_line(6144.0, 0.5);
    lock_now("wander");
    wander = longint'(0.45 * UNIT);
    prior = losses;
    mark = windows;
    wait (!locked || windows >= mark + 100);
    if (!locked || losses != prior) fail("LOCKED not held over 100 windows with the phase wandering");
    else $display("phase wandering 0.45 counts: LOCKED held over 100 windows, COUNT %0d", last_count);
    wander = 0;

    // the other railed loops
    railed(24, -0.0002);
    railed(48, 0.0001);
    railed(48, -0.0001);
    railed(24, 0.0004);
    railed(24, -0.0004);

    if (failures == 0) $display("pll_lock_tb: PASS");
    else               $display("pll_lock_tb: %0d failures", failures);
    $finish;
  end

endmodule

`timescale 1ps / 1fs

module pll_pick_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic check = 1'b0;
  logic [4:0] present = '0;
  logic [5:0] turns = 6'd24;
  logic [4:0] read_index, band;
  logic [9:0] band_count, gain;
  logic busy, done, out_of_reach, keep;
  logic [1:0] tap;

  logic [9:0] band_table [32];
  logic [9:0] gain_table [32];

  always #2000 clk = ~clk;

  assign band_count = band_table[read_index];
  assign gain       = gain_table[read_index];

  pll_pick dut (
    .clk(clk), .rst_n(rst_n), .start(start), .check(check), .present(present), .turns(turns),
    .read_index(read_index), .band_count(band_count), .gain(gain), .busy(busy), .done(done), .band(band),
    .tap(tap), .out_of_reach(out_of_reach), .keep(keep)
  );

  // Ring of 32 bands, 5.2% apart from `slowest` GHz at 0.35 V, K_VCO/f of
  // `slope` per volt; `order` places band k at code k (0), 31 - k (1) or a
  // scrambled code (2). Entries are counts: 16 f/f_ref over 256 cycles and
  // 128 f/f_ref over 2048 cycles at 0.25 and 0.45 V.
  task automatic fill(real slowest, real slope, int order);
    int code;
    real f;
    for (int k = 0; k < 32; k++) begin
      code = order == 0 ? k : order == 1 ? 31 - k : (k * 13 + 7) % 32;
      f = slowest * 1.052 ** k;
      band_table[code] = 10'(int'($floor(16.0 * f / 0.25)));
      gain_table[code] = 10'(int'($floor(128.0 * f * (1.0 + 0.1 * slope) / 0.25))
                           - int'($floor(128.0 * f * (1.0 - 0.1 * slope) / 0.25)));
    end
  endtask

  int failures = 0;
  int picks = 0, refusals = 0;
  int taps [3] = '{0, 0, 0};

  // reference: the first code of least |5 count - 32 (S+|R|)|, and the
  // control voltage that its gain predicts
  task automatic search(int n, string name);
    int miss, best_miss, best;
    real offset;
    bit want_reach;
    logic [1:0] want_tap;

    @(negedge clk);
    turns = 6'(n);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (!done) @(negedge clk);

    best = 0;
    best_miss = 1 << 30;
    for (int b = 0; b < 32; b++) begin
      miss = 5 * band_table[b] - 32 * n;
      if (miss < 0) miss = -miss;
      if (miss < best_miss) begin
        best_miss = miss;
        best = b;
      end
    end
    offset = gain_table[best] == 0 ? 1e9 :
             0.2 * (256.0 * n / 5.0 - 8.0 * band_table[best]) / gain_table[best];
    want_reach = offset >= -0.12 && offset <= 0.15;
    want_tap = offset > 0.05 ? 2'd2 : offset < -0.05 ? 2'd0 : 2'd1;

    if (band != 5'(best) || out_of_reach != !want_reach || (want_reach && tap != want_tap)) begin
      $display("FAIL %s, S+|R| = %0d: band %0d tap %0d refused %b, expected %0d %0d %b (%0.4f V)",
               name, n, band, tap, out_of_reach, best, want_tap, !want_reach, offset);
      failures++;
    end
    if (want_reach) begin
      picks++;
      taps[want_tap]++;
    end
    else            refusals++;
  endtask

  // Present band alone, entries placed in code 5, against the voltage that
  // the secant predicts, in reals: kept from 0.245 to 0.48 V and reached from
  // 0.23 to 0.5 V, where the fitted tuning curves put 0.23 to 0.47 V and 0.2
  // to 0.5 V
  int kept = 0, moved = 0, outside = 0;

  task automatic hold(int n, int count, int step, bit show, string name);
    real volts;
    bit want_keep, want_reach;
    logic [1:0] want_tap;

    band_table[5] = 10'(count);
    gain_table[5] = 10'(step);
    @(negedge clk);
    turns = 6'(n);
    present = 5'd5;
    check = 1'b1;
    @(negedge clk);
    check = 1'b0;
    while (!done) @(negedge clk);

    volts = 0.35 + (1024.0 * n - 160.0 * count) / (100.0 * step);
    want_keep = volts >= 0.245 - 1e-9 && volts <= 0.48 + 1e-9;
    want_reach = volts >= 0.23 - 1e-9 && volts <= 0.5 + 1e-9;
    want_tap = volts > 0.4 + 1e-9 ? 2'd2 : volts < 0.3 - 1e-9 ? 2'd0 : 2'd1;
    if (band != 5'd5 || keep != want_keep || out_of_reach != !want_reach || (want_reach && tap != want_tap)) begin
      $display("FAIL %s, S+|R| = %0d, count %0d, gain %0d (%0.4f V): band %0d keep %b refused %b tap %0d", name,
               n, count, step, volts, band, keep, out_of_reach, tap);
      failures++;
    end else if (show) begin
      $display("%s: S+|R| = %0d, count %0d, gain %0d, %0.4f V: keep %b, in reach %b", name, n, count, step, volts,
               keep, !out_of_reach);
    end
    if (want_keep)       kept++;
    else if (want_reach) moved++;
    else                 outside++;
  endtask

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    for (int order = 0; order < 3; order++) begin
      fill(1.2, 0.4, order);
      for (int n = 24; n <= 48; n++) search(n, order == 0 ? "rising codes" : order == 1 ? "falling codes" : "scrambled codes");
    end
    $display("every order: %0d picks at taps 0.25, 0.35 and 0.45 V: %0d, %0d, %0d", picks, taps[0],
             taps[1], taps[2]);
    if (taps[0] == 0 || taps[1] == 0 || taps[2] == 0) begin
      $display("FAIL a preset tap never chosen");
      failures++;
    end

    // no band reaches: ring too slow, then too fast
    fill(0.5, 0.4, 0);
    search(48, "ring too slow");
    fill(3.0, 0.4, 1);
    search(24, "ring too fast");

    // a band with no gain is refused unless it sits on the target
    fill(1.2, 0.4, 0);
    for (int b = 0; b < 32; b++) gain_table[b] = '0;
    search(36, "no gain");
    band_table[20] = 10'(32 * 36 / 5);
    search(36, "no gain, count off by a fraction");

    // ties go to the first code searched
    fill(1.2, 0.4, 0);
    band_table[3] = 10'd154;
    band_table[9] = 10'd154;
    search(24, "tie");

    // keep test of the present band at the edges of its window, then over
    // realistic gains
    fill(1.2, 0.4, 0);
    hold(30, 250, 876, 1'b1, "0.2441 V");
    hold(30, 250, 884, 1'b1, "0.2450 V");
    hold(30, 116, 940, 1'b1, "0.4794 V");
    hold(30, 116, 930, 1'b1, "0.4808 V");
    hold(30, 116, 830, 1'b1, "0.4965 V, in the band's reach");
    hold(30, 250, 800, 1'b1, "0.2340 V, in the band's reach");
    hold(30, 250, 760, 1'b1, "0.2279 V, out of reach");
    hold(30, 116, 100, 1'b1, "far above");
    for (int g = 0; g < 4; g++)
      for (int n = 24; n <= 48; n++)
        for (int count = 32 * n / 5 - 40; count <= 32 * n / 5 + 40; count++)
          hold(n, count, g == 0 ? 97 : g == 1 ? 123 : g == 2 ? 180 : 241, 1'b0, "sweep");
    $display("keep test: %0d kept, %0d changing band, %0d out of reach", kept, moved, outside);
    if (kept == 0 || moved == 0 || outside == 0) begin
      $display("FAIL the keep sweep missed a case");
      failures++;
    end

    $display("refused: %0d", refusals);
    if (picks == 0 || refusals < 4) begin
      $display("FAIL picks %0d, refusals %0d", picks, refusals);
      failures++;
    end
    if (failures == 0) $display("pll_pick_tb: PASS");
    else               $display("pll_pick_tb: %0d failures", failures);
    $finish;
  end

endmodule

`timescale 1ps / 1fs

module pll_pick_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic check = 1'b0;
  logic [4:0] present = '0;
  logic [15:0] scaled_turns = 16'(24 * 256);
  logic [1:0] curve = '0;
  logic [4:0] read_index, band;
  logic [10:0] band_count;
  logic [9:0] gain;
  logic busy, done, out_of_reach, keep;
  logic [1:0] tap;

  logic [10:0] band_table [32];
  logic [9:0] gain_table [32];

  always #2000 clk = ~clk;

  assign band_count = band_table[read_index];
  assign gain       = gain_table[read_index];

  pll_pick dut (
    .clk(clk), .rst_n(rst_n), .start(start), .check(check), .present(present), .scaled_turns(scaled_turns),
    .curve(curve), .read_index(read_index), .band_count(band_count), .gain(gain), .busy(busy), .done(done),
    .band(band), .tap(tap), .out_of_reach(out_of_reach), .keep(keep)
  );

  // Ring of 32 bands, 5.2% apart from `slowest` GHz at 0.35 V, K_VCO/f of
  // `slope` per volt; `order` places band k at code k (0), 31 - k (1) or a
  // scrambled code (2). Band entries are CNTCLK edges, 32 f/f_ref over 256
  // cycles, and gain entries whole counts, 128 f/f_ref over 2048 cycles at
  // 0.25 and 0.45 V.
  task automatic fill(real slowest, real slope, int order);
    int code;
    real f;
    for (int k = 0; k < 32; k++) begin
      code = order == 0 ? k : order == 1 ? 31 - k : (k * 13 + 7) % 32;
      f = slowest * 1.052 ** k;
      band_table[code] = 11'(int'($floor(32.0 * f / 0.25)));
      gain_table[code] = 10'(int'($floor(128.0 * f * (1.0 + 0.1 * slope) / 0.25))
                           - int'($floor(128.0 * f * (1.0 - 0.1 * slope) / 0.25)));
    end
  endtask

  // S+|R| in 1/256 over a scale (calibrated entry over new count)
  localparam int SCALES = 3;
  real scale [SCALES] = '{1.0, 0.9137, 1.0861};

  function automatic int scaled(int n, int s);
    return int'(256.0 * n * scale[s]);
  endfunction

  // control voltage that the secant predicts from the entries
  function automatic real predicted(int turns_scaled, int edges, int step);
    return 0.35 + (0.04 * turns_scaled - 0.8 * edges) / step;
  endfunction

  int failures = 0;
  int picks = 0, refusals = 0;
  int taps [3] = '{0, 0, 0};

  task automatic fail(string text);
    if (failures < 40) $display("FAIL %s", text);
    failures++;
  endtask

  // reference: the first code of least |20 edges - 256 (S+|R|)|, and the
  // control voltage that its gain predicts
  task automatic search(int turns_scaled, string name);
    int miss, best_miss, best;
    real volts;
    bit want_reach;
    logic [1:0] want_tap;

    @(negedge clk);
    scaled_turns = 16'(turns_scaled);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (!done) @(negedge clk);

    best = 0;
    best_miss = 1 << 30;
    for (int b = 0; b < 32; b++) begin
      miss = 20 * band_table[b] - turns_scaled;
      if (miss < 0) miss = -miss;
      if (miss < best_miss) begin
        best_miss = miss;
        best = b;
      end
    end
    if (gain_table[best] == 0) begin
      want_reach = best_miss == 0;
      volts = 0.35;
    end else begin
      volts = predicted(turns_scaled, band_table[best], gain_table[best]);
      want_reach = volts >= 0.23 - 1e-9 && volts <= 0.5 + 1e-9;
    end
    want_tap = volts > 0.4 + 1e-9 ? 2'd2 : volts < 0.3 - 1e-9 ? 2'd0 : 2'd1;

    if (band != 5'(best) || out_of_reach != !want_reach || (want_reach && tap != want_tap))
      fail($sformatf("%s, S+|R| = %0.4f: band %0d tap %0d refused %b, expected %0d %0d %b (%0.4f V)", name,
                     turns_scaled / 256.0, band, tap, out_of_reach, best, want_tap, !want_reach, volts));
    if (want_reach) begin
      picks++;
      taps[want_tap]++;
    end
    else            refusals++;
  endtask

  // Present band alone, entries placed in code 5, against the voltage that
  // the secant predicts, in reals: kept within the curve's own window, 5 mV
  // bins from the middle tap, and reached from 0.23 to 0.5 V
  int kept [3] = '{0, 0, 0};
  int moved = 0, outside = 0;

  task automatic hold(int c, int turns_scaled, int edges, int step, bit show, string name);
    real volts, keep_from, keep_to;
    bit want_keep, want_reach;
    logic [1:0] want_tap;

    band_table[5] = 11'(edges);
    gain_table[5] = 10'(step);
    @(negedge clk);
    scaled_turns = 16'(turns_scaled);
    curve = 2'(c);
    present = 5'd5;
    check = 1'b1;
    @(negedge clk);
    check = 1'b0;
    while (!done) @(negedge clk);

    volts = predicted(turns_scaled, edges, step);
    keep_from = 0.35 + 0.005 * pll_shape::keep_low(2'(c));
    keep_to = 0.35 + 0.005 * pll_shape::keep_high(2'(c));
    want_keep = volts >= keep_from - 1e-9 && volts <= keep_to + 1e-9;
    want_reach = volts >= 0.23 - 1e-9 && volts <= 0.5 + 1e-9;
    want_tap = volts > 0.4 + 1e-9 ? 2'd2 : volts < 0.3 - 1e-9 ? 2'd0 : 2'd1;
    if (band != 5'd5 || keep != want_keep || out_of_reach != !want_reach || (want_reach && tap != want_tap))
      fail($sformatf("%s, curve %0d, S+|R| = %0.4f, %0d edges, gain %0d (%0.4f V): band %0d keep %b refused %b tap %0d",
                     name, c, turns_scaled / 256.0, edges, step, volts, band, keep, out_of_reach, tap));
    else if (show)
      $display("%0.4f V, %s: curve %0d, S+|R| = %0.4f, %0d edges, gain %0d: keep %b, in reach %b, tap %0d", volts,
               name, c, turns_scaled / 256.0, edges, step, keep, !out_of_reach, tap);
    if (want_keep)       kept[c]++;
    else if (want_reach) moved++;
    else                 outside++;
  endtask

  // A bound in 5 mV bins of the prediction, met exactly from inside and
  // missed by 1/256 of a turn from outside. 383 edges and a gain of 120
  // are a band near 3 GHz at 0.4 per volt, so S+|R| lies near 30 at a
  // scale a little below one.
  localparam int EDGE_COUNT = 383;
  localparam int EDGE_GAIN = 120;

  task automatic bound(int c, int bin, int outward, string name);
    int turns_scaled = 20 * EDGE_COUNT + EDGE_GAIN * bin / 8;
    hold(c, turns_scaled, EDGE_COUNT, EDGE_GAIN, 1'b1, {name, ", inside"});
    hold(c, turns_scaled + outward, EDGE_COUNT, EDGE_GAIN, 1'b1, {name, ", outside"});
  endtask

  string order_name;

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    for (int order = 0; order < 3; order++) begin
      fill(1.2, 0.4, order);
      order_name = order == 0 ? "rising codes" : order == 1 ? "falling codes" : "scrambled codes";
      for (int s = 0; s < SCALES; s++)
        for (int n = 24; n <= 48; n++) search(scaled(n, s), order_name);
    end
    $display("every order and scale: %0d picks at taps 0.25, 0.35 and 0.45 V: %0d, %0d, %0d", picks, taps[0],
             taps[1], taps[2]);
    if (taps[0] == 0 || taps[1] == 0 || taps[2] == 0) fail("a preset tap never chosen");

    // no band reaches: ring too slow, then too fast
    fill(0.5, 0.4, 0);
    search(48 * 256, "ring too slow");
    fill(3.0, 0.4, 1);
    search(24 * 256, "ring too fast");

    // a band with no gain is refused unless it sits on the target
    fill(1.2, 0.4, 0);
    for (int b = 0; b < 32; b++) gain_table[b] = '0;
    search(36 * 256, "no gain");
    band_table[20] = 11'(64 * 36 / 5);
    search(36 * 256, "no gain, edges off by a fraction");
    band_table[20] = 11'(64 * 35 / 5);
    search(35 * 256, "no gain, on the target");

    // ties go to the first code searched
    fill(1.2, 0.4, 0);
    band_table[3] = 11'd308;
    band_table[9] = 11'd308;
    search(24 * 256, "tie");

    // keep test of the present band at the edges of each curve's window,
    // the reach and the taps, then over realistic gains
    fill(1.2, 0.4, 0);
    for (int c = 0; c < 3; c++) begin
      bound(c, pll_shape::keep_low(2'(c)), -1, "keep low");
      bound(c, pll_shape::keep_high(2'(c)), 1, "keep high");
    end
    bound(1, -24, -1, "reach low");
    bound(1, 30, 1, "reach high");
    bound(1, -10, -1, "tap 0.30 V");
    bound(1, 10, 1, "tap 0.40 V");
    hold(1, 30 * 256, 116 * 2, 100, 1'b1, "far above");
    for (int c = 0; c < 3; c++)
      for (int g = 0; g < 4; g++)
        for (int n = 24; n <= 48; n++)
          for (int edges = 64 * n / 5 - 80; edges <= 64 * n / 5 + 80; edges++)
            hold(c, scaled(n, (g + c) % SCALES), edges, g == 0 ? 97 : g == 1 ? 123 : g == 2 ? 180 : 241, 1'b0,
                 "sweep");
    $display("keep test: %0d, %0d and %0d kept on curves 0, 1 and 2, %0d changing band, %0d out of reach", kept[0],
             kept[1], kept[2], moved, outside);
    if (kept[0] == 0 || kept[1] == 0 || kept[2] == 0 || moved == 0 || outside == 0)
      fail("the keep sweep missed a case");

    $display("refused: %0d", refusals);
    if (picks == 0 || refusals < 4) fail($sformatf("picks %0d, refusals %0d", picks, refusals));
    if (failures == 0) $display("pll_pick_tb: PASS");
    else               $display("pll_pick_tb: %0d failures", failures);
    $finish;
  end

endmodule

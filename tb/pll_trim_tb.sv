`timescale 1ps / 1fs

module pll_trim_tb;

  parameter int KVN = 100;
  localparam real TOLERANCE = 0.08;
  // the bounds are whole numbers, good to 0.03%
  localparam real SLACK = 1e-3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [9:0] gain = '0;
  logic [10:0] band_count = '0;
  logic [15:0] scaled_turns = 16'(24 * 256);
  logic [1:0] curve = '0;
  logic done, out_of_range;
  logic [3:0] code;

  always #2000 clk = ~clk;

  pll_trim #(.KVN_NOMINAL(KVN), .TOLERANCE_PCT(8)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .gain(gain), .band_count(band_count),
    .scaled_turns(scaled_turns), .curve(curve), .done(done), .code(code), .out_of_range(out_of_range)
  );

  function automatic longint floor_div(longint a, longint b);
    longint q = a / b;
    return (a % b != 0 && a < 0) ? q - 1 : q;
  endfunction

  // predicted offset from the middle tap in 5 mV bins, rounded, within the table
  function automatic int bin_of(int step, int turns_scaled, int edges);
    longint doubled = 2048 * longint'(turns_scaled) - 40960 * longint'(edges);
    longint position;
    if (step == 0) return doubled >= 0 ? pll_shape::HIGH_BIN : pll_shape::LOW_BIN;
    position = floor_div(doubled + 128 * step, 256 * step);
    return position < pll_shape::LOW_BIN ? pll_shape::LOW_BIN
         : position > pll_shape::HIGH_BIN ? pll_shape::HIGH_BIN : int'(position);
  endfunction

  // pump factor of a code, and K_VCO/N in MHz/V from the gain-table step
  // with S+|R| in 1/256
  function automatic real factor(int c);
    return 2.0 ** ((2.0 * c - 15.0) / 15.0);
  endfunction

  function automatic real kvn(int step, int turns_scaled);
    return step * 250.0 / (128.0 * 0.2) * 5.0 / 2.0 * 256.0 / turns_scaled;
  endfunction

  function automatic real log_error(int c, real k);
    real x = $ln(factor(c) * k / KVN);
    return x < 0 ? -x : x;
  endfunction

  int failures = 0;

  task automatic fail(string text);
    if (failures < 40) $display("FAIL %s", text);
    failures++;
  endtask

  // whole turns and targets over a scale (calibrated entry over new count)
  localparam int SCALES = 3;
  real scale [SCALES] = '{1.0, 0.9137, 1.0861};

  int step, edges, turns_scaled, expected_bin;
  int in_range = 0, high = 0, low = 0;
  int by_curve [3] = '{0, 0, 0};
  bit used [16];
  logic [8:0] expected_shape;
  real k, product, best;
  real top_accepted = 0.0, bottom_refused = 1e9, bottom_accepted = 1e9, top_refused = 0.0;
  bit reachable;

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // every curve; each gain with the target at the band's middle-tap edge
    // count and at a count up to 80 edges away, so that every bin is met
    for (int c = 0; c < 3; c++) begin
      for (int n = 24; n <= 48; n += 4) begin
        turns_scaled = int'(256.0 * n * scale[(n / 4 + c) % SCALES]);
        for (int trial = 0; trial < 2048; trial++) begin
          step = trial / 2;
          // every fourth gain past 640, to keep the run short
          if (step > 640 && step % 4 != 3) continue;
          edges = (turns_scaled + 10) / 20 + (trial % 2 == 0 ? 0 : (step * 7) % 161 - 80);

          @(negedge clk);
          gain = 10'(step);
          band_count = 11'(edges);
          scaled_turns = 16'(turns_scaled);
          curve = 2'(c);
          expected_bin = bin_of(step, turns_scaled, edges);
          expected_shape = pll_shape::shape(2'(c), 7'(expected_bin));
          start = 1'b1;
          @(negedge clk);
          start = 1'b0;
          while (!done) @(negedge clk);

          if (int'(dut.bin) != expected_bin)
            fail($sformatf("gain %0d, S+|R| %0.4f, %0d edges: bin %0d, expected %0d", step, turns_scaled / 256.0,
                           edges, dut.bin, expected_bin));

          // the secant taken times the curve's shape at the predicted voltage
          k = kvn(step, turns_scaled) * expected_shape / 256.0;
          reachable = k * 0.5 <= KVN * (1.0 + TOLERANCE) * (1.0 - SLACK)
                   && k * 2.0 >= KVN * (1.0 - TOLERANCE) * (1.0 + SLACK);
          if (out_of_range) begin
            if (reachable)
              fail($sformatf("curve %0d, gain %0d, S+|R| %0.4f, %0.2f MHz/V refused", c, step,
                             turns_scaled / 256.0, k));
            if (k > KVN) begin
              high++;
              if (k < bottom_refused) bottom_refused = k;
            end else begin
              low++;
              if (k > top_refused) top_refused = k;
            end
          end else begin
            in_range++;
            by_curve[c]++;
            product = factor(code) * k / KVN;
            best = log_error(code, k);
            for (int other = 0; other < 16; other++)
              if (log_error(other, k) < best - SLACK)
                fail($sformatf("curve %0d, S+|R| %0.4f, %0.2f MHz/V: code %0d, code %0d is nearer", c,
                               turns_scaled / 256.0, k, code, other));
            if (product < (1.0 - TOLERANCE) * (1.0 - SLACK) || product > (1.0 + TOLERANCE) * (1.0 + SLACK))
              fail($sformatf("curve %0d, %0.2f MHz/V: code %0d gives %0.3f of nominal", c, k, code, product));
            used[code] = 1'b1;
            if (k > top_accepted) top_accepted = k;
            if (k < bottom_accepted) bottom_accepted = k;
          end
        end
      end
    end

    $display("KVN %0d MHz/V: %0d settings in range (curves 0, 1, 2: %0d, %0d, %0d), %0d above, %0d below", KVN,
             in_range, by_curve[0], by_curve[1], by_curve[2], high, low);
    $display("accepted %0.2f to %0.2f MHz/V, refused below %0.2f and above %0.2f MHz/V",
             bottom_accepted, top_accepted, top_refused, bottom_refused);
    for (int c = 0; c < 16; c++)
      if (!used[c]) fail($sformatf("code %0d never chosen", c));
    if (high == 0 || low == 0) fail("the sweep did not leave the trim range at both ends");
    if (failures == 0) $display("pll_trim_tb: PASS");
    else               $display("pll_trim_tb: %0d failures", failures);
    $finish;
  end

endmodule

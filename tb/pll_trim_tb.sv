`timescale 1ps / 1fs

module pll_trim_tb;

  parameter int KVN = 100;
  localparam real TOLERANCE = 0.08;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [9:0] gain = '0;
  logic [9:0] band_count = '0;
  logic [5:0] turns = 6'd24;
  logic done, out_of_range;
  logic [3:0] code;
  logic signed [5:0] expected_bin = '0;
  logic [8:0] expected_shape;

  always #2000 clk = ~clk;

  pll_trim #(.KVN_NOMINAL(KVN), .TOLERANCE_PCT(8)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .gain(gain), .band_count(band_count), .turns(turns),
    .done(done), .code(code), .out_of_range(out_of_range)
  );

  pll_shape curve (.bin(expected_bin), .shape(expected_shape));

  // predicted offset from the middle tap in hundredths of a tap step, rounded, within the table
  function automatic int bin_of(int step, int n, int count);
    real offset;
    int position;

    offset = 1024.0 * n - 160.0 * count;
    if (step == 0) return offset >= 0.0 ? 15 : -12;
    position = $rtoi($floor(offset / step + 0.5));
    return position < -12 ? -12 : position > 15 ? 15 : position;
  endfunction

  // pump factor of a code, and K_VCO/N in MHz/V from the gain-table step
  function automatic real factor(int c);
    return 2.0 ** ((2.0 * c - 15.0) / 15.0);
  endfunction

  function automatic real kvn(int step, int n);
    return step * 250.0 / (128.0 * 0.2) * 5.0 / (2.0 * n);
  endfunction

  function automatic real log_error(int c, real k);
    real x = $ln(factor(c) * k / KVN);
    return x < 0 ? -x : x;
  endfunction

  int step, count;
  int failures = 0;
  int in_range = 0, high = 0, low = 0;
  bit used [16];
  real k, product, best;
  real top_accepted = 0.0, bottom_refused = 1e9, bottom_accepted = 1e9, top_refused = 0.0;
  bit reachable;

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // each gain with the target at the band's middle-tap count and at a count up to
    // 40 away, so that every bin is met
    for (int n = 24; n <= 48; n += 4) begin
      for (int trial = 0; trial < 2048; trial++) begin
        step = trial / 2;
        count = (32 * n + 2) / 5 + (trial % 2 == 0 ? 0 : (step * 7) % 81 - 40);

        @(negedge clk);
        gain = 10'(step);
        band_count = 10'(count);
        turns = 6'(n);
        expected_bin = 6'(bin_of(step, n, count));
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!done) @(negedge clk);

        // the secant taken times the shape at the predicted voltage
        k = kvn(step, n) * expected_shape / 256.0;
        reachable = k * 0.5 <= KVN * (1.0 + TOLERANCE) && k * 2.0 >= KVN * (1.0 - TOLERANCE);
        if (out_of_range) begin
          if (reachable) begin
            $display("FAIL gain %0d, S+|R| %0d, %0.2f MHz/V refused", step, n, k);
            failures++;
          end
          if (k > KVN) begin
            high++;
            if (k < bottom_refused) bottom_refused = k;
          end else begin
            low++;
            if (k > top_refused) top_refused = k;
          end
        end else begin
          in_range++;
          product = factor(code) * k / KVN;
          best = log_error(code, k);
          for (int c = 0; c < 16; c++)
            if (log_error(c, k) < best - 1e-3) begin
              $display("FAIL %0.2f MHz/V: code %0d, code %0d is nearer", k, code, c);
              failures++;
            end
          if (product < 1.0 - TOLERANCE || product > 1.0 + TOLERANCE) begin
            $display("FAIL %0.2f MHz/V: code %0d gives %0.3f of nominal", k, code, product);
            failures++;
          end
          used[code] = 1'b1;
          if (k > top_accepted) top_accepted = k;
          if (k < bottom_accepted) bottom_accepted = k;
        end
      end
    end

    $display("KVN %0d MHz/V: %0d settings in range, %0d above, %0d below", KVN, in_range, high, low);
    $display("accepted %0.2f to %0.2f MHz/V, refused below %0.2f and above %0.2f MHz/V",
             bottom_accepted, top_accepted, top_refused, bottom_refused);
    for (int c = 0; c < 16; c++)
      if (!used[c]) begin
        $display("FAIL code %0d never chosen", c);
        failures++;
      end
    if (high == 0 || low == 0) begin
      $display("FAIL the sweep did not leave the trim range at both ends");
      failures++;
    end
    if (failures == 0) $display("pll_trim_tb: PASS");
    else               $display("pll_trim_tb: %0d failures", failures);
    $finish;
  end

endmodule

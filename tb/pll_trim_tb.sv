`timescale 1ps / 1fs

module pll_trim_tb;

  parameter int KVN = 100;
  localparam real TOLERANCE = 0.08;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [9:0] gain = '0;
  logic [5:0] turns = 6'd24;
  logic done, out_of_range;
  logic [3:0] code;

  always #2000 clk = ~clk;

  pll_trim #(.KVN_NOMINAL(KVN), .TOLERANCE_PCT(8)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .gain(gain), .turns(turns),
    .done(done), .code(code), .out_of_range(out_of_range)
  );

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

  int failures = 0;
  int in_range = 0, high = 0, low = 0;
  bit used [16];
  real k, product, best;
  real top_accepted = 0.0, bottom_refused = 1e9, bottom_accepted = 1e9, top_refused = 0.0;
  bit reachable;

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    for (int n = 24; n <= 48; n += 4) begin
      for (int step = 0; step < 1024; step++) begin
        @(negedge clk);
        gain = 10'(step);
        turns = 6'(n);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!done) @(negedge clk);

        k = kvn(step, n);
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

`timescale 1ps / 1fs

module pll_gray_tb;

  localparam int WIDTH = 14;
  localparam int CYCLES = 3000;
  localparam int FREQUENCIES = 9;

  // CNTCLK from far below REF to above it, in MHz, off simple ratios so
  // that REF edges sweep across the CNTCLK period
  function automatic real cntclk_mhz(int i);
    case (i)
      0:       return 10.3;
      1:       return 49.7;
      2:       return 124.9;
      3:       return 249.3;
      4:       return 250.0;
      5:       return 250.7;
      6:       return 310.3;
      7:       return 452.9;
      default: return 598.6;
    endcase
  endfunction

  logic clk = 1'b0;
  logic cntclk = 1'b0;
  logic rst_n = 1'b0;
  logic [WIDTH-1:0] gray, skewed, count;

  always #2000 clk = ~clk;

  pll_gray_counter #(.WIDTH(WIDTH)) counter (.cntclk(cntclk), .rst_n(rst_n), .gray(gray));

  // Each bit reaches the REF domain with its own wire delay, up to 170 ps,
  // so a sample during a count step can see some bits old and some new.
  for (genvar i = 0; i < WIDTH; i++) begin : g_skew
    assign #(10 + (i * 53) % 160) skewed[i] = gray[i];
  end

  pll_gray_sync #(.WIDTH(WIDTH)) crossing (.clk(clk), .rst_n(rst_n), .gray(skewed), .count(count));

  // edges counted by the testbench
  int unsigned edges = 0;
  real half_period = 50000.0;
  bit running = 1'b0;

  initial begin
    forever begin
      if (running) begin
        #(half_period) cntclk = ~cntclk;
        if (cntclk) edges++;
      end else begin
        #(1000);
      end
    end
  end

  int failures = 0;
  int unsigned history [4];
  int unsigned offset, first_edges;
  int deviation, worst;

  initial begin
    for (int f = 0; f < FREQUENCIES; f++) begin
      rst_n = 1'b0;
      running = 1'b0;
      half_period = 1.0e6 / cntclk_mhz(f) / 2.0;
      #(10000);
      rst_n = 1'b1;
      running = 1'b1;
      repeat (20) @(posedge clk);

      // the synchronised count trails the edges by two REF cycles
      worst = 0;
      for (int k = 0; k < CYCLES; k++) begin
        @(posedge clk);
        history[k % 4] = edges;
        #1;
        if (k == 2) begin
          offset = history[0] - count;
          first_edges = history[0];
        end
        if (k >= 2) begin
          deviation = int'(WIDTH'(history[(k - 2) % 4] - offset - count));
          if (deviation >= 1 << (WIDTH - 1)) deviation -= 1 << WIDTH;
          if (deviation < 0 ? -deviation > worst : deviation > worst)
            worst = deviation < 0 ? -deviation : deviation;
        end
      end
      if (worst > 1) begin
        $display("FAIL cntclk %0.1f MHz: count off by %0d", cntclk_mhz(f), worst);
        failures++;
      end else begin
        $display("cntclk %0.1f MHz: %0d edges in %0d REF cycles, count within %0d", cntclk_mhz(f),
                 history[(CYCLES - 3) % 4] - first_edges, CYCLES - 4, worst);
      end
    end

    if (failures == 0) $display("pll_gray_tb: PASS");
    else               $display("pll_gray_tb: %0d failures", failures);
    $finish;
  end

endmodule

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

  // edges counted by the testbench, also 200 ps before each REF edge
  int unsigned edges = 0, early = 0;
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

  always @(negedge clk) begin
    #(1800);
    early = edges;
  end

  // The count read after REF edge k holds every CNTCLK edge up to REF edge
  // k - 2, less the two edges of the counter's reset release. An edge within
  // the bus skew (170 ps) of REF edge k - 2 may come a cycle later.
  localparam int LATENCY = 2;
  localparam int RELEASE_EDGES = 2;

  int failures = 0;
  int unsigned low [LATENCY + 1], high [LATENCY + 1];
  int unsigned first_edges, low_bound, high_bound;
  int late, early_reads, edge_cycles;

  initial begin
    for (int f = 0; f < FREQUENCIES; f++) begin
      rst_n = 1'b0;
      running = 1'b0;
      half_period = 1.0e6 / cntclk_mhz(f) / 2.0;
      #(10000);
      rst_n = 1'b1;
      running = 1'b1;
      first_edges = edges;
      repeat (20) @(posedge clk);

      late = 0;
      early_reads = 0;
      edge_cycles = 0;
      for (int k = 0; k < CYCLES; k++) begin
        @(posedge clk);
        #1;
        low[k % (LATENCY + 1)] = early - first_edges;
        high[k % (LATENCY + 1)] = edges - first_edges;
        if (k >= LATENCY) begin
          low_bound = low[(k - LATENCY) % (LATENCY + 1)] - RELEASE_EDGES;
          high_bound = high[(k - LATENCY) % (LATENCY + 1)] - RELEASE_EDGES;
          if (WIDTH'(count - WIDTH'(low_bound)) > WIDTH'(high_bound - low_bound)) begin
            if (WIDTH'(count - WIDTH'(low_bound)) >= 1 << (WIDTH - 1)) late++;
            else early_reads++;
          end
          if (high_bound != low_bound) edge_cycles++;
        end
      end
      if (late != 0 || early_reads != 0) begin
        $display("FAIL cntclk %0.1f MHz: %0d reads late, %0d early against a latency of %0d REF cycles",
                 cntclk_mhz(f), late, early_reads, LATENCY);
        failures++;
      end else begin
        $display("cntclk %0.1f MHz: %0d edges, every read %0d REF cycles behind (%0d edges near a REF edge)",
                 cntclk_mhz(f), high[(CYCLES - 1) % (LATENCY + 1)] - RELEASE_EDGES, LATENCY, edge_cycles);
      end
    end

    if (failures == 0) $display("pll_gray_tb: PASS");
    else               $display("pll_gray_tb: %0d failures", failures);
    $finish;
  end

endmodule

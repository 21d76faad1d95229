`timescale 1ps / 1fs

module pll_edges_tb;

  // six bits, so that both counters wrap every 64 counts, many times a run
  localparam int WIDTH = 6;
  localparam int CYCLES = 4000;
  localparam int FREQUENCIES = 5;

  function automatic real cntclk_mhz(int i);
    case (i)
      0:       return 49.7;
      1:       return 249.3;
      2:       return 310.3;
      3:       return 452.9;
      default: return 598.6;
    endcase
  endfunction

  logic clk = 1'b0;
  logic cntclk = 1'b0;
  logic rst_n = 1'bx;
  logic [WIDTH-1:0] count, edges;

  always #2000 clk = ~clk;

  pll_edges #(.WIDTH(WIDTH)) dut (.clk(clk), .rst_n(rst_n), .cntclk(cntclk), .count(count), .edges(edges));

  // both edges counted by the testbench, also 200 ps before each REF edge
  int unsigned both = 0, early = 0;
  real half_period = 50000.0;
  bit running = 1'b0;

  initial begin
    forever begin
      if (running) begin
        #(half_period) cntclk = ~cntclk;
        both++;
      end else begin
        #(1000);
      end
    end
  end

  always @(negedge clk) begin
    #(1800);
    early = both;
  end

  // The reading after REF edge k holds every edge up to REF edge k - 2, less
  // the four edges of the two counters' reset release; an edge within 200 ps
  // of REF edge k - 2 may come a cycle later.
  localparam int LATENCY = 2;
  localparam int RELEASE_EDGES = 4;

  int failures = 0;
  int unsigned low [LATENCY + 1], high [LATENCY + 1];
  int unsigned first, low_bound, high_bound;
  int misses, wraps;
  logic [WIDTH-1:0] last;

  initial begin
    #(1000);
    for (int f = 0; f < FREQUENCIES; f++) begin
      rst_n = 1'b0;
      running = 1'b0;
      cntclk = 1'b0;
      half_period = 1.0e6 / cntclk_mhz(f) / 2.0;
      #(10000);
      rst_n = 1'b1;
      running = 1'b1;
      first = both;
      repeat (20) @(posedge clk);

      misses = 0;
      wraps = 0;
      last = edges;
      for (int k = 0; k < CYCLES; k++) begin
        @(posedge clk);
        #1;
        low[k % (LATENCY + 1)] = early - first;
        high[k % (LATENCY + 1)] = both - first;
        if (edges < last) wraps++;
        last = edges;
        if (k >= LATENCY) begin
          low_bound = low[(k - LATENCY) % (LATENCY + 1)] - RELEASE_EDGES;
          high_bound = high[(k - LATENCY) % (LATENCY + 1)] - RELEASE_EDGES;
          if ($isunknown(edges) || WIDTH'(edges - WIDTH'(low_bound)) > WIDTH'(high_bound - low_bound)) misses++;
        end
      end
      if (misses != 0) begin
        $display("FAIL cntclk %0.1f MHz: %0d of %0d readings outside the edges counted", cntclk_mhz(f),
                 misses, CYCLES - LATENCY);
        failures++;
      end else begin
        $display("cntclk %0.1f MHz: every reading within the edges counted, over %0d wraps", cntclk_mhz(f), wraps);
      end
    end

    if (failures == 0) $display("pll_edges_tb: PASS");
    else               $display("pll_edges_tb: %0d failures", failures);
    $finish;
  end

endmodule

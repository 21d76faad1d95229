`timescale 1ps / 1fs

module pll_edges #(
  parameter int WIDTH = 14
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             cntclk,
  output logic [WIDTH-1:0] count,
  output logic [WIDTH-1:0] edges
);

  // Rising and falling CNTCLK edges are each counted in their own domain
  // and crossed into REF in gray code. The divide-by-eight's output is high
  // for exactly four of its input cycles, so each edge is a half count.
  logic [WIDTH-1:0] gray, gray_falling, count_falling;
  logic             cntclk_inverted;

  assign cntclk_inverted = ~cntclk;

  pll_gray_counter #(.WIDTH(WIDTH)) rising_counter (
    .cntclk (cntclk),
    .rst_n  (rst_n),
    .gray   (gray)
  );

  pll_gray_counter #(.WIDTH(WIDTH)) falling_counter (
    .cntclk (cntclk_inverted),
    .rst_n  (rst_n),
    .gray   (gray_falling)
  );

  pll_gray_sync #(.WIDTH(WIDTH)) rising_crossing (
    .clk   (clk),
    .rst_n (rst_n),
    .gray  (gray),
    .count (count)
  );

  pll_gray_sync #(.WIDTH(WIDTH)) falling_crossing (
    .clk   (clk),
    .rst_n (rst_n),
    .gray  (gray_falling),
    .count (count_falling)
  );

  // The two counters wrap half a CNTCLK cycle apart, so the sum is kept to
  // their own width: a wider sum read between the two wraps is 2^WIDTH short.
  assign edges = count + count_falling;

endmodule

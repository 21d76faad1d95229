`timescale 1ps / 1fs

module pll_gray_sync #(
  parameter int WIDTH = 14
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  // Every bit of gray comes from the cntclk domain. Only one of them moves at
  // a time, so a sample taken during a move reads the old or the new count.
  logic [WIDTH-1:0] gray_meta, gray_stable, binary;

  for (genvar i = 0; i < WIDTH; i++) begin : g_binary
    assign binary[i] = ^gray_stable[WIDTH-1:i];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta   <= '0;
      gray_stable <= '0;
      count       <= '0;
    end else begin
      gray_meta   <= gray;
      gray_stable <= gray_meta;
      count       <= binary;
    end
  end

endmodule

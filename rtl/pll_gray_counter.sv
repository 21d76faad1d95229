`timescale 1ps / 1fs

module pll_gray_counter #(
  parameter int WIDTH = 14
) (
  input  logic             cntclk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  // reset release synchronised to cntclk
  logic release_meta, counting;

  always_ff @(posedge cntclk or negedge rst_n) begin
    if (!rst_n) begin
      release_meta <= 1'b0;
      counting     <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      counting     <= release_meta;
    end
  end

  // binary count, gray copy from a register
  logic [WIDTH-1:0] binary, binary_next;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge cntclk or negedge counting) begin
    if (!counting) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule

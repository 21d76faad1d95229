`timescale 1ps / 1fs

module pll_scale (
  input  logic [5:0]  turns,
  input  logic [15:0] ratio,
  output logic [15:0] scaled_turns
);

  // S+|R| over the table's scale, in 1/256, rounded; the ratio is Q2.14
  assign scaled_turns = 16'((22'(turns) * 22'(ratio) + 22'd32) >> 6);

endmodule

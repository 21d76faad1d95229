`timescale 1ps / 1fs

// Ripple of three toggling flip-flops; CNTCLK is the last one's QN, high in
// reset, and falls on the fourth clock after the release.
module cntdiv_model (
  input  logic CLK,
  input  logic RSTB,
  output logic CNTCLK
);

  logic [2:0] stages;

  always_ff @(posedge CLK or negedge RSTB) begin
    if (!RSTB) stages <= 3'd0;
    else       stages <= stages + 3'd1;
  end

  assign CNTCLK = ~stages[2];

endmodule

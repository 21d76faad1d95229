`timescale 1ps / 1fs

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

  // The last stage's QN is the output, so CNTCLK is high in reset and falls
  // on the fourth clock after the release.
  assign CNTCLK = ~stages[2];

endmodule

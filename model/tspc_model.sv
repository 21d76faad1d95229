`timescale 1ps / 1fs

module tspc_model (
  input  logic CLK,
  output logic Q,
  output logic QB
);

  initial begin
    Q = 1'b0;
    QB = 1'b1;
  end

  // outputs switch when CLK falls, as in the transistor latches
  always @(negedge CLK) begin
    Q <= ~Q;
    QB <= Q;
  end

endmodule

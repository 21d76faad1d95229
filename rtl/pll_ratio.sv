`timescale 1ps / 1fs

module pll_ratio (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [9:0]  measured,
  input  logic [9:0]  reference,
  output logic        done,
  output logic [11:0] ratio
);

  // measured / reference in Q2.10 by restoring division, one bit a cycle
  localparam logic [11:0] UNITY = 12'd1024;

  logic [19:0] dividend;
  logic [18:0] quotient;
  logic [9:0]  divisor, remainder;
  logic [10:0] trial;
  logic [4:0]  step;
  logic        busy, fits;

  assign trial = {remainder, dividend[19]};
  assign fits  = trial >= {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      ratio     <= UNITY;
      dividend  <= '0;
      quotient  <= '0;
      divisor   <= '0;
      remainder <= '0;
      step      <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        if (reference == '0) begin
          ratio <= UNITY;
          done  <= 1'b1;
        end else begin
          busy      <= 1'b1;
          dividend  <= {measured, 10'b0} + 20'(reference >> 1);
          divisor   <= reference;
          remainder <= '0;
          quotient  <= '0;
          step      <= '0;
        end
      end else if (busy) begin
        remainder <= fits ? 10'(trial - {1'b0, divisor}) : trial[9:0];
        dividend  <= dividend << 1;
        quotient  <= {quotient[17:0], fits};
        step      <= step + 1'b1;
        if (step == 5'd19) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          ratio <= quotient[18:11] != '0 ? 12'hfff : {quotient[10:0], fits};
        end
      end
    end
  end

endmodule

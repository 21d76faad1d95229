`timescale 1ps / 1fs

module pll_ratio (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic [10:0] numerator,
  input  logic [10:0] denominator,
  output logic        done,
  output logic [15:0] ratio
);

  // numerator / denominator in Q2.14 by restoring division, one bit a cycle;
  // clear returns the ratio to one
  localparam logic [15:0] UNITY = 16'd16384;
  localparam int STEPS = 25;

  logic [24:0] dividend;
  logic [23:0] quotient;
  logic [10:0] divisor, remainder;
  logic [11:0] trial;
  logic [4:0]  step;
  logic        busy, fits;

  assign trial = {remainder, dividend[24]};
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
      if (clear) begin
        busy  <= 1'b0;
        ratio <= UNITY;
      end else if (start) begin
        if (denominator == '0) begin
          ratio <= UNITY;
          done  <= 1'b1;
        end else begin
          busy      <= 1'b1;
          dividend  <= {numerator, 14'b0} + 25'(denominator >> 1);
          divisor   <= denominator;
          remainder <= '0;
          quotient  <= '0;
          step      <= '0;
        end
      end else if (busy) begin
        remainder <= fits ? 11'(trial - {1'b0, divisor}) : trial[10:0];
        dividend  <= dividend << 1;
        quotient  <= {quotient[22:0], fits};
        step      <= step + 1'b1;
        if (step == 5'(STEPS - 1)) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          ratio <= quotient[23:15] != '0 ? 16'hffff : {quotient[14:0], fits};
        end
      end
    end
  end

endmodule

`timescale 1ps / 1fs

module pll_trim #(
  parameter int KVN_NOMINAL = 100,
  parameter int TOLERANCE_PCT = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [9:0] gain,
  input  logic [5:0] turns,
  output logic       done,
  output logic [3:0] code,
  output logic       out_of_range
);

  // The pump gives I_1x * 2^((2 code - 15) / 15). Gain is the count step
  // from the 0.25 V tap to the 0.45 V tap over 2048 REF cycles, so
  // K_VCO/N = 24.414 * gain / (S+|R|) MHz/V. Every bound below is a K_VCO/N
  // in units of 1/256 count per turn, and is compared with 1280 * gain.

  // 65536 * 2^((14 - 2c) / 15), the inverse pump factor half a code above c
  function automatic int inverse_step(int c);
    case (c)
      0:       return 125153;
      1:       return 114105;
      2:       return 104032;
      3:       return 94848;
      4:       return 86475;
      5:       return 78841;
      6:       return 71882;
      7:       return 65536;
      8:       return 59751;
      9:       return 54476;
      10:      return 49667;
      11:      return 45283;
      12:      return 41285;
      13:      return 37641;
      default: return 34318;
    endcase
  endfunction

  function automatic int step_bound(int c);
    return (KVN_NOMINAL * inverse_step(c) + 625) / 1250;
  endfunction

  // code 0 (0.5x) and code 15 (2x) at the tolerance
  localparam int HIGH_BOUND = (KVN_NOMINAL * (100 + TOLERANCE_PCT) * 16384 + 7812) / 15625;
  localparam int LOW_BOUND  = (KVN_NOMINAL * (100 - TOLERANCE_PCT) * 4096 + 7812) / 15625;

  logic [15:0] bound [15];

  for (genvar c = 0; c < 15; c++) begin : g_bound
    assign bound[c] = 16'(step_bound(c));
  end

  // one threshold a cycle, the code counts those above the gain
  logic [23:0] scaled_gain, limit, high_limit, low_limit;
  logic [3:0]  index, final_code;
  logic        busy, below;

  assign scaled_gain = 24'(gain) * 24'd1280;
  assign limit       = 24'(bound[index]) * 24'(turns);
  assign high_limit  = 24'(HIGH_BOUND) * 24'(turns);
  assign low_limit   = 24'(LOW_BOUND) * 24'(turns);
  assign below       = scaled_gain < limit;
  assign final_code  = code + 4'(below);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy         <= 1'b0;
      done         <= 1'b0;
      index        <= '0;
      code         <= '0;
      out_of_range <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy  <= 1'b1;
        index <= '0;
        code  <= '0;
      end else if (busy) begin
        code  <= final_code;
        index <= index + 1'b1;
        if (index == 4'd14) begin
          busy         <= 1'b0;
          done         <= 1'b1;
          out_of_range <= (final_code == 4'd0 && scaled_gain > high_limit)
                       || (final_code == 4'd15 && scaled_gain < low_limit);
        end
      end
    end
  end

endmodule

`timescale 1ps / 1fs

module pll_trim #(
  parameter int KVN_NOMINAL = 100,
  parameter int TOLERANCE_PCT = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [9:0] gain,
  input  logic [9:0] band_count,
  input  logic [5:0] turns,
  output logic       done,
  output logic [3:0] code,
  output logic       out_of_range
);

  // The pump gives I_1x * 2^((2 code - 15) / 15). Gain is the count step
  // from the 0.25 V tap to the 0.45 V tap over 2048 REF cycles, so the
  // secant's K_VCO/N is 24.414 * gain / (S+|R|) MHz/V. The ring's local
  // slope departs from the secant by up to a factor of two inside the keep
  // window, so the gain is taken times the shape at the predicted control
  // voltage. Every bound below is a K_VCO/N in units of 1/256 count per turn,
  // and is compared with 5 * shape * gain.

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

  // Predicted offset from the middle tap in 10 mV steps,
  // rounded: offset / gain with offset = 1024 (S+|R|) - 160 count. The bin
  // counts the half-bin thresholds (2k + 1) gain that 2 offset reaches, one
  // a cycle, from k = -12 up.
  localparam int LOW_BIN = -12;
  localparam int BIN_STEPS = 27;

  logic signed [20:0] doubled_offset, threshold;
  logic signed [5:0]  bin;
  logic [8:0]         shape;
  logic [4:0]         bin_index;
  logic               binning;

  assign doubled_offset = 21'(turns) * 21'sd2048 - 21'(band_count) * 21'sd320;

  pll_shape curve (
    .bin   (bin),
    .shape (shape)
  );

  // one threshold a cycle, the code counts those above the gain
  logic [23:0] scaled_gain, limit, high_limit, low_limit;
  logic [3:0]  index, final_code;
  logic        busy, below;

  assign scaled_gain = 24'(gain) * 24'(shape) * 24'd5;
  assign limit       = 24'(bound[index]) * 24'(turns);
  assign high_limit  = 24'(HIGH_BOUND) * 24'(turns);
  assign low_limit   = 24'(LOW_BOUND) * 24'(turns);
  assign below       = scaled_gain < limit;
  assign final_code  = code + 4'(below);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy         <= 1'b0;
      binning      <= 1'b0;
      done         <= 1'b0;
      index        <= '0;
      bin_index    <= '0;
      bin          <= '0;
      threshold    <= '0;
      code         <= '0;
      out_of_range <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        binning   <= 1'b1;
        bin_index <= '0;
        bin       <= 6'(LOW_BIN);
        threshold <= -21'(gain) * 21'sd23;
      end else if (binning) begin
        if (doubled_offset >= threshold) bin <= bin + 1'b1;
        threshold <= threshold + 21'(gain) * 21'sd2;
        bin_index <= bin_index + 1'b1;
        if (bin_index == 5'(BIN_STEPS - 1)) begin
          binning <= 1'b0;
          busy    <= 1'b1;
          index   <= '0;
          code    <= '0;
        end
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

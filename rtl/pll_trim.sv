`timescale 1ps / 1fs

module pll_trim #(
  parameter int KVN_NOMINAL = 100,
  parameter int TOLERANCE_PCT = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [9:0]  gain,
  input  logic [10:0] band_count,
  input  logic [15:0] scaled_turns,
  input  logic [1:0]  curve,
  output logic        done,
  output logic [3:0]  code,
  output logic        out_of_range
);

  // The pump gives I_1x * 2^((2 code - 15) / 15). Gain is the count step
  // from the 0.25 V tap to the 0.45 V tap over 2048 REF cycles, so the
  // secant's K_VCO/N is 24.414 * gain / (S+|R|) MHz/V, where S+|R| is taken
  // over the table's scale (scaled_turns, in 1/256). The ring's local slope
  // departs from the secant by up to a factor of two inside the keep window,
  // so the gain is taken times the shape at the predicted control voltage.
  // Every bound below is a K_VCO/N in units of 1/256 count per turn; bound
  // times scaled_turns is compared with 1280 * shape * gain.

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

  // Predicted offset from the middle tap in 5 mV bins, rounded: offset /
  // (128 gain) with offset = 1024 scaled_turns - 20480 edges. The bin counts
  // the half-bin thresholds (2k + 1) 128 gain that 2 offset reaches, one a
  // cycle, from the lowest bin up.
  localparam int BIN_STEPS = pll_shape::HIGH_BIN - pll_shape::LOW_BIN;

  logic signed [29:0] doubled_offset, threshold;
  logic signed [6:0]  bin;
  logic [8:0]         shape;
  logic [5:0]         bin_index;
  logic               binning;

  assign doubled_offset = 30'(scaled_turns) * 30'sd2048 - 30'(band_count) * 30'sd40960;
  assign shape          = pll_shape::shape(curve, bin);

  // one threshold a cycle, the code counts those above the gain
  logic [31:0] scaled_gain, limit, high_limit, low_limit;
  logic [3:0]  index, final_code;
  logic        busy, below;

  assign scaled_gain = 32'(gain) * 32'(shape) * 32'd1280;
  assign limit       = 32'(bound[index]) * 32'(scaled_turns);
  assign high_limit  = 32'(HIGH_BOUND) * 32'(scaled_turns);
  assign low_limit   = 32'(LOW_BOUND) * 32'(scaled_turns);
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
        bin       <= 7'(pll_shape::LOW_BIN);
        threshold <= 30'(gain) * 30'(256 * pll_shape::LOW_BIN + 128);
      end else if (binning) begin
        if (doubled_offset >= threshold) bin <= bin + 1'b1;
        threshold <= threshold + 30'(gain) * 30'sd256;
        bin_index <= bin_index + 1'b1;
        if (bin_index == 6'(BIN_STEPS - 1)) begin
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

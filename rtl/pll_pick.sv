`timescale 1ps / 1fs

module pll_pick (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        check,
  input  logic [4:0]  present,
  input  logic [15:0] scaled_turns,
  input  logic [1:0]  curve,
  output logic [4:0]  read_index,
  input  logic [10:0] band_count,
  input  logic [9:0]  gain,
  output logic        busy,
  output logic        done,
  output logic [4:0]  band,
  output logic [1:0]  tap,
  output logic        out_of_reach,
  output logic        keep
);

  // The band table holds the 0.35 V count of CNTCLK edges over 256 REF
  // cycles, whose target is 64 (S+|R|) / 5. scaled_turns is S+|R| in 1/256
  // over the table's scale. Codes are searched in turn, as their order is
  // unknown.
  logic [4:0]         index;
  logic               scanning;
  logic signed [24:0] miss_signed;
  logic [23:0]        miss, best_miss;

  assign read_index  = scanning ? index : band;
  assign miss_signed = 25'(band_count) * 25'sd1280 - 25'(scaled_turns) * 25'sd64;
  assign miss        = 24'(miss_signed < 0 ? -miss_signed : miss_signed);

  // Predicted control voltage of the chosen band, in tap steps (0.1 V) from
  // 0.35 V as if the band were linear between the outer taps, is
  // offset / (2560 gain), and in 5 mV bins 2 offset / (256 gain). The ring
  // reaches 0.2 to 0.5 V, and the taps switch at half a step. The keep
  // window is the curve's own, in bins of the same prediction, so the
  // straight line's miss near the bottom is already in its bounds.
  logic signed [28:0] offset, doubled_offset;
  logic signed [28:0] unit;

  assign offset         = 29'(scaled_turns) * 29'sd1024 - 29'(band_count) * 29'sd20480;
  assign doubled_offset = offset <<< 1;
  assign unit           = 29'(gain) * 29'sd256;

  // start searches every band, check tests the present one alone
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy         <= 1'b0;
      scanning     <= 1'b0;
      done         <= 1'b0;
      index        <= '0;
      band         <= '0;
      best_miss    <= '0;
      tap          <= 2'd1;
      out_of_reach <= 1'b0;
      keep         <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy     <= 1'b1;
        scanning <= 1'b1;
        index    <= '0;
      end else if (check) begin
        busy     <= 1'b1;
        scanning <= 1'b0;
        band     <= present;
      end else if (scanning) begin
        if (index == '0 || miss < best_miss) begin
          band      <= index;
          best_miss <= miss;
        end
        index <= index + 1'b1;
        if (index == 5'd31) scanning <= 1'b0;
      end else if (busy) begin
        busy         <= 1'b0;
        done         <= 1'b1;
        out_of_reach <= offset > unit * 29'sd15 || offset < -(unit * 29'sd12);
        keep         <= doubled_offset >= unit * 29'(pll_shape::keep_low(curve))
                     && doubled_offset <= unit * 29'(pll_shape::keep_high(curve));
        if (offset > unit * 29'sd5)         tap <= 2'd2;
        else if (offset < -(unit * 29'sd5)) tap <= 2'd0;
        else                                tap <= 2'd1;
      end
    end
  end

endmodule

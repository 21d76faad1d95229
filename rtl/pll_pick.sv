`timescale 1ps / 1fs

module pll_pick (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       check,
  input  logic [4:0] present,
  input  logic [5:0] turns,
  output logic [4:0] read_index,
  input  logic [9:0] band_count,
  input  logic [9:0] gain,
  output logic       busy,
  output logic       done,
  output logic [4:0] band,
  output logic [1:0] tap,
  output logic       out_of_reach,
  output logic       keep
);

  // The band table holds the 0.35 V count over 256 REF cycles, whose target
  // is 32 (S+|R|) / 5. Codes are searched in turn, as their order is unknown.
  logic [4:0]         index;
  logic               scanning;
  logic signed [14:0] miss_signed;
  logic [13:0]        miss, best_miss;

  assign read_index  = scanning ? index : band;
  assign miss_signed = 15'(band_count) * 15'sd5 - 15'(turns) * 15'sd32;
  assign miss        = 14'(miss_signed < 0 ? -miss_signed : miss_signed);

  // Predicted control voltage of the chosen band, in tap steps (0.1 V) from
  // 0.35 V as if the band were linear between the outer taps:
  // (1024 (S+|R|) - 160 count) / (10 gain). The ring's slope falls below the
  // middle tap, so the fitted tuning curves put 0.2, 0.23 and 0.47 V at -1.2,
  // -1.05 and +1.3 of these steps. The ring reaches 0.2 to 0.5 V, a closed
  // loop keeps its band within 0.23 to 0.47 V, and the taps switch at half a
  // step.
  logic signed [19:0] offset;
  logic [19:0]        half_step;
  logic signed [20:0] scaled_offset;

  assign offset        = 20'(turns) * 20'sd1024 - 20'(band_count) * 20'sd160;
  assign half_step     = 20'(gain) * 20'd5;
  assign scaled_offset = 21'(offset) * 21'sd2;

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
        out_of_reach <= offset > $signed(20'(gain) * 20'd15) || offset < -$signed(20'(gain) * 20'd12);
        keep         <= scaled_offset >= -$signed(21'(gain) * 21'd21)
                     && offset <= $signed(20'(gain) * 20'd13);
        if (offset > $signed(half_step))       tap <= 2'd2;
        else if (offset < -$signed(half_step)) tap <= 2'd0;
        else                                   tap <= 2'd1;
      end
    end
  end

endmodule

`timescale 1ps / 1fs

module pll_pick (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [5:0] turns,
  output logic [4:0] read_index,
  input  logic [9:0] band_count,
  input  logic [9:0] gain,
  output logic       busy,
  output logic       done,
  output logic [4:0] band,
  output logic [1:0] tap,
  output logic       out_of_reach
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

  // predicted control voltage of the chosen band, in tap steps from 0.35 V:
  // (1024 (S+|R|) - 160 count) / (20 gain)
  logic signed [19:0] offset;
  logic [19:0]        offset_abs;
  logic [19:0]        half_step, reach;

  assign offset     = 20'(turns) * 20'sd1024 - 20'(band_count) * 20'sd160;
  assign offset_abs = offset < 0 ? -offset : offset;
  assign half_step  = 20'(gain) * 20'd5;
  assign reach      = 20'(gain) * 20'd15;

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
    end else begin
      done <= 1'b0;
      if (start) begin
        busy     <= 1'b1;
        scanning <= 1'b1;
        index    <= '0;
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
        out_of_reach <= offset_abs > reach;
        if (offset > $signed(half_step))       tap <= 2'd2;
        else if (offset < -$signed(half_step)) tap <= 2'd0;
        else                                   tap <= 2'd1;
      end
    end
  end

endmodule

`timescale 1ps / 1fs

module pll_tables (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        band_write,
  input  logic        gain_write,
  input  logic [4:0]  write_index,
  input  logic [9:0]  write_data,
  input  logic [4:0]  read_index,
  output logic [9:0]  band_count,
  output logic [9:0]  gain,
  input  logic [5:0]  probe_index,
  output logic [9:0]  probe_data,
  input  logic        scale_start,
  input  logic [11:0] ratio,
  output logic        scale_done
);

  logic [9:0] band_table [32];
  logic [9:0] gain_table [32];

  assign band_count = band_table[read_index];
  assign gain       = gain_table[read_index];
  assign probe_data = probe_index[5] ? gain_table[probe_index[4:0]] : band_table[probe_index[4:0]];

  // ratio is Q2.10, results rounded and held to the entry width
  logic [9:0]  entry;
  logic [11:0] rounded;
  logic [9:0]  scaled;

  assign rounded = 12'((22'(entry) * 22'(ratio) + 22'd512) >> 10);
  assign scaled  = rounded > 12'd1023 ? 10'd1023 : rounded[9:0];

  // scaling rotates each table once through entry 0, band table first
  logic [4:0] scale_index;
  logic       scale_busy, gain_pass;

  assign entry = gain_pass ? gain_table[0] : band_table[0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 32; i++) begin
        band_table[i] <= '0;
        gain_table[i] <= '0;
      end
      scale_busy  <= 1'b0;
      scale_done  <= 1'b0;
      scale_index <= '0;
      gain_pass   <= 1'b0;
    end else begin
      scale_done <= 1'b0;
      if (scale_start) begin
        scale_busy  <= 1'b1;
        scale_index <= '0;
        gain_pass   <= 1'b0;
      end else if (scale_busy) begin
        if (gain_pass) begin
          for (int i = 0; i < 31; i++) gain_table[i] <= gain_table[i + 1];
          gain_table[31] <= scaled;
        end else begin
          for (int i = 0; i < 31; i++) band_table[i] <= band_table[i + 1];
          band_table[31] <= scaled;
        end
        scale_index <= scale_index + 1'b1;
        if (scale_index == 5'd31) begin
          gain_pass <= 1'b1;
          if (gain_pass) begin
            scale_busy <= 1'b0;
            scale_done <= 1'b1;
          end
        end
      end else begin
        if (band_write) band_table[write_index] <= write_data;
        if (gain_write) gain_table[write_index] <= write_data;
      end
    end
  end

endmodule

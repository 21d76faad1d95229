`timescale 1ps / 1fs

module pll_tables (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        band_write,
  input  logic        gain_write,
  input  logic [4:0]  write_index,
  input  logic [10:0] write_data,
  input  logic [4:0]  read_index,
  output logic [10:0] band_count,
  output logic [9:0]  gain,
  input  logic [5:0]  probe_index,
  output logic [10:0] probe_data,
  output logic [1:0]  curve
);

  // Entries are written at calibration alone. A remeasure moves the one
  // scale that the logic applies to its target, never the entries, so no
  // sequence of rescales can walk the tables.
  logic [10:0] band_table [32];
  logic [9:0]  gain_table [32];

  assign band_count = band_table[read_index];
  assign gain       = gain_table[read_index];
  assign probe_data = probe_index[5] ? {1'b0, gain_table[probe_index[4:0]]} : band_table[probe_index[4:0]];

  // The tuning-curve shape is chosen by the tables' mean gain, the gain sum
  // over four times the band sum, which sets the corners apart where one
  // shape for all of them missed the slope by 6% at the middle tap.
  logic [15:0] band_sum;
  logic [14:0] gain_sum;
  logic [27:0] gain_scaled;

  assign gain_scaled = 28'(gain_sum) * 28'd4096;
  assign curve       = 2'(gain_scaled >= 28'(band_sum) * 28'(pll_shape::LIMIT_0))
                     + 2'(gain_scaled >= 28'(band_sum) * 28'(pll_shape::LIMIT_1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 32; i++) begin
        band_table[i] <= '0;
        gain_table[i] <= '0;
      end
      band_sum <= '0;
      gain_sum <= '0;
    end else if (clear) begin
      band_sum <= '0;
      gain_sum <= '0;
    end else begin
      if (band_write) begin
        band_table[write_index] <= write_data[10:0];
        band_sum                <= band_sum + 16'(write_data[10:0]);
      end
      if (gain_write) begin
        gain_table[write_index] <= write_data[9:0];
        gain_sum                <= gain_sum + 15'(write_data[9:0]);
      end
    end
  end

endmodule

`timescale 1ps / 1fs

module pll_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        enable,
  output logic        recalibrate,
  output logic [2:0]  word_s,
  output logic [6:0]  word_r,
  output logic        word_pending,
  input  logic        word_take,
  output logic        word_accepted,
  output logic        word_refused,
  output logic [5:0]  table_index,
  input  logic        locked,
  input  logic        calibrated,
  input  logic        busy,
  input  logic [2:0]  error,
  input  logic [3:0]  state,
  input  logic [4:0]  band,
  input  logic [3:0]  trim,
  input  logic [13:0] count,
  input  logic [10:0] table_data
);

  localparam logic [2:0] ADDR_CTRL        = 3'd0;
  localparam logic [2:0] ADDR_WORD        = 3'd1;
  localparam logic [2:0] ADDR_STATUS      = 3'd2;
  localparam logic [2:0] ADDR_BAND        = 3'd3;
  localparam logic [2:0] ADDR_TRIM        = 3'd4;
  localparam logic [2:0] ADDR_COUNT       = 3'd5;
  localparam logic [2:0] ADDR_TABLE_INDEX = 3'd6;

  // accepted words: S = 5, R from -43 to -19, every other bit clear
  localparam logic [2:0] S_WORD = 3'd5;
  localparam logic [6:0] R_FASTEST = 7'b1010101;
  localparam logic [6:0] R_SLOWEST = 7'b1101101;

  logic word_write, word_valid;

  assign word_write = reg_we && reg_addr == ADDR_WORD;
  assign word_valid = reg_wdata[15:11] == '0 && reg_wdata[7] == 1'b0
                   && reg_wdata[10:8] == S_WORD
                   && reg_wdata[6:0] >= R_FASTEST && reg_wdata[6:0] <= R_SLOWEST;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      recalibrate   <= 1'b0;
      word_s        <= S_WORD;
      word_r        <= R_SLOWEST;
      word_pending  <= 1'b0;
      word_accepted <= 1'b0;
      word_refused  <= 1'b0;
      table_index   <= '0;
    end else begin
      recalibrate   <= 1'b0;
      word_accepted <= 1'b0;
      word_refused  <= 1'b0;

      if (word_take) word_pending <= 1'b0;

      if (reg_we && reg_addr == ADDR_CTRL) begin
        enable      <= reg_wdata[0];
        recalibrate <= reg_wdata[1];
      end

      // a refused word leaves the last accepted one in place
      if (word_write && word_valid) begin
        word_s        <= reg_wdata[10:8];
        word_r        <= reg_wdata[6:0];
        word_pending  <= 1'b1;
        word_accepted <= 1'b1;
      end else if (word_write) begin
        word_refused <= 1'b1;
      end

      if (reg_we && reg_addr == ADDR_TABLE_INDEX) table_index <= reg_wdata[5:0];
    end
  end

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:        reg_rdata = {15'b0, enable};
      ADDR_WORD:        reg_rdata = {5'b0, word_s, 1'b0, word_r};
      ADDR_STATUS:      reg_rdata = {4'b0, state, 1'b0, error, 1'b0, busy, calibrated, locked};
      ADDR_BAND:        reg_rdata = {11'b0, band};
      ADDR_TRIM:        reg_rdata = {12'b0, trim};
      ADDR_COUNT:       reg_rdata = {2'b0, count};
      ADDR_TABLE_INDEX: reg_rdata = {10'b0, table_index};
      default:          reg_rdata = {5'b0, table_data};
    endcase
  end

endmodule

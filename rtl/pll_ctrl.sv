`timescale 1ps / 1fs

module pll_ctrl #(
  parameter int KVN_NOMINAL = 95,
  parameter int TRIM_TOLERANCE_PCT = 8,
  parameter int TAP_PRESET_CYCLES = 75,
  parameter int WIDE_PRESET_CYCLES = 100,
  parameter int RETURN_PRESET_CYCLES = 100,
  parameter int RAIL_PRESET_CYCLES = 200,
  parameter int BAND_SETTLE_CYCLES = 8,
  parameter int LOCK_TIMEOUT_CYCLES = 50000
) (
  input  logic        clk,          // REF, 250 MHz
  input  logic        rst_n,        // asynchronous, active low
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  input  logic        cntclk,       // f_VCO/16 from the divide-by-eight
  output logic        bias_en,
  output logic        preset_en,
  output logic [1:0]  preset_sel,   // 0: 0.25 V, 1: 0.35 V, 2: 0.45 V (taps scale with VDD/0.7)
  output logic        pfd_rst_n,
  output logic        cnt_rst_n,    // divide-by-eight reset
  output logic [4:0]  band,
  output logic [3:0]  trim,
  output logic [6:0]  ebrm_s,
  output logic [6:0]  ebrm_r,
  output logic        ebrm_load,
  output logic        ebrm_rst_n
);

  localparam int COUNT_WIDTH = 14;

  // register block
  logic        enable, recalibrate, word_pending, word_take, word_accepted, word_refused;
  logic [2:0]  word_s;
  logic [6:0]  word_r;
  logic [5:0]  table_index;
  logic        locked, calibrated, busy;
  logic [2:0]  error;
  logic [3:0]  state_code;
  logic [13:0] lock_count;
  logic [10:0] table_data;

  pll_regs regs (
    .clk           (clk),
    .rst_n         (rst_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .enable        (enable),
    .recalibrate   (recalibrate),
    .word_s        (word_s),
    .word_r        (word_r),
    .word_pending  (word_pending),
    .word_take     (word_take),
    .word_accepted (word_accepted),
    .word_refused  (word_refused),
    .table_index   (table_index),
    .locked        (locked),
    .calibrated    (calibrated),
    .busy          (busy),
    .error         (error),
    .state         (state_code),
    .band          (band),
    .trim          (trim),
    .count         (lock_count),
    .table_data    (table_data)
  );

  // CNTCLK count, and its rising and falling edges, crossed into REF in gray
  // code; the longest calibration window (2048 cycles at 450 MHz) holds 7400
  // edges, well inside the counters' width
  logic [COUNT_WIDTH-1:0] count_now, edges_now;

  pll_edges #(.WIDTH(COUNT_WIDTH)) counters (
    .clk    (clk),
    .rst_n  (rst_n),
    .cntclk (cntclk),
    .count  (count_now),
    .edges  (edges_now)
  );

  // calibration windows, in CNTCLK edges
  logic                   window_enable, window_start, window_done;
  logic [12:0]            window_cycles;
  logic [COUNT_WIDTH-1:0] window_count;

  pll_window #(.WIDTH(COUNT_WIDTH), .TIMER_WIDTH(13)) window (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (window_enable),
    .start     (window_start),
    .chain     (1'b0),
    .cycles    (window_cycles),
    .count_now (edges_now),
    // the sequencer waits on done alone
    /* verilator lint_off PINCONNECTEMPTY */
    .running   (),
    /* verilator lint_on PINCONNECTEMPTY */
    .done      (window_done),
    .count     (window_count)
  );

  // band and gain tables
  logic        band_write, gain_write;
  logic [10:0] write_data, band_count;
  logic [9:0]  gain;
  logic [4:0]  write_index, read_index, pick_index;
  logic [1:0]  curve;
  logic        cold_start;

  pll_tables tables (
    .clk         (clk),
    .rst_n       (rst_n),
    .clear       (cold_start),
    .band_write  (band_write),
    .gain_write  (gain_write),
    .write_index (write_index),
    .write_data  (write_data),
    .read_index  (read_index),
    .band_count  (band_count),
    .gain        (gain),
    .probe_index (table_index),
    .probe_data  (table_data),
    .curve       (curve)
  );

  // The table's scale is the calibrated entry of the band last measured over
  // its new count (Q2.14). It is applied to the target rather than to each
  // entry read, which is the same comparison with one product a write.
  logic        ratio_start, ratio_done;
  logic [10:0] measured;
  logic [15:0] ratio;
  logic [5:0]  turns;
  logic [15:0] scaled_turns;

  pll_ratio divider (
    .clk         (clk),
    .rst_n       (rst_n),
    .clear       (cold_start),
    .start       (ratio_start),
    .numerator   (band_count),
    .denominator (measured),
    .done        (ratio_done),
    .ratio       (ratio)
  );

  pll_scale scale (
    .turns        (turns),
    .ratio        (ratio),
    .scaled_turns (scaled_turns)
  );

  // band pick and tap
  logic       pick_start, pick_check, pick_busy, pick_done, pick_out_of_reach, pick_keep;
  logic [4:0] pick_band;
  logic [1:0] pick_tap;

  assign read_index = pick_busy ? pick_index : band;

  pll_pick pick (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (pick_start),
    .check        (pick_check),
    .present      (band),
    .scaled_turns (scaled_turns),
    .curve        (curve),
    .read_index   (pick_index),
    .band_count   (band_count),
    .gain         (gain),
    .busy         (pick_busy),
    .done         (pick_done),
    .band         (pick_band),
    .tap          (pick_tap),
    .out_of_reach (pick_out_of_reach),
    .keep         (pick_keep)
  );

  // pump trim
  logic       trim_start, trim_done, trim_out_of_range;
  logic [3:0] trim_code;

  pll_trim #(.KVN_NOMINAL(KVN_NOMINAL), .TOLERANCE_PCT(TRIM_TOLERANCE_PCT)) trimmer (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (trim_start),
    .gain         (gain),
    .band_count   (band_count),
    .scaled_turns (scaled_turns),
    .curve        (curve),
    .done         (trim_done),
    .code         (trim_code),
    .out_of_range (trim_out_of_range)
  );

  // EBRM word protocol
  logic       word_request, word_ready, loop_closed;
  logic [2:0] target_s;
  logic [6:0] target_r;

  pll_word word (
    .clk        (clk),
    .rst_n      (rst_n),
    .run        (loop_closed),
    .request    (word_request),
    .s          (target_s),
    .r          (target_r),
    .ready      (word_ready),
    .ebrm_s     (ebrm_s),
    .ebrm_r     (ebrm_r),
    .ebrm_load  (ebrm_load),
    .ebrm_rst_n (ebrm_rst_n)
  );

  // lock detector
  logic lock_enable, lock_restart, lock_locked, lock_lost;

  pll_lock #(.WIDTH(COUNT_WIDTH)) lock (
    .clk        (clk),
    .rst_n      (rst_n),
    .enable     (lock_enable),
    .restart    (lock_restart),
    .turns      (turns),
    .count_now  (count_now),
    .locked     (lock_locked),
    .lost       (lock_lost),
    .last_count (lock_count)
  );

  // sequencer
  pll_sequencer #(
    .TAP_PRESET_CYCLES    (TAP_PRESET_CYCLES),
    .WIDE_PRESET_CYCLES   (WIDE_PRESET_CYCLES),
    .RETURN_PRESET_CYCLES (RETURN_PRESET_CYCLES),
    .RAIL_PRESET_CYCLES   (RAIL_PRESET_CYCLES),
    .BAND_SETTLE_CYCLES   (BAND_SETTLE_CYCLES),
    .LOCK_TIMEOUT_CYCLES  (LOCK_TIMEOUT_CYCLES)
  ) sequencer (
    .clk               (clk),
    .rst_n             (rst_n),
    .enable            (enable),
    .recalibrate       (recalibrate),
    .word_pending      (word_pending),
    .word_accepted     (word_accepted),
    .word_refused      (word_refused),
    .word_s            (word_s),
    .word_r            (word_r),
    .word_take         (word_take),
    .window_enable     (window_enable),
    .window_start      (window_start),
    .window_cycles     (window_cycles),
    .window_done       (window_done),
    .window_count      (window_count),
    .band_write        (band_write),
    .gain_write        (gain_write),
    .write_index       (write_index),
    .write_data        (write_data),
    .pick_start        (pick_start),
    .pick_check        (pick_check),
    .pick_done         (pick_done),
    .pick_band         (pick_band),
    .pick_tap          (pick_tap),
    .pick_out_of_reach (pick_out_of_reach),
    .pick_keep         (pick_keep),
    .trim_start        (trim_start),
    .trim_done         (trim_done),
    .trim_code         (trim_code),
    .trim_out_of_range (trim_out_of_range),
    .cold_start        (cold_start),
    .ratio_start       (ratio_start),
    .measured          (measured),
    .ratio_done        (ratio_done),
    .word_request      (word_request),
    .target_s          (target_s),
    .target_r          (target_r),
    .turns             (turns),
    .word_ready        (word_ready),
    .lock_enable       (lock_enable),
    .lock_restart      (lock_restart),
    .lock_locked       (lock_locked),
    .lock_lost         (lock_lost),
    .bias_en           (bias_en),
    .preset_en         (preset_en),
    .preset_sel        (preset_sel),
    .loop_closed       (loop_closed),
    .band              (band),
    .trim              (trim),
    .locked            (locked),
    .calibrated        (calibrated),
    .busy              (busy),
    .error             (error),
    .state_code        (state_code)
  );

  assign pfd_rst_n = loop_closed;
  assign cnt_rst_n = bias_en;

endmodule

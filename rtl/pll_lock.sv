`timescale 1ps / 1fs

module pll_lock #(
  parameter int WIDTH = 14
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic [5:0]       turns,
  input  logic [WIDTH-1:0] count_now,
  output logic             locked,
  output logic             lost,
  output logic [WIDTH-1:0] last_count
);

  // 5120 REF cycles hold 128 (S+|R|) CNTCLK cycles when S = 5
  localparam int WINDOW = 5120;
  localparam int TOLERANCE = 1;
  localparam int MISSES_TO_LOSE = 2;

  logic             window_running, window_done;
  logic [WIDTH-1:0] window_count;

  pll_window #(.WIDTH(WIDTH), .TIMER_WIDTH(13)) window (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (enable),
    .start     (enable & ~window_running),
    .cycles    (13'(WINDOW)),
    .count_now (count_now),
    .running   (window_running),
    .done      (window_done),
    .count     (window_count)
  );

  // bounds of a good window
  logic [WIDTH:0] expected, low_bound, high_bound, reading;
  logic           in_range;

  assign expected   = (WIDTH + 1)'({turns, 7'b0});
  assign low_bound  = expected - (WIDTH + 1)'(TOLERANCE);
  assign high_bound = expected + (WIDTH + 1)'(TOLERANCE);
  assign reading    = {1'b0, window_count};
  assign in_range   = reading >= low_bound && reading <= high_bound;

  // declare on one good window, lose after consecutive misses
  logic [1:0] misses;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked     <= 1'b0;
      lost       <= 1'b0;
      misses     <= '0;
      last_count <= '0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        locked <= 1'b0;
        misses <= '0;
      end else if (window_done) begin
        last_count <= window_count;
        if (in_range) begin
          locked <= 1'b1;
          misses <= '0;
        end else if (locked) begin
          if (misses == 2'(MISSES_TO_LOSE - 1)) begin
            locked <= 1'b0;
            lost   <= 1'b1;
            misses <= '0;
          end else begin
            misses <= misses + 1'b1;
          end
        end
      end
    end
  end

endmodule

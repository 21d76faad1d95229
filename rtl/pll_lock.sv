`timescale 1ps / 1fs

module pll_lock #(
  parameter int WIDTH = 14
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             restart,
  input  logic [5:0]       turns,
  input  logic [WIDTH-1:0] count_now,
  output logic             locked,
  output logic             lost,
  output logic [WIDTH-1:0] last_count
);

  // 5120 REF cycles hold 128 (S+|R|) CNTCLK cycles when S = 5
  localparam int WINDOW = 5120;
  localparam int SETTLE_CYCLES = 1280;
  localparam int LOCK_SPAN = 1;
  localparam int LOSS_SPAN = 2;
  localparam int MISS_LIMIT = 2;
  localparam int WINDOWS_TO_LOCK = 4;

  // contiguous windows from the closing on
  logic             window_running, window_done;
  logic [WIDTH-1:0] window_count;

  pll_window #(.WIDTH(WIDTH), .TIMER_WIDTH(13)) window (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (enable),
    .start     (enable & ~window_running),
    .chain     (1'b1),
    .cycles    (13'(WINDOW)),
    .count_now (count_now),
    .running   (window_running),
    .done      (window_done),
    .count     (window_count)
  );

  // miss of the window just ended, and the sum with it
  logic signed [WIDTH+1:0] miss, sum, sum_next, miss_abs, sum_abs;

  assign miss     = $signed({2'b0, window_count}) - $signed((WIDTH + 2)'({turns, 7'b0}));
  assign sum_next = sum + miss;
  assign miss_abs = miss < 0 ? -miss : miss;
  assign sum_abs  = sum_next < 0 ? -sum_next : sum_next;

  // The origin is the first boundary at least SETTLE_CYCLES after the closing
  // or the last restart, so the acquisition's own phase is never summed.
  logic [10:0] settle;
  logic        settled, summing, stopped;
  logic [2:0]  good;

  assign settled = settle == 11'(SETTLE_CYCLES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle     <= '0;
      summing    <= 1'b0;
      stopped    <= 1'b0;
      good       <= '0;
      sum        <= '0;
      locked     <= 1'b0;
      lost       <= 1'b0;
      last_count <= '0;
    end else begin
      lost <= 1'b0;
      if (window_done) last_count <= window_count;

      if (!enable || restart) begin
        settle  <= '0;
        summing <= 1'b0;
        stopped <= 1'b0;
        good    <= '0;
        sum     <= '0;
        locked  <= 1'b0;
      end else begin
        if (!settled) settle <= settle + 1'b1;

        if (window_done) begin
          if (summing) begin
            sum <= sum_next;
            if (sum_abs > (WIDTH + 2)'(LOSS_SPAN) || miss_abs > (WIDTH + 2)'(MISS_LIMIT)) begin
              lost    <= 1'b1;
              locked  <= 1'b0;
              summing <= 1'b0;
              stopped <= 1'b1;
            end else if (sum_abs <= (WIDTH + 2)'(LOCK_SPAN)) begin
              if (good == 3'(WINDOWS_TO_LOCK - 1)) locked <= 1'b1;
              else                                 good <= good + 1'b1;
            end else begin
              good <= '0;
            end
          end else if (settled && !stopped) begin
            summing <= 1'b1;
          end
        end
      end
    end
  end

endmodule

`timescale 1ps / 1fs

module pll_window #(
  parameter int WIDTH = 14,
  parameter int TIMER_WIDTH = 13
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   enable,
  input  logic                   start,
  input  logic                   chain,
  input  logic [TIMER_WIDTH-1:0] cycles,
  input  logic [WIDTH-1:0]       count_now,
  output logic                   running,
  output logic                   done,
  output logic [WIDTH-1:0]       count
);

  logic [WIDTH-1:0]       snapshot;
  logic [TIMER_WIDTH-1:0] remaining;

  // count_now is sampled at the start and after exactly `cycles` clocks; with
  // chain set, the sample that ends one window also starts the next
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running   <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
      snapshot  <= '0;
      remaining <= '0;
    end else begin
      done <= 1'b0;
      if (!enable) begin
        running <= 1'b0;
      end else if (start) begin
        running   <= 1'b1;
        snapshot  <= count_now;
        remaining <= cycles - 1'b1;
      end else if (running) begin
        if (remaining == '0) begin
          running   <= chain;
          done      <= 1'b1;
          count     <= count_now - snapshot;
          snapshot  <= count_now;
          remaining <= cycles - 1'b1;
        end else begin
          remaining <= remaining - 1'b1;
        end
      end
    end
  end

endmodule

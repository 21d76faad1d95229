`timescale 1ps / 1fs

module pfd_model (
  input  logic REF,
  input  logic FB,
  input  logic RSTB,
  output logic UP,
  output logic DN,
  output real  time_error,
  output real  ref_time,
  output int   events
);

  real fb_time;
  logic clearing;

  initial begin
    UP = 1'b0;
    DN = 1'b0;
    clearing = 1'b0;
    time_error = 0.0;
    ref_time = 0.0;
    events = 0;
  end

  // state flip-flops, deaf while the reset pulse clears them
  always @(posedge REF) begin
    if (RSTB && !clearing && !UP) begin
      ref_time = $realtime;
      UP = 1'b1;
    end
  end

  always @(posedge FB) begin
    if (RSTB && !clearing && !DN) begin
      fb_time = $realtime;
      DN = 1'b1;
    end
  end

  // clear when both are up
  // The clear is a nonblocking write, because Verilator 5.046 loses the
  // falling edges of a blocking write made here after the delay, and the
  // pump then never sees its switches open.
  always @(posedge UP or posedge DN) begin
    if (UP && DN && !clearing) begin
      clearing = 1'b1;
      time_error = fb_time - ref_time;
      events++;
      #(dawrim_params::pfd_reset * 1e12);
      UP <= 1'b0;
      DN <= 1'b0;
      clearing <= 1'b0;
    end
  end

  always @(negedge RSTB) begin
    UP = 1'b0;
    DN = 1'b0;
  end

endmodule

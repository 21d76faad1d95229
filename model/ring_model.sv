`timescale 1ps / 1fs

module ring_model (
  input  dawrim_params::filter_segment_t filter,
  input  logic [4:0] BAND,
  output logic       P,
  output logic       N,
  output real        VCTRL,
  output real        frequency,
  output real        phase,
  output real        edge_time
);

  // Each half period takes the frequency of its first instant, and the
  // next edge is placed at an absolute time so that rounding to the time
  // precision never accumulates.
  initial begin
    real next;

    P = 1'b0;
    N = 1'b1;
    phase = 0.0;
    wait (filter.valid);
    edge_time = $realtime;
    next = edge_time;
    forever begin
      VCTRL = dawrim_params::filter_voltage(filter, 2, $realtime);
      frequency = dawrim_params::ring_output(int'(BAND), VCTRL);
      if (!(frequency > 0.0)) $fatal(1, "ring: no frequency at %f V", VCTRL);
      next += 0.5e12 / frequency;
      #(next - $realtime);
      P = ~P;
      N = ~N;
      phase += 0.5;
      edge_time = next;
    end
  end

endmodule

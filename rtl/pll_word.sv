`timescale 1ps / 1fs

module pll_word (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       request,
  input  logic [2:0] s,
  input  logic [6:0] r,
  output logic       ready,
  output logic [6:0] ebrm_s,
  output logic [6:0] ebrm_r,
  output logic       ebrm_load,
  output logic       ebrm_rst_n
);

  // The EBRM's LOAD retimer has no reset. LOAD is held high with the word
  // steady while the EBRM is in reset and for two REF cycles after, so its
  // latches hold the word before the first add.
  localparam logic [6:0] RESET_S = 7'd5;
  localparam logic [6:0] RESET_R = 7'b1101101;

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SETTLE = 2'd1,
    HIGH   = 2'd2
  } phase_t;

  phase_t     phase;
  logic       run_delayed, held, pending, high_count;
  logic [1:0] since_fall;
  logic [2:0] next_s;
  logic [6:0] next_r;

  assign ebrm_rst_n = run;
  assign held       = ~run | ~run_delayed;
  assign ready      = phase == IDLE && !pending && !request;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      run_delayed <= 1'b0;
      pending     <= 1'b0;
      high_count  <= 1'b0;
      since_fall  <= '0;
      next_s      <= RESET_S[2:0];
      next_r      <= RESET_R;
      ebrm_s      <= RESET_S;
      ebrm_r      <= RESET_R;
      ebrm_load   <= 1'b1;
    end else begin
      run_delayed <= run;

      if (ebrm_load)               since_fall <= '0;
      else if (since_fall != 2'd2) since_fall <= since_fall + 1'b1;

      if (request) begin
        pending <= 1'b1;
        next_s  <= s;
        next_r  <= r;
      end

      // word moves only with LOAD low, two cycles after it fell
      case (phase)
        IDLE: begin
          if (pending && !request) begin
            if (ebrm_load) begin
              ebrm_load <= 1'b0;
            end else if (since_fall == 2'd2) begin
              ebrm_s  <= {4'b0, next_s};
              ebrm_r  <= next_r;
              pending <= 1'b0;
              phase   <= SETTLE;
            end
          end else begin
            ebrm_load <= held;
          end
        end
        SETTLE: begin
          ebrm_load  <= 1'b1;
          high_count <= 1'b0;
          phase      <= HIGH;
        end
        default: begin
          high_count <= 1'b1;
          if (high_count) begin
            ebrm_load <= held;
            phase     <= IDLE;
          end
        end
      endcase
    end
  end

endmodule

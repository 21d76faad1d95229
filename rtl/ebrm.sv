`timescale 1ps / 1fs

// Cycle-accurate to the transistor EBRM, half-period edges included.
// Words must keep S from 1 to 7 and R from -64 to -(S+1). The transistor
// data register holds S[2:0] and R[5:0] only, and the sign bit of the sum
// is the inverted carry into bit 6, which is right only for such words.
module ebrm (
  input  logic       clk,
  input  logic       clkb,
  input  logic [6:0] s,
  input  logic [6:0] r,
  input  logic       load,
  input  logic       rst_n,
  output logic       fb,
  output logic [6:0] acc,
  output logic       sel
);

  // reset release, two flip-flops
  logic release_meta, released;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_meta <= 1'b0;
      released     <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      released     <= release_meta;
    end
  end

  // load retiming, two flip-flops
  // Not reset, so a word loaded while rst_n is low still reaches the latches.
  logic load_meta, load_sync;

  always_ff @(posedge clk) begin
    load_meta <= load;
    load_sync <= load_meta;
  end

  // data register, latches open while the retimed load is high
  logic [2:0] s_word, s_input;
  logic [5:0] r_word, r_input;

  assign s_input = s[2:0];
  assign r_input = r[5:0];

  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0] unused_bits;
  assign unused_bits = {s[6:3], r[6]};
  /* verilator lint_on UNUSEDSIGNAL */

  always_latch begin
    if (load_sync) begin
      s_word = s_input;
      r_word = r_input;
    end
  end

  // one-cycle select loop
  logic [6:0] addend, acc_next;

  assign sel      = acc[6];
  assign addend   = sel ? {1'b0, 3'b000, s_word} : {1'b1, r_word};
  assign acc_next = acc + addend;

  always_ff @(posedge clk or negedge released) begin
    if (!released) acc <= 7'd0;
    else           acc <= acc_next;
  end

  // phase choice, one cycle ahead
  // A pass follows every negative ACC with ACC + S >= 0, and its residue is
  // A = ACC + S. The complement phase, half a period earlier, is taken when
  // 2A >= S, which is ACC + floor(S/2) >= 0. With ACC negative and
  // floor(S/2) <= 3 that is ACC[5:2] all ones and a carry out of
  // ACC[1:0] + S[2:1].
  logic half_carry, early_next, early;

  assign half_carry = (acc[1] & s_word[2]) | ((acc[1] | s_word[2]) & acc[0] & s_word[1]);
  assign early_next = sel & (&acc[5:2]) & half_carry;

  always_ff @(posedge clk or negedge released) begin
    if (!released) early <= 1'b0;
    else           early <= early_next;
  end

  // pulse logic, two latch-based clock gates
  // The CLK gate of the pass in cycle n opens on the CLK edge that ends the
  // cycle; the CLKB gate opens half a period before it. FB stays low until
  // the release has passed both flip-flops, and the first pass follows on
  // the next CLK edge with ACC still zero.
  logic enable_clk, gate_clk, gate_clkb;

  assign enable_clk = ~sel & ~early & released;

  always_latch begin
    if (!clk) gate_clk = enable_clk;
  end

  always_latch begin
    if (!clkb) gate_clkb = early;
  end

  assign fb = released & ((clk & gate_clk) | (clkb & gate_clkb));

endmodule

`timescale 1ps / 1fs

module pll_ctrl_reset_tb;

  // REF 250 MHz; the ring at 3.1 GHz gives CK at 1.55 GHz and CNTCLK at 193.75 MHz
  logic clk = 1'b0;
  logic ck = 1'b0;
  logic cntclk = 1'b0;

  always #2000 clk = ~clk;
  always #322.580 ck = ~ck;
  always #2580.645 cntclk = ~cntclk;

  // every input unknown until reset
  logic rst_n = 1'bx;
  logic [2:0] reg_addr = 'x;
  logic [15:0] reg_wdata = 'x;
  logic reg_we = 1'bx;

  logic [15:0] reg_rdata;
  logic bias_en, preset_en, pfd_rst_n, cnt_rst_n, ebrm_load, ebrm_rst_n;
  logic [1:0] preset_sel;
  logic [4:0] band;
  logic [3:0] trim;
  logic [6:0] ebrm_s, ebrm_r, acc;
  logic fb, sel;

  pll_ctrl dut (
    .clk(clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(reg_rdata), .cntclk(cntclk), .bias_en(bias_en), .preset_en(preset_en),
    .preset_sel(preset_sel), .pfd_rst_n(pfd_rst_n), .cnt_rst_n(cnt_rst_n), .band(band), .trim(trim),
    .ebrm_s(ebrm_s), .ebrm_r(ebrm_r), .ebrm_load(ebrm_load), .ebrm_rst_n(ebrm_rst_n)
  );

  ebrm divider (
    .clk(ck), .clkb(~ck), .s(ebrm_s), .r(ebrm_r), .load(ebrm_load), .rst_n(ebrm_rst_n),
    .fb(fb), .acc(acc), .sel(sel)
  );

  // every output bit that is ever unknown while checking
  localparam int BITS = 16 + 1 + 1 + 2 + 1 + 1 + 5 + 4 + 7 + 7 + 1 + 1 + 1 + 7 + 1;

  logic [BITS-1:0] outputs, unknown = '0;
  bit checking = 1'b0;

  assign outputs = {reg_rdata, bias_en, preset_en, preset_sel, pfd_rst_n, cnt_rst_n, band, trim, ebrm_s,
                    ebrm_r, ebrm_load, ebrm_rst_n, fb, acc, sel};

  // sampled on every edge of every clock
  always @(clk or ck or cntclk) begin
    #1;
    if (checking)
      for (int i = 0; i < BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  end

  function automatic string name(int i);
    if (i >= 41) return $sformatf("reg_rdata[%0d]", i - 41);
    case (i)
      40: return "bias_en";
      39: return "preset_en";
      38, 37: return "preset_sel";
      36: return "pfd_rst_n";
      35: return "cnt_rst_n";
      34, 33, 32, 31, 30: return "band";
      29, 28, 27, 26: return "trim";
      25, 24, 23, 22, 21, 20, 19: return "ebrm_s";
      18, 17, 16, 15, 14, 13, 12: return "ebrm_r";
      11: return "ebrm_load";
      10: return "ebrm_rst_n";
      9: return "fb";
      8, 7, 6, 5, 4, 3, 2, 1: return "acc";
      default: return "sel";
    endcase
  endfunction

  // every register on the read port, one a cycle
  task automatic read_all();
    for (int a = 0; a < 8; a++) begin
      @(negedge clk);
      reg_addr = 3'(a);
    end
    @(negedge clk);
    reg_addr = 3'd2;
  endtask

  task automatic write(logic [2:0] address, logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    reg_addr = 3'd2;
  endtask

  int count;

  initial begin
    #(30000);

    // reset asserted between clock edges, inputs known from then on
    #(1234.5);
    rst_n = 1'b0;
    reg_addr = 3'd2;
    reg_wdata = '0;
    reg_we = 1'b0;
    repeat (2) @(posedge clk);
    checking = 1'b1;
    #(20000);

    // released away from every edge, then idle, enabled and reset while running
    #(777.7);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    read_all();
    write(3'd1, 16'h0562);
    write(3'd6, 16'h0025);
    read_all();
    write(3'd0, 16'h0001);
    repeat (500) @(posedge clk);
    read_all();

    #(1111.1);
    rst_n = 1'b0;
    #(5000);
    read_all();
    #(333.3);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    read_all();
    write(3'd0, 16'h0001);
    repeat (300) @(posedge clk);
    read_all();

    count = 0;
    for (int i = 0; i < BITS; i++)
      if (unknown[i]) begin
        $display("unknown after reset: %s", name(i));
        count++;
      end
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule

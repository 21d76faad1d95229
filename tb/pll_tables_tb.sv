`timescale 1ps / 1fs

module pll_tables_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic clear = 1'b0;
  logic band_write = 1'b0;
  logic gain_write = 1'b0;
  logic [4:0] write_index = '0;
  logic [10:0] write_data = '0;
  logic [4:0] read_index = '0;
  logic [5:0] probe_index = '0;
  logic [10:0] band_count, probe_data;
  logic [9:0] gain;
  logic [1:0] curve;

  always #2000 clk = ~clk;

  pll_tables dut (
    .clk(clk), .rst_n(rst_n), .clear(clear), .band_write(band_write), .gain_write(gain_write),
    .write_index(write_index), .write_data(write_data), .read_index(read_index), .band_count(band_count),
    .gain(gain), .probe_index(probe_index), .probe_data(probe_data), .curve(curve)
  );

  int failures = 0;

  task automatic fail(string text);
    $display("FAIL %s", text);
    failures++;
  endtask

  // entry k of a table whose 32 entries sum to `total`, spread as evenly as
  // whole numbers allow
  function automatic int share(int total, int k);
    return total / 32 + (k < total % 32 ? 1 : 0);
  endfunction

  task automatic pulse_clear();
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
  endtask

  // the band table first, then the gain table, codes in a scrambled order
  task automatic load(int band_total, int gain_total);
    int code;
    for (int k = 0; k < 32; k++) begin
      code = (k * 13 + 7) % 32;
      @(negedge clk);
      band_write = 1'b1;
      write_index = 5'(code);
      write_data = 11'(share(band_total, k));
    end
    @(negedge clk);
    band_write = 1'b0;
    for (int k = 0; k < 32; k++) begin
      code = (k * 13 + 7) % 32;
      @(negedge clk);
      gain_write = 1'b1;
      write_index = 5'(code);
      write_data = 11'(share(gain_total, k));
    end
    @(negedge clk);
    gain_write = 1'b0;
  endtask

  task automatic entries(int band_total, int gain_total, string name);
    int code, bad = 0;
    for (int k = 0; k < 32; k++) begin
      code = (k * 13 + 7) % 32;
      read_index = 5'(code);
      probe_index = 6'(code);
      #1;
      if (band_count != 11'(share(band_total, k)) || probe_data != 11'(share(band_total, k))) bad++;
      probe_index = 6'(32 + code);
      #1;
      if (gain != 10'(share(gain_total, k)) || probe_data != 11'(share(gain_total, k))) bad++;
    end
    if (bad != 0) fail($sformatf("%s: %0d entries read back wrong", name, bad));
  endtask

  // a table set whose mean gain lies just below or at a curve limit
  task automatic check_curve(int band_total, int gain_total, int expected, string name);
    pulse_clear();
    load(band_total, gain_total);
    @(negedge clk);
    entries(band_total, gain_total, name);
    if (curve != 2'(expected))
      fail($sformatf("%s: curve %0d for a mean gain of %0.6f, expected %0d", name, curve,
                     gain_total / (4.0 * band_total), expected));
    else
      $display("%s: band sum %0d, gain sum %0d, mean gain %0.6f: curve %0d", name, band_total, gain_total,
               gain_total / (4.0 * band_total), curve);
  endtask

  // least gain sum that reaches LIMIT over a band sum
  function automatic int reaching(int limit, int band_total);
    return (limit * band_total + 4095) / 4096;
  endfunction

  int limits [2];
  int band_totals [3] = '{28800, 32768, 9637};

  initial begin
    limits[0] = pll_shape::LIMIT_0;
    limits[1] = pll_shape::LIMIT_1;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    $display("limits: mean gain %0.6f and %0.6f", limits[0] / 16384.0, limits[1] / 16384.0);
    foreach (band_totals[b])
      for (int l = 0; l < 2; l++) begin
        check_curve(band_totals[b], reaching(limits[l], band_totals[b]) - 1, l,
                    $sformatf("just below limit %0d", l));
        check_curve(band_totals[b], reaching(limits[l], band_totals[b]), l + 1,
                    $sformatf("at limit %0d", l));
      end

    // clear restarts both sums and leaves the entries
    check_curve(9600, 9600, 2, "far above limit 1");
    pulse_clear();
    if (dut.band_sum != '0 || dut.gain_sum != '0)
      fail($sformatf("clear left the sums at %0d and %0d", dut.band_sum, dut.gain_sum));
    entries(9600, 9600, "after clear");
    check_curve(32768, reaching(limits[0], 32768) - 1, 0, "after the set far above limit 1");

    if (failures == 0) $display("pll_tables_tb: PASS");
    else               $display("pll_tables_tb: %0d failures", failures);
    $finish;
  end

endmodule

`timescale 1ps / 1fs

module assert_tb;

  // CK and REF edges never coincide: CK edges fall on half picoseconds
  localparam real CK_PERIOD = 417.0;
  localparam real REF_PERIOD = 4000.0;

  logic CK, CKB, CK_SKIPPED, skip, RSTB, LOAD;
  logic [6:0] S, R, R_OFF;

  initial begin
    CK = 1'b0;
    forever #(CK_PERIOD / 2) CK = ~CK;
  end

  assign CKB = ~CK;
  assign CK_SKIPPED = CK & ~skip;
  assign R_OFF = R + 7'd1;

  // the EBRM, one latching R one off, and one that misses a CK edge
  logic [6:0] good_acc, off_acc, skipped_acc;
  logic good_sel, off_sel, skipped_sel, good_fb, off_fb, skipped_fb;

  ebrm good (
    .clk(CK), .clkb(CKB), .s(S), .r(R), .load(LOAD), .rst_n(RSTB),
    .fb(good_fb), .acc(good_acc), .sel(good_sel)
  );

  ebrm r_off (
    .clk(CK), .clkb(CKB), .s(S), .r(R_OFF), .load(LOAD), .rst_n(RSTB),
    .fb(off_fb), .acc(off_acc), .sel(off_sel)
  );

  ebrm skipped (
    .clk(CK_SKIPPED), .clkb(CKB), .s(S), .r(R), .load(LOAD), .rst_n(RSTB),
    .fb(skipped_fb), .acc(skipped_acc), .sel(skipped_sel)
  );

  // a register between Select and the adder, so each add uses the Select of the add before
  logic [6:0] late_acc;
  logic [1:0] late_release;
  logic late_select;

  always @(posedge CK or negedge RSTB) begin
    if (!RSTB) begin
      late_release <= '0;
      late_acc <= '0;
      late_select <= 1'b0;
    end else begin
      late_release <= {late_release[0], 1'b1};
      if (late_release[1]) begin
        late_select <= late_acc[6];
        late_acc <= late_acc + (late_select ? S : R);
      end
    end
  end

  // one checker on each
  dawrim_params::select_checker good_check = new("good");
  dawrim_params::select_checker off_check = new("r_off");
  dawrim_params::select_checker skipped_check = new("skipped");
  dawrim_params::select_checker late_check = new("late");

  always @(negedge RSTB) begin
    good_check.clear();
    off_check.clear();
    skipped_check.clear();
    late_check.clear();
  end

  always @(posedge CK) begin
    good_check.clock_edge(good_sel, good_acc, S, R, LOAD, RSTB);
    off_check.clock_edge(off_sel, off_acc, S, R, LOAD, RSTB);
    skipped_check.clock_edge(skipped_sel, skipped_acc, S, R, LOAD, RSTB);
    late_check.clock_edge(late_acc[6], late_acc, S, R, LOAD, RSTB);
  end

  // word protocol of the logic, in REF cycles
  task automatic cycles(real count);
    #(count * REF_PERIOD);
  endtask

  task automatic write_word(int r);
    LOAD = 1'b0;
    cycles(2);
    R = 7'(r);
    cycles(1);
    LOAD = 1'b1;
  endtask

  task automatic skip_one_edge();
    @(negedge CK);
    #1 skip = 1'b1;
    @(negedge CK);
    #1 skip = 1'b0;
  endtask

  task automatic select_cases();
    int words [3] = '{-43, -37, -20};

    S = 7'd5;
    R = 7'(-19);
    LOAD = 1'b1;
    RSTB = 1'b0;
    skip = 1'b0;

    // release, then words after the reset
    cycles(10.25);
    RSTB = 1'b1;
    cycles(2);
    LOAD = 1'b0;
    cycles(50);
    skip_one_edge();
    cycles(50);
    foreach (words[k]) begin
      write_word(words[k]);
      cycles(2);
      LOAD = 1'b0;
      cycles(100);
    end

    // reset while running, a word loaded during it
    RSTB = 1'b0;
    cycles(3);
    write_word(-26);
    cycles(4);
    RSTB = 1'b1;
    cycles(2);
    LOAD = 1'b0;
    cycles(100);

    // LOAD left high, as the loop testbench holds it
    write_word(-31);
    cycles(100);

    $display("select_edges %0d", good_check.edges);
    $display("select good %0d", good_check.failures);
    $display("select r_off %0d", off_check.failures);
    $display("select skipped %0d", skipped_check.failures);
    $display("select late %0d", late_check.failures);
  endtask

  // band reach, trim and loop gain on the parameter set of +params=
  function automatic int failures_of_reach(int band, real target);
    int previous = dawrim_params::assertion_failures;
    dawrim_params::check_reach(band, target);
    return dawrim_params::assertion_failures - previous;
  endfunction

  function automatic int failures_of_trim(int code, int gain, real ratio, real shape);
    int previous = dawrim_params::assertion_failures;
    dawrim_params::check_trim(code, gain, ratio, shape);
    return dawrim_params::assertion_failures - previous;
  endfunction

  function automatic int failures_of_gain(int band, int code, real vctrl, real ratio);
    int previous = dawrim_params::loop_gain_misses;
    dawrim_params::check_loop_gain(band, code, vctrl, ratio);
    return dawrim_params::loop_gain_misses - previous;
  endfunction

  function automatic void reach(string name, int band, real target, real scale, real ceiling,
                                real slope);
    dawrim_params::ring_scale = scale;
    dawrim_params::ring_ceiling = ceiling;
    dawrim_params::ring_slope = slope;
    $display("reach %0s %0d", name, failures_of_reach(band, target));
    dawrim_params::ring_scale = 1.0;
    dawrim_params::ring_ceiling = 0.0;
    dawrim_params::ring_slope = 1.0;
  endfunction

  task automatic table_cases();
    int turns [4] = '{24, 30, 36, 48};
    int bands [3] = '{5, 15, 27};
    real voltages [3] = '{0.25, 0.35, 0.45};
    real ties [5] = '{0.5, 7.48, 7.5, 7.52, 14.5};
    int accepted;
    real kvn;

    reach("inside", 15, 3.6e9, 1.0, 0.0, 1.0);
    reach("below", 15, 3.3e9, 1.0, 0.0, 1.0);
    reach("above", 15, 3.9e9, 1.0, 0.0, 1.0);
    reach("top", 15, 3.8e9, 1.0, 0.0, 1.0);
    reach("scaled_down", 15, 3.6e9, 0.92, 0.0, 1.0);
    reach("scaled_up", 15, 3.9e9, 1.05, 0.0, 1.0);
    reach("capped", 15, 3.6e9, 1.0, 3.55e9, 1.0);
    reach("half_slope", 15, 3.8e9, 1.0, 0.0, 0.5);
    reach("falling_inside", 15, 3.6e9, 1.0, 0.0, -1.0);
    reach("falling_below", 15, 3.3e9, 1.0, 0.0, -1.0);
    reach("falling_above", 15, 3.8e9, 1.0, 0.0, -1.0);

    // codes accepted for each gain entry, one bit a code
    foreach (turns[i]) begin
      for (int gain = 10; gain <= 700; gain++) begin
        kvn = dawrim_params::table_kvn(gain, 2.0 * turns[i] / 5.0);
        accepted = 0;
        for (int code = 0; code < dawrim_params::CODES; code++)
          if (dawrim_params::trim_nearest(code, kvn)) accepted |= 1 << code;
        $display("trim %0d %0d %0d", turns[i], gain, accepted);
      end
    end

    for (int code = 5; code <= 7; code++)
      $display("trim_check %0d %0d", code, failures_of_trim(code, 105, 9.6, 1.0));
    for (int code = 4; code <= 6; code++)
      $display("trim_shape %0d %0d", code, failures_of_trim(code, 105, 9.6, 1.13));

    foreach (ties[i]) begin
      kvn = dawrim_params::KVN_NOMINAL * 2.0 ** ((7.5 - ties[i]) / 7.5);
      accepted = 0;
      for (int code = 0; code < dawrim_params::CODES; code++)
        if (dawrim_params::trim_nearest(code, kvn)) accepted |= 1 << code;
      $display("tie %0.2f %0d", ties[i], accepted);
    end

    foreach (bands[i])
      foreach (voltages[j])
        for (int code = 0; code < dawrim_params::CODES; code++)
          $display("gain %0d %0d %0.2f 14.4 %0.9f %0d", bands[i], code, voltages[j],
                   dawrim_params::loop_gain(bands[i], code, voltages[j], 14.4),
                   failures_of_gain(bands[i], code, voltages[j], 14.4));

    dawrim_params::ring_slope = 2.0;
    $display("gain_slope_2 %0.9f %0d", dawrim_params::loop_gain(15, 7, 0.35, 14.4),
             failures_of_gain(15, 7, 0.35, 14.4));
    dawrim_params::ring_slope = 1.0;
    dawrim_params::ring_scale = 0.5;
    $display("gain_scale_half %0.9f %0d", dawrim_params::loop_gain(15, 7, 0.35, 14.4),
             failures_of_gain(15, 7, 0.35, 14.4));
    dawrim_params::ring_scale = 1.0;
  endtask

  initial begin
    string path;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "assert_tb: +params= names no parameter file");
    dawrim_params::load(path);
    table_cases();
    select_cases();
    $display("done 1");
    $finish;
  end

endmodule

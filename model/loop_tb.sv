`timescale 1ps / 1fs

module loop_tb;

  localparam real REF_PERIOD = 1e12 / dawrim_params::F_REF;

  logic REF, RSTB_PFD, RSTB_EBRM, RSTB_CNT, BIAS_EN, PRESET_EN, LOAD, CLKOUT, CNTCLK;
  logic [1:0] PRESET_SEL;
  logic [3:0] TRIM;
  logic [4:0] BAND;
  logic [6:0] S, R;
  real VCTRL, frequency, time_error;

  dawrim_core dut (.*);

  string ref_path, out_path;
  int band_code, trim_code, s_word, r_word, preset_code;
  real start_c1, start_icp, start_vctrl, rest, stop, release_time, edges_from, edges_to;
  real origin, both_high;
  real ref_edges [$];
  real reset_min, reset_max;
  int p_rises, ck_rises, fb_rises, cntclk_falls, resets;
  int errors_file, periods_file, edges_file;
  bit closed, counting;

  function automatic real target();
    return 2.0 * dawrim_params::F_REF * real'(s_word + (-r_word)) / real'(s_word);
  endfunction

  function automatic real phase_at(real now);
    return dut.ring.phase + (now - dut.ring.edge_time) * 1e-12 * dut.ring.frequency;
  endfunction

  task automatic read_edges(string path);
    int fd, found;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "loop_tb: cannot open %s", path);
    forever begin
      found = $fscanf(fd, "%f", value);
      if (found != 1) break;
      ref_edges.push_back(value);
    end
    $fclose(fd);
    if (ref_edges.size() < 1) $fatal(1, "loop_tb: no reference edges in %s", path);
    for (int k = 1; k < ref_edges.size(); k++)
      if (ref_edges[k] <= ref_edges[k - 1]) $fatal(1, "loop_tb: reference edges out of order");
  endtask

  // settings
  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "loop_tb: +out= is required");
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "loop_tb: +band= is required");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "loop_tb: +trim= is required");
    if (!$value$plusargs("s=%d", s_word)) s_word = 5;
    if (!$value$plusargs("r=%d", r_word)) r_word = -19;
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "loop_tb: +stop= is required");
    if (!$value$plusargs("release=%f", release_time)) release_time = 3000.0;
    if (!$value$plusargs("vctrl=%f", start_vctrl)) $fatal(1, "loop_tb: +vctrl= is required");
    if (!$value$plusargs("c1=%f", start_c1)) start_c1 = start_vctrl;
    if (!$value$plusargs("icp=%f", start_icp)) start_icp = start_vctrl;
    if (!$value$plusargs("edges_from=%f", edges_from)) edges_from = 0.0;
    if (!$value$plusargs("edges_to=%f", edges_to)) edges_to = stop;
    closed = $value$plusargs("ref=%s", ref_path) != 0;
    if (closed) read_edges(ref_path);

    REF = 1'b0;
    RSTB_PFD = 1'b0;
    RSTB_EBRM = 1'b0;
    RSTB_CNT = 1'b0;
    BIAS_EN = 1'b1;
    PRESET_EN = $value$plusargs("preset=%d", preset_code) != 0;
    PRESET_SEL = PRESET_EN ? 2'(preset_code) : 2'd1;
    LOAD = 1'b1;
    TRIM = 4'(trim_code);
    BAND = 5'(band_code);
    S = 7'(s_word);
    R = 7'(r_word);
    origin = -1.0;
    counting = 1'b0;
    reset_min = 1e30;
    reset_max = -1.0;

    wait (dut.segment.valid);
    void'($value$plusargs("scale=%f", dawrim_params::ring_scale));
    void'($value$plusargs("ceiling=%f", dawrim_params::ring_ceiling));
    if ($value$plusargs("rest=%f", rest))
      dawrim_params::ring_correction = target() / dawrim_params::ring_frequency(band_code, rest);

    // the three nodes stay equal until the loop closes, so the ring runs steadily
    dut.filter.set_state(start_vctrl, start_vctrl, start_vctrl);

    errors_file = $fopen({out_path, ".errors"}, "w");
    periods_file = $fopen({out_path, ".periods"}, "w");
    edges_file = $fopen({out_path, ".edges"}, "w");
    if (errors_file == 0 || periods_file == 0 || edges_file == 0)
      $fatal(1, "loop_tb: cannot write %s.*", out_path);
  end

  // reset release, then the reference aligned with the feedback train
  // The first three FB pulses after the release are skipped, because the
  // EBRM passes a pulse every cycle until its reset has left the
  // synchroniser. The origin puts a uniform reference train at zero mean
  // error against the next pattern period, which assumes the ring runs at
  // the target.
  initial begin
    real fb_edges [5];

    wait (dawrim_params::loaded);
    #(release_time);
    RSTB_EBRM = 1'b1;
    RSTB_CNT = 1'b1;
    repeat (3) @(posedge dut.FB);
    for (int k = 0; k < 5; k++) begin
      @(posedge dut.FB);
      fb_edges[k] = $realtime;
    end
    origin = 5.0 * REF_PERIOD;
    for (int k = 0; k < 5; k++) origin += (fb_edges[k] - k * REF_PERIOD) / 5.0;
    $fwrite(periods_file, "# origin %0.4f\n", origin);

    // the filter is set and the detector released 1 ns before the first reference edge
    if (closed) begin
      #(origin + ref_edges[0] - 1000.0 - $realtime);
      PRESET_EN = 1'b0;
      dut.filter.set_state(start_c1, start_icp, start_vctrl);
      RSTB_PFD = 1'b1;
      foreach (ref_edges[k]) begin
        #(origin + ref_edges[k] - $realtime);
        REF = 1'b1;
        #(REF_PERIOD / 2);
        REF = 1'b0;
      end
    end
  end

  // records
  always @(posedge REF) begin
    $fwrite(periods_file, "%0.4f %0.9f %0.7f\n", $realtime - origin, phase_at($realtime),
            dut.ring.VCTRL);
  end

  always @(dut.pfd.events) begin
    if (dut.pfd.events > 0)
      $fwrite(errors_file, "%0.4f %0.4f\n", dut.pfd.ref_time - origin, dut.pfd.time_error);
  end

  always @(posedge CLKOUT) begin
    if (origin >= 0.0) begin
      counting = ($realtime - origin >= edges_from) && ($realtime - origin < edges_to);
      if (counting) begin
        $fwrite(edges_file, "%0.4f\n", dut.ring.edge_time - origin);
        p_rises++;
      end
    end
  end

  always @(posedge dut.CK) if (counting) ck_rises++;
  always @(posedge dut.FB) if (counting) fb_rises++;
  always @(negedge CNTCLK) if (counting) cntclk_falls++;

  always @(posedge dut.UP or posedge dut.DN) begin
    if (dut.UP && dut.DN) both_high = $realtime;
  end

  always @(negedge dut.UP) begin
    if (both_high >= 0.0) begin
      if ($realtime - both_high < reset_min) reset_min = $realtime - both_high;
      if ($realtime - both_high > reset_max) reset_max = $realtime - both_high;
      resets++;
      both_high = -1.0;
    end
  end

  // end of run
  initial begin
    int summary;

    both_high = -1.0;
    wait (origin >= 0.0);
    #(origin + stop - $realtime);
    summary = $fopen({out_path, ".summary"}, "w");
    if (summary == 0) $fatal(1, "loop_tb: cannot write %s.summary", out_path);
    $fwrite(summary, "origin %0.4f\n", origin);
    $fwrite(summary, "correction %0.12f\n", dawrim_params::ring_correction);
    $fwrite(summary, "p_rises %0d\nck_rises %0d\nfb_rises %0d\ncntclk_falls %0d\n",
            p_rises, ck_rises, fb_rises, cntclk_falls);
    $fwrite(summary, "resets %0d\nreset_min %0.4f\nreset_max %0.4f\n", resets, reset_min, reset_max);
    $fwrite(summary, "assertion_failures %0d\n", dawrim_params::assertion_failures);
    $fwrite(summary, "done 1\n");
    $fclose(summary);
    $fclose(errors_file);
    $fclose(periods_file);
    $fclose(edges_file);
    $finish;
  end

endmodule

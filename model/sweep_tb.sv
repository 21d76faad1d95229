`timescale 1ps / 1fs

module sweep_tb;

  localparam real REF_PERIOD = 1e12 / dawrim_params::F_REF;
  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] WORD = 3'd1;
  localparam logic [2:0] STATUS = 3'd2;
  localparam logic [2:0] BAND = 3'd3;
  localparam logic [2:0] TRIM = 3'd4;

  logic REF, rst_n, reg_we, CLKOUT;
  logic [2:0] reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  real VCTRL, frequency, time_error;

  dawrim_model dut (.*);

  int words [$];
  string out_path;
  real cold_wait, relock_wait, record_span, edge_span;
  int settings_file, trace_file, edges_file;

  function automatic real output_phase();
    return dut.core.ring.phase
         + ($realtime - dut.core.ring.edge_time) * 1e-12 * dut.core.ring.frequency;
  endfunction

  task automatic read_plan(string path);
    int fd, found, r;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sweep_tb: cannot open %s", path);
    forever begin
      found = $fscanf(fd, "%d", r);
      if (found != 1) break;
      words.push_back(r);
    end
    $fclose(fd);
    if (words.size() < 2) $fatal(1, "sweep_tb: the plan in %s holds fewer than two words", path);
  endtask

  // reference
  initial REF = 1'b0;
  always #(REF_PERIOD / 2) REF = ~REF;

  // register port, written and read between REF edges
  real write_time;

  task automatic write_register(logic [2:0] address, logic [15:0] data);
    @(negedge REF);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    write_time = $realtime + REF_PERIOD / 2;
    @(negedge REF);
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  task automatic read_register(logic [2:0] address, output logic [15:0] data);
    @(negedge REF);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = STATUS;
  endtask

  function automatic logic [15:0] word(int r);
    return {5'b0, 3'd5, 1'b0, 7'(r)};
  endfunction

  // output phase at every REF edge after a write
  bit recording, collecting, watching, reopened;
  int setting;
  real phase_origin, edge_origin, vctrl_sum, open_time;
  int vctrl_count;

  always @(posedge REF) begin
    if (recording)
      $fwrite(trace_file, "%0d %0.4f %0.9f\n", setting, $realtime - write_time,
              output_phase() - phase_origin);
    if (collecting) begin
      vctrl_sum += VCTRL;
      vctrl_count++;
    end
    if (watching && !dut.pfd_rst_n) begin
      reopened = 1'b1;
      open_time = $realtime;
    end
  end

  always @(posedge CLKOUT) begin
    if (collecting)
      $fwrite(edges_file, "%0d %0.4f\n", setting, dut.core.ring.edge_time - edge_origin);
  end

  // a STATUS bit, or the time allowed
  task automatic wait_status(int position, real limit, output bit seen, output real seen_time);
    real stop = $realtime + limit;

    seen = 1'b0;
    while (!seen && $realtime < stop) begin
      @(negedge REF);
      seen = reg_rdata[position];
    end
    seen_time = $realtime;
  endtask

  // LOCKED must read low after the write before its rise counts, so that a flag left over from
  // the old word, or cleared a cycle late, is never taken for the new lock
  task automatic wait_lock(real limit, output bit seen, output real seen_time);
    real stop = $realtime + limit;
    bit cleared = 1'b0;

    seen = 1'b0;
    while (!seen && $realtime < stop) begin
      @(negedge REF);
      if (!reg_rdata[0]) cleared = 1'b1;
      seen = cleared && reg_rdata[0];
    end
    seen_time = $realtime;
  endtask

  // calibration from cold, then every word of the plan in turn
  initial begin
    string plan_path;
    logic [15:0] band_before, band_after, trim_code, status;
    bit locked, calibrated;
    real locked_time, calibrated_time;

    if (!$value$plusargs("plan=%s", plan_path)) $fatal(1, "sweep_tb: +plan= is required");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "sweep_tb: +out= is required");
    if (!$value$plusargs("cold_wait=%f", cold_wait)) cold_wait = 1000e6;
    if (!$value$plusargs("wait=%f", relock_wait)) relock_wait = 330e6;
    if (!$value$plusargs("record=%f", record_span)) record_span = 12e6;
    if (!$value$plusargs("edges=%f", edge_span)) edge_span = 400e3;
    read_plan(plan_path);
    settings_file = $fopen({out_path, ".settings"}, "w");
    trace_file = $fopen({out_path, ".trace"}, "w");
    edges_file = $fopen({out_path, ".edges"}, "w");
    if (settings_file == 0 || trace_file == 0 || edges_file == 0)
      $fatal(1, "sweep_tb: cannot write %s.*", out_path);

    recording = 1'b0;
    collecting = 1'b0;
    watching = 1'b0;
    reg_we = 1'b0;
    reg_addr = STATUS;
    reg_wdata = '0;
    rst_n = 1'b0;
    #(10.5 * REF_PERIOD + 300.0);
    rst_n = 1'b1;
    repeat (4) @(negedge REF);

    calibrated = 1'b0;
    calibrated_time = -1.0;
    foreach (words[k]) begin
      setting = k;
      read_register(BAND, band_before);
      reopened = 1'b0;
      watching = k > 0;
      write_register(WORD, word(words[k]));
      if (k == 0) begin
        write_register(CTRL, 16'h0001);
        wait_status(1, cold_wait, calibrated, calibrated_time);
        calibrated_time -= write_time;
        wait_lock(cold_wait - calibrated_time, locked, locked_time);
      end else begin
        phase_origin = output_phase();
        recording = 1'b1;
        fork
          begin
            #(record_span);
            recording = 1'b0;
          end
        join_none
        wait_lock(relock_wait, locked, locked_time);
        wait (!recording);
      end
      watching = 1'b0;
      read_register(BAND, band_after);
      read_register(TRIM, trim_code);
      read_register(STATUS, status);

      // output edges and control voltage after lock, or after the time allowed
      @(posedge REF);
      edge_origin = $realtime;
      vctrl_sum = 0.0;
      vctrl_count = 0;
      collecting = 1'b1;
      #(edge_span);
      collecting = 1'b0;

      $fwrite(settings_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0.4f %0.4f %0.4f %0.9f\n", k, words[k],
              band_before[4:0], band_after[4:0], trim_code[3:0], status, locked, reopened,
              write_time, locked ? locked_time - write_time : -1.0,
              reopened ? open_time - write_time : -1.0, vctrl_sum / vctrl_count);
      $display("R %0d: band %0d, trim %0d, STATUS %h, %0s %0.2f us after the write", words[k],
               band_after[4:0], trim_code[3:0], status, locked ? "locked" : "not locked",
               (locked_time - write_time) / 1e6);
    end

    begin
      int summary;
      summary = $fopen({out_path, ".summary"}, "w");
      if (summary == 0) $fatal(1, "sweep_tb: cannot write %s.summary", out_path);
      $fwrite(summary, "calibrated %0.4f\n", calibrated ? calibrated_time : -1.0);
      $fwrite(summary, "assertion_failures %0d\n", dawrim_params::assertion_failures);
      $fwrite(summary, "loop_gain_checks %0d\n", dawrim_params::loop_gain_checks);
      $fwrite(summary, "loop_gain_misses %0d\n", dawrim_params::loop_gain_misses);
      $fwrite(summary, "loop_gain_error %0.6f\n", dawrim_params::loop_gain_error);
      $fwrite(summary, "done 1\n");
      $fclose(summary);
    end
    $fclose(settings_file);
    $fclose(trace_file);
    $fclose(edges_file);
    $finish;
  end

endmodule

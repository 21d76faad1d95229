`timescale 1ps / 1fs

module pll_trim_sweep_tb;

  parameter int KVN_NOMINAL = 95;
  parameter int TOLERANCE_PCT = 8;

  // one operation can take no longer than this many REF cycles
  localparam int LIMIT_CYCLES = 200;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #2000 clk = ~clk;

  // tables, read through the pick while it searches, as in pll_ctrl
  logic        clear = 1'b0;
  logic        band_write = 1'b0;
  logic        gain_write = 1'b0;
  logic [4:0]  write_index = '0;
  logic [10:0] write_data = '0;
  logic [4:0]  band = '0;
  logic [4:0]  read_index, pick_index;
  logic [10:0] band_count, probe_data;
  logic [9:0]  gain;
  logic [1:0]  curve;
  logic        pick_busy;

  assign read_index = pick_busy ? pick_index : band;

  pll_tables tables (
    .clk(clk), .rst_n(rst_n), .clear(clear), .band_write(band_write), .gain_write(gain_write),
    .write_index(write_index), .write_data(write_data), .read_index(read_index), .band_count(band_count),
    .gain(gain), .probe_index(6'd0), .probe_data(probe_data), .curve(curve)
  );

  logic        ratio_start = 1'b0;
  logic        ratio_done;
  logic [10:0] numerator = '0;
  logic [10:0] denominator = '0;
  logic [15:0] ratio;

  pll_ratio divider (
    .clk(clk), .rst_n(rst_n), .clear(1'b0), .start(ratio_start), .numerator(numerator),
    .denominator(denominator), .done(ratio_done), .ratio(ratio)
  );

  // target over the scale, as pll_ctrl forms it
  logic [5:0]  turns = 6'd24;
  logic [15:0] scale = 16'd16384;
  logic [15:0] scaled_turns;

  pll_scale scaling (.turns(turns), .ratio(scale), .scaled_turns(scaled_turns));

  logic       pick_start = 1'b0;
  logic       pick_check = 1'b0;
  logic       pick_done, out_of_reach, keep;
  logic [4:0] picked;
  logic [1:0] tap;

  pll_pick pick (
    .clk(clk), .rst_n(rst_n), .start(pick_start), .check(pick_check), .present(band),
    .scaled_turns(scaled_turns), .curve(curve), .read_index(pick_index), .band_count(band_count),
    .gain(gain), .busy(pick_busy), .done(pick_done), .band(picked), .tap(tap),
    .out_of_reach(out_of_reach), .keep(keep)
  );

  logic       trim_start = 1'b0;
  logic       trim_done, out_of_range;
  logic [3:0] code;

  pll_trim #(.KVN_NOMINAL(KVN_NOMINAL), .TOLERANCE_PCT(TOLERANCE_PCT)) trimmer (
    .clk(clk), .rst_n(rst_n), .start(trim_start), .gain(gain), .band_count(band_count),
    .scaled_turns(scaled_turns), .curve(curve), .done(trim_done), .code(code), .out_of_range(out_of_range)
  );

  // four-state, so that a digit read as x or z is seen
  integer id, entry [64], arguments [3];
  int fd, found, cycles, cases = 0;
  logic [8*16-1:0] operation;
  string path, fault = "";

  // a line's numbers after its operation word
  task automatic take(int count);
    for (int i = 0; i < count; i++) begin
      found = $fscanf(fd, "%d", arguments[i]);
      if (found != 1) fault = "too few numbers";
      else if ($isunknown(arguments[i]) || arguments[i] < 0) fault = "a value that is no count";
    end
  endtask

  // sums cleared, then the 32 band entries and the 32 gain entries
  task automatic write_tables();
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    for (int i = 0; i < 64; i++) begin
      band_write  = i < 32;
      gain_write  = i >= 32;
      write_index = 5'(i % 32);
      write_data  = 11'(entry[i]);
      @(negedge clk);
    end
    band_write = 1'b0;
    gain_write = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "pll_trim_sweep_tb: +stimulus= is required");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pll_trim_sweep_tb: cannot open %s", path);

    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    forever begin
      found = $fscanf(fd, "%s", operation);
      if (found != 1) break;
      found = $fscanf(fd, "%d", id);
      if (found != 1 || $isunknown(id) || id < 0) fault = "no case number";

      // table: 32 band and 32 gain entries; ratio: calibrated entry and new count;
      // search: turns and scale; check and trim: band, turns and scale
      if (operation == "table") begin
        for (int i = 0; i < 64; i++) begin
          found = $fscanf(fd, "%d", entry[i]);
          if (found != 1) fault = "too few entries";
          else if ($isunknown(entry[i]) || entry[i] < 0) fault = "an entry that is no count";
        end
      end else if (operation == "ratio" || operation == "search") begin
        take(2);
      end else if (operation == "check" || operation == "trim") begin
        take(3);
      end else begin
        fault = "no operation";
      end

      // every value within its port
      if (fault == "") begin
        if (operation == "table") begin
          for (int i = 0; i < 64; i++)
            if (entry[i] >= (i < 32 ? 2048 : 1024)) fault = "an entry wider than its table";
        end else if (operation == "ratio") begin
          if (arguments[0] >= 2048 || arguments[1] >= 2048) fault = "a count wider than 11 bits";
        end else if (operation == "search") begin
          if (arguments[0] >= 64 || arguments[1] >= 65536) fault = "turns or scale out of range";
        end else if (arguments[0] >= 32 || arguments[1] >= 64 || arguments[2] >= 65536) begin
          fault = "band, turns or scale out of range";
        end
      end
      if (fault != "") break;

      cycles = 0;
      if (operation == "table") begin
        write_tables();
        $display("%0d table %0d", id, curve);

      end else if (operation == "ratio") begin
        numerator   = 11'(arguments[0]);
        denominator = 11'(arguments[1]);
        ratio_start = 1'b1;
        @(negedge clk);
        ratio_start = 1'b0;
        while (!ratio_done && cycles < LIMIT_CYCLES) begin
          @(negedge clk);
          cycles++;
        end
        $display("%0d ratio %0d", id, ratio);

      end else if (operation == "trim") begin
        band       = 5'(arguments[0]);
        turns      = 6'(arguments[1]);
        scale      = 16'(arguments[2]);
        trim_start = 1'b1;
        @(negedge clk);
        trim_start = 1'b0;
        while (!trim_done && cycles < LIMIT_CYCLES) begin
          @(negedge clk);
          cycles++;
        end
        $display("%0d trim %0d %0d", id, code, out_of_range);

      end else begin
        if (operation == "search") begin
          turns = 6'(arguments[0]);
          scale = 16'(arguments[1]);
        end else begin
          band  = 5'(arguments[0]);
          turns = 6'(arguments[1]);
          scale = 16'(arguments[2]);
        end
        pick_start = operation == "search";
        pick_check = operation == "check";
        @(negedge clk);
        pick_start = 1'b0;
        pick_check = 1'b0;
        while (!pick_done && cycles < LIMIT_CYCLES) begin
          @(negedge clk);
          cycles++;
        end
        $display("%0d %0s %0d %0d %0d %0d", id, operation, picked, tap, out_of_reach, keep);
      end

      if (cycles >= LIMIT_CYCLES) begin
        fault = "an operation that never finished";
        break;
      end
      cases++;
    end

    $fclose(fd);
    if (fault != "") $display("error: %0s in line %0d", fault, cases + 1);
    else $display("cases %0d", cases);
    $finish;
  end

endmodule

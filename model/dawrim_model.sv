`timescale 1ps / 1fs

module dawrim_model (
  input  logic        REF,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        CLKOUT,
  output real         VCTRL,
  output real         frequency,
  output real         time_error
);

  localparam int WINDOW = 5;

  logic CNTCLK, bias_en, preset_en, pfd_rst_n, cnt_rst_n, ebrm_load, ebrm_rst_n;
  logic [1:0] preset_sel;
  logic [4:0] band;
  logic [3:0] trim;
  logic [6:0] ebrm_s, ebrm_r;

  pll_ctrl control (
    .clk(REF), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(reg_rdata), .cntclk(CNTCLK), .bias_en(bias_en), .preset_en(preset_en),
    .preset_sel(preset_sel), .pfd_rst_n(pfd_rst_n), .cnt_rst_n(cnt_rst_n), .band(band),
    .trim(trim), .ebrm_s(ebrm_s), .ebrm_r(ebrm_r), .ebrm_load(ebrm_load),
    .ebrm_rst_n(ebrm_rst_n)
  );

  dawrim_core core (
    .REF(REF), .RSTB_PFD(pfd_rst_n), .RSTB_EBRM(ebrm_rst_n), .RSTB_CNT(cnt_rst_n),
    .BIAS_EN(bias_en), .PRESET_EN(preset_en), .PRESET_SEL(preset_sel), .TRIM(trim),
    .BAND(band), .S(ebrm_s), .R(ebrm_r), .LOAD(ebrm_load), .CLKOUT(CLKOUT), .CNTCLK(CNTCLK),
    .VCTRL(VCTRL), .frequency(frequency), .time_error(time_error)
  );

  // mean output frequency over one fractional period, at every REF edge
  real phase_history [WINDOW + 1];
  real time_history [WINDOW + 1];
  real mean_frequency;
  int filled;

  initial begin
    filled = 0;
    mean_frequency = 0.0;
  end

  always @(posedge REF) begin
    for (int k = WINDOW; k > 0; k--) begin
      phase_history[k] = phase_history[k - 1];
      time_history[k] = time_history[k - 1];
    end
    phase_history[0] = core.ring.phase + ($realtime - core.ring.edge_time) * 1e-12 * core.ring.frequency;
    time_history[0] = $realtime;
    if (filled < WINDOW + 1) filled++;
    if (filled > WINDOW)
      mean_frequency = (phase_history[0] - phase_history[WINDOW])
                     / ((time_history[0] - time_history[WINDOW]) * 1e-12);
  end

  // the logic's entries of the band in use, its target over the table's
  // scale, and the shape of its chosen curve at the control voltage they
  // predict, rounded to 5 mV
  logic [9:0]        table_gain;
  logic [10:0]       table_band;
  logic [15:0]       scaled_turns;
  logic signed [6:0] shape_bin;
  logic [8:0]        table_shape;

  assign table_gain   = control.tables.gain_table[band];
  assign table_band   = control.tables.band_table[band];
  assign scaled_turns = control.scaled_turns;
  assign shape_bin    = predicted_bin(int'(scaled_turns), int'(table_band), int'(table_gain));
  assign table_shape  = pll_shape::shape(control.curve, shape_bin);

  function automatic logic signed [6:0] predicted_bin(int scaled, int edges, int gain);
    real offset;
    int  bin;

    if (gain <= 0) return 7'sd0;
    offset = (1024.0 * real'(scaled) - 20480.0 * real'(edges)) / (128.0 * real'(gain));
    bin = $rtoi($floor(offset + 0.5));
    if (bin < pll_shape::LOW_BIN) bin = pll_shape::LOW_BIN;
    if (bin > pll_shape::HIGH_BIN) bin = pll_shape::HIGH_BIN;
    return 7'(bin);
  endfunction

  // checks when LOCKED rises
  // LOCKED is judged when it rises. A loop that drifts away afterwards
  // keeps it for up to two lock windows by design. The band's reach is
  // judged again whenever the band changes while LOCKED stands.
  logic locked_before;
  logic [4:0] locked_band;
  real target;

  initial locked_before = 1'b0;

  always @(posedge REF) begin
    if (control.locked) begin
      target = 2.0 * dawrim_params::F_REF * real'(int'(ebrm_s) + 128 - int'(ebrm_r))
             / real'(int'(ebrm_s));
      if (!locked_before) begin
        assert (filled > WINDOW && mean_frequency > 0.999 * target && mean_frequency < 1.001 * target)
          else dawrim_params::failed($sformatf("LOCKED at %.6f GHz against %.6f GHz",
                                               mean_frequency / 1e9, target / 1e9));
        dawrim_params::check_trim(int'(trim), int'(table_gain),
                                  2.0 * real'(scaled_turns) / 256.0 / real'(int'(ebrm_s)),
                                  real'(table_shape) / 256.0);
        dawrim_params::check_loop_gain(int'(band), int'(trim), VCTRL, target / dawrim_params::F_REF);
      end
      if (!locked_before || band != locked_band) dawrim_params::check_reach(int'(band), target);
      locked_band = band;
    end
    locked_before = control.locked;
  end

endmodule

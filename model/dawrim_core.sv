`timescale 1ps / 1fs

module dawrim_core (
  input  logic       REF,
  input  logic       RSTB_PFD,
  input  logic       RSTB_EBRM,
  input  logic       RSTB_CNT,
  input  logic       BIAS_EN,
  input  logic       PRESET_EN,
  input  logic [1:0] PRESET_SEL,
  input  logic [3:0] TRIM,
  input  logic [4:0] BAND,
  input  logic [6:0] S,
  input  logic [6:0] R,
  input  logic       LOAD,
  output logic       CLKOUT,
  output logic       CNTCLK,
  output real        VCTRL,
  output real        frequency,
  output real        time_error
);

  logic FB, UP, DN, P, N, CK, CKB, CKC, CKCB;
  logic [6:0] acc;
  logic sel;
  real ref_time, c1_node, icp_node, filter_vctrl, current, phase, edge_time;
  int events;
  dawrim_params::filter_segment_t segment;

  // parameters of the corner, named by +params=
  initial begin
    string path;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "dawrim_core: +params= names no parameter file");
    dawrim_params::load(path);
  end

  // phase detector and pump
  pfd_model pfd (
    .REF(REF), .FB(FB), .RSTB(RSTB_PFD), .UP(UP), .DN(DN),
    .time_error(time_error), .ref_time(ref_time), .events(events)
  );

  pump_filter_model filter (
    .UP(UP), .DN(DN), .TRIM(TRIM), .BIAS_EN(BIAS_EN), .PRESET_EN(PRESET_EN),
    .PRESET_SEL(PRESET_SEL), .segment(segment), .C1(c1_node), .ICP(icp_node),
    .VCTRL(filter_vctrl), .current(current)
  );

  // oscillator and output
  ring_model ring (
    .filter(segment), .BAND(BAND), .P(P), .N(N), .VCTRL(VCTRL), .frequency(frequency),
    .phase(phase), .edge_time(edge_time)
  );

  assign CLKOUT = P;

  // feedback divider
  tspc_model tspc (.CLK(P), .Q(CK), .QB(CKB));

  ebrm feedback (
    .clk(CK), .clkb(CKB), .s(S), .r(R), .load(LOAD), .rst_n(RSTB_EBRM),
    .fb(FB), .acc(acc), .sel(sel)
  );

  // count path
  tspc_model tspc_count (.CLK(P), .Q(CKC), .QB(CKCB));
  cntdiv_model count (.CLK(CKC), .RSTB(RSTB_CNT), .CNTCLK(CNTCLK));

  // select checker
  dawrim_params::select_checker select_check = new("Select");

  always @(negedge RSTB_EBRM) select_check.clear();

  always @(posedge CK) select_check.clock_edge(sel, acc, S, R, LOAD, RSTB_EBRM);

endmodule

`timescale 1ps / 1fs

module pump_filter_model (
  input  logic       UP,
  input  logic       DN,
  input  logic [3:0] TRIM,
  input  logic       BIAS_EN,
  input  logic       PRESET_EN,
  input  logic [1:0] PRESET_SEL,
  output dawrim_params::filter_segment_t segment,
  output real        C1,
  output real        ICP,
  output real        VCTRL,
  output real        current
);

  real voltage [3];
  logic tick;

  task automatic voltages_now(output real node [3]);
    for (int k = 0; k < 3; k++)
      node[k] = dawrim_params::filter_voltage(segment, k, $realtime);
  endtask

  // new segment from the present state and inputs
  task automatic refresh();
    int network;

    voltages_now(voltage);
    network = PRESET_EN ? 1 + int'(PRESET_SEL) : 0;
    current = 0.0;
    if (BIAS_EN) begin
      if (UP) current += dawrim_params::pump_current(int'(TRIM), voltage[1], 1'b0);
      if (DN) current -= dawrim_params::pump_current(int'(TRIM), voltage[1], 1'b1);
    end
    segment = dawrim_params::filter_segment($realtime, network, voltage, current);
    C1 = voltage[0];
    ICP = voltage[1];
    VCTRL = voltage[2];
  endtask

  // state of all three nodes, for a testbench
  task automatic set_state(input real c1_node, input real icp_node, input real vctrl_node);
    segment = dawrim_params::filter_segment($realtime, 0, '{c1_node, icp_node, vctrl_node}, 0.0);
    refresh();
  endtask

  initial begin
    real start [3];

    tick = 1'b0;
    wait (dawrim_params::loaded);
    start = '{0.0, 0.0, 0.0};
    void'($value$plusargs("c1=%f", start[0]));
    void'($value$plusargs("icp=%f", start[1]));
    void'($value$plusargs("vctrl=%f", start[2]));
    segment = dawrim_params::filter_segment($realtime, 0, start, 0.0);
    refresh();
  end

  always @(UP or DN or TRIM or BIAS_EN or PRESET_EN or PRESET_SEL or tick) begin
    if (dawrim_params::loaded) refresh();
  end

  // The pump current follows the ICP node during a long pulse, so it is
  // taken again every pump_step while either switch is on.
  always begin
    wait (UP || DN);
    while (UP || DN) begin
      #(dawrim_params::pump_step);
      if (UP || DN) tick = ~tick;
    end
  end

endmodule

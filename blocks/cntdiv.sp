.subckt cntdiv CLK CNTCLK RSTB VDD VSS

* ripple of toggling flip-flops
XB0 VSS VDD CLK Q0N RSTB VDD Q0N DFFASRHQNx1_ASAP7_75t_SL
XB1 VSS VDD Q0N Q1N RSTB VDD Q1N DFFASRHQNx1_ASAP7_75t_SL
XB2 VSS VDD Q1N CNTCLK RSTB VDD CNTCLK DFFASRHQNx1_ASAP7_75t_SL

Cw_q0n Q0N VSS {cwire}
Cw_q1n Q1N VSS {cwire}
.ends

* enhanced bit-rate multiplier of SLVT kit cells
* Words must keep S from 1 to 7 and R from -64 to -(S+1). Only S[2:0] and
* R[5:0] are stored, and the sign of the sum is the inverted carry into bit 6.
* S and R must hold while the retimed LOAD is high, which lasts up to two CLK
* cycles after LOAD falls.
.subckt ebrm CLK CLKB S6 S5 S4 S3 S2 S1 S0 R6 R5 R4 R3 R2 R1 R0 LOAD RSTB FB VDD VSS

* load retiming
Xsync0 VSS VDD CLK LOAD load_meta_n DFFHQNx1_ASAP7_75t_SL $ two stages for metastability
Xsync1 VSS VDD CLK load_meta_n load_sync DFFHQNx1_ASAP7_75t_SL $ minimum flip-flop

* data register
Xs0 VSS VDD load_sync S0 s0 DHLx1_ASAP7_75t_SL $ static word, minimum latch
Xs1 VSS VDD load_sync S1 s1 DHLx1_ASAP7_75t_SL $ static word, minimum latch
Xs2 VSS VDD load_sync S2 s2 DHLx1_ASAP7_75t_SL $ static word, minimum latch
Xr0 VSS VDD load_sync R0 r0 DHLx1_ASAP7_75t_SL $ static word, minimum latch
Xr1 VSS VDD load_sync R1 r1 DHLx1_ASAP7_75t_SL $ static word, minimum latch
Xr2 VSS VDD load_sync R2 r2 DHLx1_ASAP7_75t_SL $ static word, minimum latch
Xr3 VSS VDD load_sync R3 r3 DHLx1_ASAP7_75t_SL $ static word, minimum latch
Xr4 VSS VDD load_sync R4 r4 DHLx1_ASAP7_75t_SL $ static word, minimum latch
Xr5 VSS VDD load_sync R5 r5 DHLx1_ASAP7_75t_SL $ static word, minimum latch

* word select, polarity alternating with the carry chain
Xpass VSS VDD sel pass INVx2_ASAP7_75t_SL $ fans out to six gates
Xb0 VSS VDD sel s0 r0 pass b0 AO22x1_ASAP7_75t_SL $ true polarity stage
Xb1 VSS VDD sel s1 r1 pass b1_n AOI22xp33_ASAP7_75t_SL $ inverted polarity stage
Xb2 VSS VDD sel s2 r2 pass b2 AO22x1_ASAP7_75t_SL $ true polarity stage
Xb3 VSS VDD pass r3 b3_n NAND2xp33_ASAP7_75t_SL $ s3 is zero
Xb4 VSS VDD pass r4 b4 AND2x2_ASAP7_75t_SL $ s4 is zero
Xb5 VSS VDD pass r5 b5_n NAND2xp33_ASAP7_75t_SL $ s5 is zero

* ripple adder, inverting carries
Xadd0 VSS VDD acc0 b0 carry1_n sum0_n HAxp5_ASAP7_75t_SL $ no carry in
Xadd1 VSS VDD acc1_n b1_n carry1_n carry2 sum1 FAx1_ASAP7_75t_SL $ inputs inverted
Xadd2 VSS VDD acc2 b2 carry2 carry3_n sum2_n FAx1_ASAP7_75t_SL $ inputs true
Xadd3 VSS VDD acc3_n b3_n carry3_n carry4 sum3 FAx1_ASAP7_75t_SL $ inputs inverted
Xadd4 VSS VDD acc4 b4 carry4 carry5_n sum4_n FAx1_ASAP7_75t_SL $ inputs true
Xadd5 VSS VDD acc5_n b5_n carry5_n carry6 sum5 FAx1_ASAP7_75t_SL $ inputs inverted

* accumulator, cleared to zero by RSTB
Xacc0 VSS VDD CLK sum0_n VDD RSTB acc0 DFFASRHQNx1_ASAP7_75t_SL $ stores acc0
Xacc1 VSS VDD CLK sum1 RSTB VDD acc1_n DFFASRHQNx1_ASAP7_75t_SL $ stores acc1 inverted
Xacc2 VSS VDD CLK sum2_n VDD RSTB acc2 DFFASRHQNx1_ASAP7_75t_SL $ stores acc2
Xacc3 VSS VDD CLK sum3 RSTB VDD acc3_n DFFASRHQNx1_ASAP7_75t_SL $ stores acc3 inverted
Xacc4 VSS VDD CLK sum4_n VDD RSTB acc4 DFFASRHQNx1_ASAP7_75t_SL $ stores acc4
Xacc5 VSS VDD CLK sum5 RSTB VDD acc5_n DFFASRHQNx1_ASAP7_75t_SL $ stores acc5 inverted
Xacc6 VSS VDD CLK carry6 VDD RSTB sel DFFASRHQNx1_ASAP7_75t_SL $ sign is the inverted carry

* phase choice for the next pass
* A pass follows a negative ACC with ACC + floor(S/2) >= 0; the CLKB phase,
* half a period earlier, is then the nearer one.
Xhalf1 VSS VDD acc0 s1 half1_n NAND2xp33_ASAP7_75t_SL $ off the select loop
Xs2inv VSS VDD s2 s2_n INVx1_ASAP7_75t_SL $ static word
Xhalf2 VSS VDD s2_n half1_n acc1_n half2 MAJIxp5_ASAP7_75t_SL $ inputs inverted
Xhigh VSS VDD acc5_n acc3_n high53 NOR2xp33_ASAP7_75t_SL $ off the select loop
Xearly VSS VDD sel acc4 acc2 half2 high53 early_next_n NAND5xp2_ASAP7_75t_SL $ off the select loop
Xearlyq VSS VDD CLK early_next_n early DFFHQNx1_ASAP7_75t_SL $ minimum flip-flop

* pulse logic
Xenable VSS VDD sel early enable_clk NOR2xp33_ASAP7_75t_SL $ full cycle to the gate
Xgate VSS VDD enable_clk VSS CLK gate_clk ICGx1_ASAP7_75t_SL $ latches while CLK low
Xgateb VSS VDD early VSS CLKB gate_clkb ICGx1_ASAP7_75t_SL $ latches while CLKB low
Xfb VSS VDD gate_clk gate_clkb FB OR2x2_ASAP7_75t_SL $ drives the PFD alone

* wire load
Cw_load_meta_n load_meta_n VSS {cwire}
Cw_load_sync load_sync VSS {cwire}
Cw_s0 s0 VSS {cwire}
Cw_s1 s1 VSS {cwire}
Cw_s2 s2 VSS {cwire}
Cw_r0 r0 VSS {cwire}
Cw_r1 r1 VSS {cwire}
Cw_r2 r2 VSS {cwire}
Cw_r3 r3 VSS {cwire}
Cw_r4 r4 VSS {cwire}
Cw_r5 r5 VSS {cwire}
Cw_pass pass VSS {cwire}
Cw_b0 b0 VSS {cwire}
Cw_b1_n b1_n VSS {cwire}
Cw_b2 b2 VSS {cwire}
Cw_b3_n b3_n VSS {cwire}
Cw_b4 b4 VSS {cwire}
Cw_b5_n b5_n VSS {cwire}
Cw_carry1_n carry1_n VSS {cwire}
Cw_carry2 carry2 VSS {cwire}
Cw_carry3_n carry3_n VSS {cwire}
Cw_carry4 carry4 VSS {cwire}
Cw_carry5_n carry5_n VSS {cwire}
Cw_carry6 carry6 VSS {cwire}
Cw_sum0_n sum0_n VSS {cwire}
Cw_sum1 sum1 VSS {cwire}
Cw_sum2_n sum2_n VSS {cwire}
Cw_sum3 sum3 VSS {cwire}
Cw_sum4_n sum4_n VSS {cwire}
Cw_sum5 sum5 VSS {cwire}
Cw_acc0 acc0 VSS {cwire}
Cw_acc1_n acc1_n VSS {cwire}
Cw_acc2 acc2 VSS {cwire}
Cw_acc3_n acc3_n VSS {cwire}
Cw_acc4 acc4 VSS {cwire}
Cw_acc5_n acc5_n VSS {cwire}
Cw_sel sel VSS {cwire}
Cw_half1_n half1_n VSS {cwire}
Cw_s2_n s2_n VSS {cwire}
Cw_half2 half2 VSS {cwire}
Cw_high53 high53 VSS {cwire}
Cw_early_next_n early_next_n VSS {cwire}
Cw_early early VSS {cwire}
Cw_enable_clk enable_clk VSS {cwire}
Cw_gate_clk gate_clk VSS {cwire}
Cw_gate_clkb gate_clkb VSS {cwire}
.ends ebrm

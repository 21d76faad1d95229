* enhanced bit-rate multiplier of SLVT kit cells, at transistor level
* Words must keep S from 1 to 7 and R from -64 to -(S+1). Only S[2:0] and
* R[5:0] are stored, and the sign of the sum is the inverted carry into bit 6.
* The data latches are open while the retimed LOAD is high, up to two CLK
* cycles after LOAD falls, so S and R may change only while LOAD has been low
* for longer than that.
.subckt ebrm CLK CLKB S6 S5 S4 S3 S2 S1 S0 R6 R5 R4 R3 R2 R1 R0 LOAD RSTB FB VDD VSS

* clock buffers
* Each phase is taken from the opposite pin through one inverter, and both
* pins carry the same two inverters, so the prescaler sees equal loads and the
* two clock gates equal delays.
Xckgate VSS VDD CLKB clk_gate ebrm_INVx2 $ one clock gate
Xckbgate VSS VDD CLK clkb_gate ebrm_INVx2 $ one clock gate
Xckflop VSS VDD CLKB clk_flop ebrm_INVx3 $ twelve flip-flop clock pins
Xckdummy VSS VDD CLK clk_dummy ebrm_INVx3 $ matches the flip-flop buffer

* reset release, two CLK flip-flops
Xrel0 VSS VDD clk_flop VSS VDD RSTB release_meta ebrm_DFFASRHQNx1 $ set in reset, minimum flip-flop
Xrel1 VSS VDD clk_flop release_meta RSTB VDD held ebrm_DFFASRHQNx1 $ cleared in reset, minimum flip-flop
Xrelbuf VSS VDD held released ebrm_INVx2 $ drives eight reset pins

* load retiming, not reset
Xsync0 VSS VDD clk_flop LOAD load_meta_n ebrm_DFFHQNx1 $ two stages for metastability
Xsync1 VSS VDD clk_flop load_meta_n load_sync ebrm_DFFHQNx1 $ minimum flip-flop

* data register
Xs0 VSS VDD load_sync S0 s_word0 ebrm_DHLx1 $ static word, minimum latch
Xs1 VSS VDD load_sync S1 s_word1 ebrm_DHLx1 $ static word, minimum latch
Xs2 VSS VDD load_sync S2 s_word2 ebrm_DHLx1 $ static word, minimum latch
Xr0 VSS VDD load_sync R0 r_word0 ebrm_DHLx1 $ static word, minimum latch
Xr1 VSS VDD load_sync R1 r_word1 ebrm_DHLx1 $ static word, minimum latch
Xr2 VSS VDD load_sync R2 r_word2 ebrm_DHLx1 $ static word, minimum latch
Xr3 VSS VDD load_sync R3 r_word3 ebrm_DHLx1 $ static word, minimum latch
Xr4 VSS VDD load_sync R4 r_word4 ebrm_DHLx1 $ static word, minimum latch
Xr5 VSS VDD load_sync R5 r_word5 ebrm_DHLx1 $ static word, minimum latch

* word select, polarity alternating with the carry chain
Xpass VSS VDD sel pass ebrm_INVx2 $ fans out to six gates
Xb0 VSS VDD sel s_word0 r_word0 pass b0 ebrm_AO22x1 $ true polarity stage
Xb1 VSS VDD sel s_word1 r_word1 pass b1_n ebrm_AOI22xp33 $ inverted polarity stage
Xb2 VSS VDD sel s_word2 r_word2 pass b2 ebrm_AO22x1 $ true polarity stage
Xb3 VSS VDD pass r_word3 b3_n ebrm_NAND2xp33 $ bit 3 of S is zero
Xb4 VSS VDD pass r_word4 b4 ebrm_AND2x2 $ bit 4 of S is zero
Xb5 VSS VDD pass r_word5 b5_n ebrm_NAND2xp33 $ bit 5 of S is zero

* ripple adder, inverting carries
Xadd0 VSS VDD acc0 b0 carry1_n sum0_n ebrm_HAxp5 $ no carry in
Xadd1 VSS VDD acc1_n b1_n carry1_n carry2 sum1 ebrm_FAx1 $ inputs inverted
Xadd2 VSS VDD acc2 b2 carry2 carry3_n sum2_n ebrm_FAx1 $ inputs true
Xadd3 VSS VDD acc3_n b3_n carry3_n carry4 sum3 ebrm_FAx1 $ inputs inverted
Xadd4 VSS VDD acc4 b4 carry4 carry5_n sum4_n ebrm_FAx1 $ inputs true
Xadd5 VSS VDD acc5_n b5_n carry5_n carry6 sum5 ebrm_FAx1 $ inputs inverted

* accumulator, cleared to zero until the release
Xacc0 VSS VDD clk_flop sum0_n VDD released acc0 ebrm_DFFASRHQNx1 $ stores acc0
Xacc1 VSS VDD clk_flop sum1 released VDD acc1_n ebrm_DFFASRHQNx1 $ stores acc1 inverted
Xacc2 VSS VDD clk_flop sum2_n VDD released acc2 ebrm_DFFASRHQNx1 $ stores acc2
Xacc3 VSS VDD clk_flop sum3 released VDD acc3_n ebrm_DFFASRHQNx1 $ stores acc3 inverted
Xacc4 VSS VDD clk_flop sum4_n VDD released acc4 ebrm_DFFASRHQNx1 $ stores acc4
Xacc5 VSS VDD clk_flop sum5 released VDD acc5_n ebrm_DFFASRHQNx1 $ stores acc5 inverted
Xacc6 VSS VDD clk_flop carry6 VDD released sel ebrm_DFFASRHQNx1 $ sign is the inverted carry

* phase choice for the next pass
* A pass follows a negative ACC with ACC + floor(S/2) >= 0; the CLKB phase,
* half a period earlier, is then the nearer one.
Xhalf1 VSS VDD acc0 s_word1 half1_n ebrm_NAND2xp33 $ off the select loop
Xs2inv VSS VDD s_word2 s_word2_n ebrm_INVx1 $ static word
Xhalf2 VSS VDD s_word2_n half1_n acc1_n half2 ebrm_MAJIxp5 $ inputs inverted
Xhigh VSS VDD acc5_n acc3_n high53 ebrm_NOR2xp33 $ off the select loop
Xearly VSS VDD sel acc4 acc2 half2 high53 early_next_n ebrm_NAND5xp2 $ off the select loop
Xearlyq VSS VDD clk_flop early_next_n VDD released early ebrm_DFFASRHQNx1 $ cleared until the release

* pulse logic
* FB is held low until the release, and the CLK gate stays shut for one more
* edge, so the first pass is a whole pulse on the third CLK edge.
Xenable VSS VDD sel early held enable_clk ebrm_NOR3xp33 $ full cycle to the gate
Xgate VSS VDD enable_clk VSS clk_gate gate_clk ebrm_ICGx1 $ latches while CLK low
Xgateb VSS VDD early VSS clkb_gate gate_clkb ebrm_ICGx1 $ latches while CLKB low
Xfb gate_clk VSS VDD gate_clkb released FB ebrm_OA21x2 $ drives the PFD alone

* wire load
Cw_clk_gate clk_gate VSS {cwire}
Cw_clkb_gate clkb_gate VSS {cwire}
Cw_clk_flop clk_flop VSS {cwire}
Cw_clk_dummy clk_dummy VSS {cwire}
Cw_release_meta release_meta VSS {cwire}
Cw_held held VSS {cwire}
Cw_released released VSS {cwire}
Cw_load_meta_n load_meta_n VSS {cwire}
Cw_load_sync load_sync VSS {cwire}
Cw_s_word0 s_word0 VSS {cwire}
Cw_s_word1 s_word1 VSS {cwire}
Cw_s_word2 s_word2 VSS {cwire}
Cw_r_word0 r_word0 VSS {cwire}
Cw_r_word1 r_word1 VSS {cwire}
Cw_r_word2 r_word2 VSS {cwire}
Cw_r_word3 r_word3 VSS {cwire}
Cw_r_word4 r_word4 VSS {cwire}
Cw_r_word5 r_word5 VSS {cwire}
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
Cw_s_word2_n s_word2_n VSS {cwire}
Cw_half2 half2 VSS {cwire}
Cw_high53 high53 VSS {cwire}
Cw_early_next_n early_next_n VSS {cwire}
Cw_early early VSS {cwire}
Cw_enable_clk enable_clk VSS {cwire}
Cw_gate_clk gate_clk VSS {cwire}
Cw_gate_clkb gate_clkb VSS {cwire}
.ends ebrm

* kit cells below, generated by tools/kitcells.py from the kit's SLVT schematic netlist

.subckt ebrm_AND2x2 VSS VDD B A Y
NM4 Y net10 VDD VDD pmos_slvt l=20n nfin=6
NM1 net10 B VDD VDD pmos_slvt l=20n nfin=2
NM0 net10 A VDD VDD pmos_slvt l=20n nfin=2
NM5 Y net10 VSS VSS nmos_slvt l=20n nfin=6
NM3 net20 A VSS VSS nmos_slvt l=20n nfin=3
NM2 net10 B net20 VSS nmos_slvt l=20n nfin=3
Cw_NET10 NET10 VSS {cwire}
Cw_NET20 NET20 VSS {cwire}
.ends

.subckt ebrm_AO22x1 VSS VDD A1 A2 B2 B1 Y
NM5 net18 B2 net13 VDD pmos_slvt l=20n nfin=2
NM4 net18 B1 net13 VDD pmos_slvt l=20n nfin=2
NM3 net13 A2 VDD VDD pmos_slvt l=20n nfin=2
NM1 Y net18 VDD VDD pmos_slvt l=20n nfin=3
NM2 net13 A1 VDD VDD pmos_slvt l=20n nfin=2
NM9 net29 B1 VSS VSS nmos_slvt l=20n nfin=2
NM8 net30 A1 VSS VSS nmos_slvt l=20n nfin=2
NM7 net18 B2 net29 VSS nmos_slvt l=20n nfin=2
NM6 net18 A2 net30 VSS nmos_slvt l=20n nfin=2
NM0 Y net18 VSS VSS nmos_slvt l=20n nfin=3
Cw_NET13 NET13 VSS {cwire}
Cw_NET18 NET18 VSS {cwire}
Cw_NET29 NET29 VSS {cwire}
Cw_NET30 NET30 VSS {cwire}
.ends

.subckt ebrm_AOI22xp33 VSS VDD A1 A2 B2 B1 Y
NM5 Y B2 net13 VDD pmos_slvt l=20n nfin=2
NM4 Y B1 net13 VDD pmos_slvt l=20n nfin=2
NM3 net13 A2 VDD VDD pmos_slvt l=20n nfin=2
NM2 net13 A1 VDD VDD pmos_slvt l=20n nfin=2
NM9 net29 B1 VSS VSS nmos_slvt l=20n nfin=2
NM8 net30 A1 VSS VSS nmos_slvt l=20n nfin=2
NM7 Y B2 net29 VSS nmos_slvt l=20n nfin=2
NM6 Y A2 net30 VSS nmos_slvt l=20n nfin=2
Cw_NET13 NET13 VSS {cwire}
Cw_NET29 NET29 VSS {cwire}
Cw_NET30 NET30 VSS {cwire}
.ends

.subckt ebrm_DFFASRHQNx1 VSS VDD CLK D RESETN SETN QN
NM20 clkb CLK VSS VSS nmos_slvt l=20n nfin=2
NM23 clkn clkb VSS VSS nmos_slvt l=20n nfin=2
NM24 QN SH VSS VSS nmos_slvt l=20n nfin=3
NM12 MS clkn SH VSS nmos_slvt l=20n nfin=1
NM4 MH clkb pd1 VSS nmos_slvt l=20n nfin=3
NM7 net55 MH MS VSS nmos_slvt l=20n nfin=2
NM15 net54 SH SS VSS nmos_slvt l=20n nfin=2
NM5 pd1 D VSS VSS nmos_slvt l=20n nfin=3
NM46 VSS SETn net55 VSS nmos_slvt l=20n nfin=2
NM27 VSS RESETn net54 VSS nmos_slvt l=20n nfin=2
NM9 MH clkn net59 VSS nmos_slvt l=20n nfin=1
NM28 SH clkb net57 VSS nmos_slvt l=20n nfin=2
NM0 net58 MS net59 VSS nmos_slvt l=20n nfin=1
NM18 net56 SS net57 VSS nmos_slvt l=20n nfin=2
NM2 VSS RESETn net58 VSS nmos_slvt l=20n nfin=1
NM14 VSS SETn net56 VSS nmos_slvt l=20n nfin=2
NM21 clkb CLK VDD VDD pmos_slvt l=20n nfin=2
NM22 clkn clkb VDD VDD pmos_slvt l=20n nfin=2
NM25 QN SH VDD VDD pmos_slvt l=20n nfin=3
NM13 MS clkb SH VDD pmos_slvt l=20n nfin=1
NM3 pu1 D VDD VDD pmos_slvt l=20n nfin=3
NM47 VDD SETn MS VDD pmos_slvt l=20n nfin=2
NM6 VDD MH MS VDD pmos_slvt l=20n nfin=1
NM26 VDD RESETn SS VDD pmos_slvt l=20n nfin=1
NM19 VDD SH SS VDD pmos_slvt l=20n nfin=1
NM1 MH clkn pu1 VDD pmos_slvt l=20n nfin=3
NM8 VDD MS net19 VDD pmos_slvt l=20n nfin=2
NM11 VDD RESETn net19 VDD pmos_slvt l=20n nfin=2
NM16 VDD SETn net37 VDD pmos_slvt l=20n nfin=2
NM17 VDD SS net37 VDD pmos_slvt l=20n nfin=1
NM10 MH clkb net19 VDD pmos_slvt l=20n nfin=2
NM29 SH clkn net37 VDD pmos_slvt l=20n nfin=2
Cw_CLKB CLKB VSS {cwire}
Cw_CLKN CLKN VSS {cwire}
Cw_MH MH VSS {cwire}
Cw_MS MS VSS {cwire}
Cw_NET19 NET19 VSS {cwire}
Cw_NET37 NET37 VSS {cwire}
Cw_NET54 NET54 VSS {cwire}
Cw_NET55 NET55 VSS {cwire}
Cw_NET56 NET56 VSS {cwire}
Cw_NET57 NET57 VSS {cwire}
Cw_NET58 NET58 VSS {cwire}
Cw_NET59 NET59 VSS {cwire}
Cw_PD1 PD1 VSS {cwire}
Cw_PU1 PU1 VSS {cwire}
Cw_SH SH VSS {cwire}
Cw_SS SS VSS {cwire}
.ends

.subckt ebrm_DFFHQNx1 VSS VDD CLK D QN
NM24 QN SH VSS VSS nmos_slvt l=20n nfin=3
NM23 clkb clkn VSS VSS nmos_slvt l=20n nfin=2
NM20 clkn CLK VSS VSS nmos_slvt l=20n nfin=2
NM17 SH clkn pd5 VSS nmos_slvt l=20n nfin=1
NM16 pd5 SS VSS VSS nmos_slvt l=20n nfin=1
NM14 SS SH VSS VSS nmos_slvt l=20n nfin=1
NM12 MS clkb SH VSS nmos_slvt l=20n nfin=1
NM9 MH clkb pd3 VSS nmos_slvt l=20n nfin=1
NM8 pd3 MS VSS VSS nmos_slvt l=20n nfin=1
NM6 MS MH VSS VSS nmos_slvt l=20n nfin=1
NM5 pd1 D VSS VSS nmos_slvt l=20n nfin=3
NM4 MH clkn pd1 VSS nmos_slvt l=20n nfin=3
NM25 QN SH VDD VDD pmos_slvt l=20n nfin=3
NM22 clkb clkn VDD VDD pmos_slvt l=20n nfin=2
NM21 clkn CLK VDD VDD pmos_slvt l=20n nfin=2
NM19 pd4 SS VDD VDD pmos_slvt l=20n nfin=1
NM18 SH clkb pd4 VDD pmos_slvt l=20n nfin=1
NM15 SS SH VDD VDD pmos_slvt l=20n nfin=1
NM13 MS clkn SH VDD pmos_slvt l=20n nfin=1
NM11 pd2 MS VDD VDD pmos_slvt l=20n nfin=1
NM10 MH clkn pd2 VDD pmos_slvt l=20n nfin=1
NM7 MS MH VDD VDD pmos_slvt l=20n nfin=1
NM1 MH clkb pu1 VDD pmos_slvt l=20n nfin=3
NM3 pu1 D VDD VDD pmos_slvt l=20n nfin=3
Cw_CLKB CLKB VSS {cwire}
Cw_CLKN CLKN VSS {cwire}
Cw_MH MH VSS {cwire}
Cw_MS MS VSS {cwire}
Cw_PD1 PD1 VSS {cwire}
Cw_PD2 PD2 VSS {cwire}
Cw_PD3 PD3 VSS {cwire}
Cw_PD4 PD4 VSS {cwire}
Cw_PD5 PD5 VSS {cwire}
Cw_PU1 PU1 VSS {cwire}
Cw_SH SH VSS {cwire}
Cw_SS SS VSS {cwire}
.ends

.subckt ebrm_DHLx1 VSS VDD CLK D Q
NM5 pd1 D VSS VSS nmos_slvt l=20n nfin=3
NM4 MH clkb pd1 VSS nmos_slvt l=20n nfin=3
NM2 clkb clkn VSS VSS nmos_slvt l=20n nfin=2
NM0 clkn CLK VSS VSS nmos_slvt l=20n nfin=2
NM24 Q MH VSS VSS nmos_slvt l=20n nfin=3
NM6 net088 MH VSS VSS nmos_slvt l=20n nfin=1
NM9 MH clkn pd3 VSS nmos_slvt l=20n nfin=1
NM8 pd3 net088 VSS VSS nmos_slvt l=20n nfin=1
NM1 MH clkn pu1 VDD pmos_slvt l=20n nfin=3
NM3 pu1 D VDD VDD pmos_slvt l=20n nfin=3
NM13 clkb clkn VDD VDD pmos_slvt l=20n nfin=2
NM25 Q MH VDD VDD pmos_slvt l=20n nfin=3
NM12 clkn CLK VDD VDD pmos_slvt l=20n nfin=2
NM7 net088 MH VDD VDD pmos_slvt l=20n nfin=1
NM11 pd2 net088 VDD VDD pmos_slvt l=20n nfin=1
NM10 MH clkb pd2 VDD pmos_slvt l=20n nfin=1
Cw_CLKB CLKB VSS {cwire}
Cw_CLKN CLKN VSS {cwire}
Cw_MH MH VSS {cwire}
Cw_NET088 NET088 VSS {cwire}
Cw_PD1 PD1 VSS {cwire}
Cw_PD2 PD2 VSS {cwire}
Cw_PD3 PD3 VSS {cwire}
Cw_PU1 PU1 VSS {cwire}
.ends

.subckt ebrm_FAx1 VSS VDD A B CI CON SN
NM22 SN CI net081 VDD pmos_slvt l=20n nfin=3
NM21 net081 B net082 VDD pmos_slvt l=20n nfin=3
NM20 net082 A VDD VDD pmos_slvt l=20n nfin=3
NM15 SN CON net027 VDD pmos_slvt l=20n nfin=3
NM14 net027 CI VDD VDD pmos_slvt l=20n nfin=3
NM13 net027 B VDD VDD pmos_slvt l=20n nfin=3
NM12 net027 A VDD VDD pmos_slvt l=20n nfin=3
NM5 CON A net37 VDD pmos_slvt l=20n nfin=3
NM6 net37 B VDD VDD pmos_slvt l=20n nfin=3
NM2 net27 B VDD VDD pmos_slvt l=20n nfin=3
NM1 CON CI net27 VDD pmos_slvt l=20n nfin=3
NM0 net27 A VDD VDD pmos_slvt l=20n nfin=3
NM25 SN CI net080 VSS nmos_slvt l=20n nfin=3
NM24 net080 B net079 VSS nmos_slvt l=20n nfin=3
NM23 net079 A VSS VSS nmos_slvt l=20n nfin=3
NM19 VSS CI net067 VSS nmos_slvt l=20n nfin=3
NM18 VSS B net067 VSS nmos_slvt l=20n nfin=3
NM17 VSS A net067 VSS nmos_slvt l=20n nfin=3
NM16 net067 CON SN VSS nmos_slvt l=20n nfin=3
NM11 VSS B net25 VSS nmos_slvt l=20n nfin=3
NM10 VSS B net36 VSS nmos_slvt l=20n nfin=3
NM9 VSS A net25 VSS nmos_slvt l=20n nfin=3
NM8 net36 A CON VSS nmos_slvt l=20n nfin=3
NM7 net25 CI CON VSS nmos_slvt l=20n nfin=3
Cw_NET027 NET027 VSS {cwire}
Cw_NET067 NET067 VSS {cwire}
Cw_NET079 NET079 VSS {cwire}
Cw_NET080 NET080 VSS {cwire}
Cw_NET081 NET081 VSS {cwire}
Cw_NET082 NET082 VSS {cwire}
Cw_NET25 NET25 VSS {cwire}
Cw_NET27 NET27 VSS {cwire}
Cw_NET36 NET36 VSS {cwire}
Cw_NET37 NET37 VSS {cwire}
.ends

.subckt ebrm_HAxp5 VSS VDD A B CON SN
NM4 net015 A VSS VSS nmos_slvt l=20n nfin=3
NM5 net015 B VSS VSS nmos_slvt l=20n nfin=3
NM6 SN CON net015 VSS nmos_slvt l=20n nfin=3
NM2 CON B net43 VSS nmos_slvt l=20n nfin=3
NM3 net43 A VSS VSS nmos_slvt l=20n nfin=3
NM11 net041 A VDD VDD pmos_slvt l=20n nfin=3
NM10 SN B net041 VDD pmos_slvt l=20n nfin=3
NM9 SN CON VDD VDD pmos_slvt l=20n nfin=3
NM0 CON A VDD VDD pmos_slvt l=20n nfin=2
NM1 CON B VDD VDD pmos_slvt l=20n nfin=2
Cw_NET015 NET015 VSS {cwire}
Cw_NET041 NET041 VSS {cwire}
Cw_NET43 NET43 VSS {cwire}
.ends

.subckt ebrm_ICGx1 VSS VDD ENA SE CLK GCLK
NM18 nos1 SE VDD VDD pmos_slvt l=20n nfin=2
NM16 gclkn CLK VDD VDD pmos_slvt l=20n nfin=4
NM7 MS MH VDD VDD pmos_slvt l=20n nfin=1
NM11 pd2 MS VDD VDD pmos_slvt l=20n nfin=1
NM10 MH clkn pd2 VDD pmos_slvt l=20n nfin=1
NM1 MH CLK pu1 VDD pmos_slvt l=20n nfin=3
NM3 pu1 net0121 VDD VDD pmos_slvt l=20n nfin=3
NM21 clkn CLK VDD VDD pmos_slvt l=20n nfin=3
NM25 GCLK gclkn VDD VDD pmos_slvt l=20n nfin=3
NM26 net0121 ENA nos1 VDD pmos_slvt l=20n nfin=2
NM0 gclkn MH VDD VDD pmos_slvt l=20n nfin=4
NM2 gclkn CLK net0140 VSS nmos_slvt l=20n nfin=3
NM12 net0141 MH VSS VSS nmos_slvt l=20n nfin=3
NM14 net0140 MH VSS VSS nmos_slvt l=20n nfin=3
NM6 MS MH VSS VSS nmos_slvt l=20n nfin=1
NM13 gclkn CLK net0141 VSS nmos_slvt l=20n nfin=3
NM9 MH CLK pd3 VSS nmos_slvt l=20n nfin=1
NM8 pd3 MS VSS VSS nmos_slvt l=20n nfin=1
NM27 net0121 SE VSS VSS nmos_slvt l=20n nfin=2
NM19 net0121 ENA VSS VSS nmos_slvt l=20n nfin=2
NM24 GCLK gclkn VSS VSS nmos_slvt l=20n nfin=3
NM5 pd1 net0121 VSS VSS nmos_slvt l=20n nfin=3
NM4 MH clkn pd1 VSS nmos_slvt l=20n nfin=3
NM20 clkn CLK VSS VSS nmos_slvt l=20n nfin=3
Cw_CLKN CLKN VSS {cwire}
Cw_GCLKN GCLKN VSS {cwire}
Cw_MH MH VSS {cwire}
Cw_MS MS VSS {cwire}
Cw_NET0121 NET0121 VSS {cwire}
Cw_NET0140 NET0140 VSS {cwire}
Cw_NET0141 NET0141 VSS {cwire}
Cw_NOS1 NOS1 VSS {cwire}
Cw_PD1 PD1 VSS {cwire}
Cw_PD2 PD2 VSS {cwire}
Cw_PD3 PD3 VSS {cwire}
Cw_PU1 PU1 VSS {cwire}
.ends

.subckt ebrm_INVx1 VSS VDD A Y
NM0 Y A VSS VSS nmos_slvt l=20n nfin=3
NM1 Y A VDD VDD pmos_slvt l=20n nfin=3
.ends

.subckt ebrm_INVx2 VSS VDD A Y
NM0 Y A VSS VSS nmos_slvt l=20n nfin=6
NM1 Y A VDD VDD pmos_slvt l=20n nfin=6
.ends

.subckt ebrm_INVx3 VSS VDD A Y
NM0 Y A VSS VSS nmos_slvt l=20n nfin=9
NM1 Y A VDD VDD pmos_slvt l=20n nfin=9
.ends

.subckt ebrm_MAJIxp5 VSS VDD B C A Y
NM4 net17 C VSS VSS nmos_slvt l=20n nfin=3
NM3 Y B net17 VSS nmos_slvt l=20n nfin=3
NM2 net1 C VSS VSS nmos_slvt l=20n nfin=3
NM1 net1 B VSS VSS nmos_slvt l=20n nfin=3
NM0 Y A net1 VSS nmos_slvt l=20n nfin=3
NM9 net16 C VDD VDD pmos_slvt l=20n nfin=3
NM8 Y B net16 VDD pmos_slvt l=20n nfin=3
NM7 net3 C VDD VDD pmos_slvt l=20n nfin=3
NM6 net3 B VDD VDD pmos_slvt l=20n nfin=3
NM5 Y A net3 VDD pmos_slvt l=20n nfin=3
Cw_NET1 NET1 VSS {cwire}
Cw_NET16 NET16 VSS {cwire}
Cw_NET17 NET17 VSS {cwire}
Cw_NET3 NET3 VSS {cwire}
.ends

.subckt ebrm_NAND2xp33 VSS VDD A B Y
NM3 net16 A VSS VSS nmos_slvt l=20n nfin=2
NM2 Y B net16 VSS nmos_slvt l=20n nfin=2
NM1 Y B VDD VDD pmos_slvt l=20n nfin=1
NM0 Y A VDD VDD pmos_slvt l=20n nfin=1
Cw_NET16 NET16 VSS {cwire}
.ends

.subckt ebrm_NAND5xp2 VSS VDD A B C D E Y
NM6 net29 E VSS VSS nmos_slvt l=20n nfin=3
NM5 net30 D net29 VSS nmos_slvt l=20n nfin=3
NM4 net024 B net023 VSS nmos_slvt l=20n nfin=3
NM0 Y A net024 VSS nmos_slvt l=20n nfin=3
NM3 net023 C net30 VSS nmos_slvt l=20n nfin=3
NM9 Y E VDD VDD pmos_slvt l=20n nfin=2
NM8 Y D VDD VDD pmos_slvt l=20n nfin=2
NM7 Y C VDD VDD pmos_slvt l=20n nfin=2
NM2 Y B VDD VDD pmos_slvt l=20n nfin=2
NM10 Y A VDD VDD pmos_slvt l=20n nfin=2
Cw_NET023 NET023 VSS {cwire}
Cw_NET024 NET024 VSS {cwire}
Cw_NET29 NET29 VSS {cwire}
Cw_NET30 NET30 VSS {cwire}
.ends

.subckt ebrm_NOR2xp33 VSS VDD A B Y
NM2 VSS A Y VSS nmos_slvt l=20n nfin=1
NM1 VSS B Y VSS nmos_slvt l=20n nfin=1
NM4 net16 B Y VDD pmos_slvt l=20n nfin=2
NM3 VDD A net16 VDD pmos_slvt l=20n nfin=2
Cw_NET16 NET16 VSS {cwire}
.ends

.subckt ebrm_NOR3xp33 VSS VDD A B C Y
NM14 Y C VSS VSS nmos_slvt l=20n nfin=2
NM13 Y B VSS VSS nmos_slvt l=20n nfin=2
NM12 Y A VSS VSS nmos_slvt l=20n nfin=2
NM8 net21 C VDD VDD pmos_slvt l=20n nfin=3
NM10 net22 B net21 VDD pmos_slvt l=20n nfin=3
NM11 Y A net22 VDD pmos_slvt l=20n nfin=3
Cw_NET21 NET21 VSS {cwire}
Cw_NET22 NET22 VSS {cwire}
.ends

.subckt ebrm_OA21x2 A1 VSS VDD A2 B Y
NM3 Y net25 VDD VDD pmos_slvt l=20n nfin=6
NM2 net25 B VDD VDD pmos_slvt l=20n nfin=3
NM1 net25 A2 net27 VDD pmos_slvt l=20n nfin=3
NM0 net27 A1 VDD VDD pmos_slvt l=20n nfin=3
NM7 Y net25 VSS VSS nmos_slvt l=20n nfin=6
NM6 net11 B VSS VSS nmos_slvt l=20n nfin=3
NM5 net25 A2 net11 VSS nmos_slvt l=20n nfin=3
NM4 net25 A1 net11 VSS nmos_slvt l=20n nfin=3
Cw_NET11 NET11 VSS {cwire}
Cw_NET25 NET25 VSS {cwire}
Cw_NET27 NET27 VSS {cwire}
.ends

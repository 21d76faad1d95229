* dawrim loop: every analog block and the ebrm, as transistors
.subckt pll_core REF RSTB_PFD RSTB_EBRM RSTB_CNT BIAS_EN PRESET_EN PRESET_SEL1 PRESET_SEL0
+ TRIM3 TRIM2 TRIM1 TRIM0 BAND4 BAND3 BAND2 BAND1 BAND0
+ S6 S5 S4 S3 S2 S1 S0 R6 R5 R4 R3 R2 R1 R0 LOAD CLKOUT CNTCLK VDD VSS

* phase detector and pump
xpfd REF FB RSTB_PFD UP UPB DN DNB VDD VSS pfd
xcp UP UPB DN DNB TRIM3 TRIM2 TRIM1 TRIM0 IREF ICP VDD VSS cp
xbias BIAS_EN IREF PRESET_EN PRESET_SEL1 PRESET_SEL0 PRESET VDD VSS bias
xlf ICP PRESET VCTRL VSS lf

* oscillator and output
xring VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 P N VDD VSS ring
xout P N CLKOUT VDD VSS outbuf

* feedback divider
xtspc P N CK CKB VDD VSS tspc
xebrm CK CKB S6 S5 S4 S3 S2 S1 S0 R6 R5 R4 R3 R2 R1 R0 LOAD RSTB_EBRM FB VDD VSS ebrm

* count path, apart from the ebrm clock pair
xtspc_count P N CKC CKCB VDD VSS tspc
xcount CKC CNTCLK RSTB_CNT VDD VSS cntdiv

* wire loads
Cw_fb FB VSS {cwire}
Cw_up UP VSS {cwire}
Cw_upb UPB VSS {cwire}
Cw_dn DN VSS {cwire}
Cw_dnb DNB VSS {cwire}
Cw_iref IREF VSS {cwire}
Cw_icp ICP VSS {cwire}
Cw_preset PRESET VSS {cwire}
Cw_vctrl VCTRL VSS {cwire}
Cw_p P VSS {cwire}
Cw_n N VSS {cwire}
Cw_ck CK VSS {cwire}
Cw_ckb CKB VSS {cwire}
Cw_ckc CKC VSS {cwire}
Cw_ckcb CKCB VSS {cwire}
.ends pll_core

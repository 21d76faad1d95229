.subckt tspc CLK CLKB Q QB VDD VSS

* toggle stage
Np1 S1 T VDD VDD pmos_slvt l=20n nfin=1 $ minimum, toggles past 12 GHz
Np2 X CLK S1 VDD pmos_slvt l=20n nfin=1 $ minimum, toggles past 12 GHz
Nn1 X T VSS VSS nmos_slvt l=20n nfin=1 $ minimum, toggles past 12 GHz
Np3 Y CLK VDD VDD pmos_slvt l=20n nfin=1 $ minimum, toggles past 12 GHz
Nn2 Y X S2 VSS nmos_slvt l=20n nfin=1 $ minimum, toggles past 12 GHz
Nn3 S2 CLK VSS VSS nmos_slvt l=20n nfin=1 $ minimum, toggles past 12 GHz
Np4 T Y VDD VDD pmos_slvt l=20n nfin=1 $ minimum, toggles past 12 GHz
Nn4 T CLK S3 VSS nmos_slvt l=20n nfin=1 $ minimum, toggles past 12 GHz
Nn5 S3 Y VSS VSS nmos_slvt l=20n nfin=1 $ minimum, toggles past 12 GHz

Nin TB T VSS VSS nmos_slvt l=20n nfin=1 $ light load on T
Nip TB T VDD VDD pmos_slvt l=20n nfin=1 $ light load on T

* retiming latches, open while CLK is low
* Both outputs switch when CLK falls, so the inverter ahead of them adds no skew.
* Q and QB float while CLK is high, half an input period at most.
Nqp1 QP TB VDD VDD pmos_slvt l=20n nfin=3 $ drives 3 fF clock pin
Nqp2 Q CLK QP VDD pmos_slvt l=20n nfin=3 $ drives 3 fF clock pin
Nqn2 Q CLKB QN VSS nmos_slvt l=20n nfin=2 $ edge matches pull-up
Nqn1 QN TB VSS VSS nmos_slvt l=20n nfin=2 $ edge matches pull-up
Nbp1 BP T VDD VDD pmos_slvt l=20n nfin=3 $ drives 3 fF clock pin
Nbp2 QB CLK BP VDD pmos_slvt l=20n nfin=3 $ drives 3 fF clock pin
Nbn2 QB CLKB BN VSS nmos_slvt l=20n nfin=2 $ edge matches pull-up
Nbn1 BN T VSS VSS nmos_slvt l=20n nfin=2 $ edge matches pull-up

Cw_s1 S1 VSS {cwire}
Cw_x X VSS {cwire}
Cw_y Y VSS {cwire}
Cw_s2 S2 VSS {cwire}
Cw_s3 S3 VSS {cwire}
Cw_t T VSS {cwire}
Cw_tb TB VSS {cwire}
Cw_qp QP VSS {cwire}
Cw_qn QN VSS {cwire}
Cw_bp BP VSS {cwire}
Cw_bn BN VSS {cwire}
.ends

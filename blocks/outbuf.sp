.subckt outbuf P N CLKOUT VDD VSS

* tapered driver, fanout about four a stage
Nb1n A1 P VSS VSS nmos_slvt l=20n nfin=3 $ half femtofarad input
Nb1p A1 P VDD VDD pmos_slvt l=20n nfin=3 $ half femtofarad input
Nb2n A2 A1 VSS VSS nmos_slvt l=20n nfin=12 $ fanout four
Nb2p A2 A1 VDD VDD pmos_slvt l=20n nfin=12 $ fanout four
Nb3n CLKOUT A2 VSS VSS nmos_slvt l=20n nfin=48 $ drives 50 fF load
Nb3p CLKOUT A2 VDD VDD pmos_slvt l=20n nfin=48 $ drives 50 fF load

* dummy input balances the ring
Ndn AD N VSS VSS nmos_slvt l=20n nfin=3 $ matches first stage
Ndp AD N VDD VDD pmos_slvt l=20n nfin=3 $ matches first stage

Cw_a1 A1 VSS {cwire}
Cw_a2 A2 VSS {cwire}
Cw_ad AD VSS {cwire}
.ends

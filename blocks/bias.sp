.subckt bias EN IREF PRESET_EN PRESET_SEL1 PRESET_SEL0 PRESET VDD VSS

* enable foot, opened while EN is low
Nen foot EN VSS VSS nmos_lvt l=20n nfin=4 $ few mV at 10 uA

* reference tap, a fixed fraction of the supply
Rla VDD nref {81.8k*rscale}
Rlb nref foot {218.2k*rscale}

* amplifier tail bias
Rtb VDD ntb {200k*rscale}
Ntb ntb ntb foot VSS nmos_lvt l=100n nfin=2 $ diode near 2 uA
Ntail tail ntb foot VSS nmos_lvt l=100n nfin=2 $ tail near 2 uA

* amplifier forcing nref across the reference resistor
Nin1 mir nref tail VSS nmos_lvt l=100n nfin=16 $ high vgs, output headroom
Nin2 gate src tail VSS nmos_lvt l=100n nfin=16 $ high vgs, output headroom
Npld1 mir mir VDD VDD pmos_lvt l=40n nfin=2 $ mirror load
Npld2 gate mir VDD VDD pmos_lvt l=40n nfin=2 $ mirror load
Npoff gate EN VDD VDD pmos_lvt l=20n nfin=1 $ holds output off
Ccomp gate VDD {50f*cscale}

* i_ref = (vdd - v(nref))/r, sourced into the pump's nmos diode
Rref VDD src {39.3k*rscale}
Npout drn gate src VDD pmos_slvt l=40n nfin=24 $ low vsg, gate in range
Noff drn EN IREF VSS nmos_lvt l=20n nfin=4 $ blocks leakage while off

* preset enable and tap decode
Npinv1 pen_b PRESET_EN VDD VDD pmos_slvt l=20n nfin=1 $ static logic
Ninv1 pen_b PRESET_EN VSS VSS nmos_slvt l=20n nfin=1 $ static logic
Npinv2 sel1_b PRESET_SEL1 VDD VDD pmos_slvt l=20n nfin=1 $ static logic
Ninv2 sel1_b PRESET_SEL1 VSS VSS nmos_slvt l=20n nfin=1 $ static logic
Npnor1 nor_m PRESET_SEL1 VDD VDD pmos_slvt l=20n nfin=1 $ static logic
Npnor2 code0 PRESET_SEL0 nor_m VDD pmos_slvt l=20n nfin=1 $ static logic
Nnor1 code0 PRESET_SEL1 VSS VSS nmos_slvt l=20n nfin=1 $ static logic
Nnor2 code0 PRESET_SEL0 VSS VSS nmos_slvt l=20n nfin=1 $ static logic

* switched divider driving the c1 node
* the taps follow the supply: 0.25, 0.35 and 0.45 V at 0.70 V.
* the resistor values allow for the switches' on-resistance
Nptop ptop pen_b VDD VDD pmos_rvt l=20n nfin=16 $ low ron, low leakage
Rtop ptop PRESET {4.7k*rscale}
Rb0 PRESET pb1 {1.95k*rscale}
Rb1 pb1 pb2 {2.6k*rscale}
Rb2 pb2 pb3 {4.46k*rscale}
Nsh1 pb1 code0 pb2 VSS nmos_slvt l=20n nfin=16 $ shorts code 0 step
Nsh2 pb2 sel1_b pb3 VSS nmos_slvt l=20n nfin=16 $ shorts code 1 step
Nbot pb3 PRESET_EN VSS VSS nmos_rvt l=20n nfin=16 $ low ron, low leakage

Cw_foot foot VSS {cwire}
Cw_nref nref VSS {cwire}
Cw_ntb ntb VSS {cwire}
Cw_tail tail VSS {cwire}
Cw_mir mir VSS {cwire}
Cw_gate gate VSS {cwire}
Cw_src src VSS {cwire}
Cw_drn drn VSS {cwire}
Cw_pen_b pen_b VSS {cwire}
Cw_sel1_b sel1_b VSS {cwire}
Cw_nor_m nor_m VSS {cwire}
Cw_code0 code0 VSS {cwire}
Cw_ptop ptop VSS {cwire}
Cw_pb1 pb1 VSS {cwire}
Cw_pb2 pb2 VSS {cwire}
Cw_pb3 pb3 VSS {cwire}
.ends

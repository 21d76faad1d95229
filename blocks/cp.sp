.subckt cp UP UPB DN DNB TRIM3 TRIM2 TRIM1 TRIM0 IREF ICP VDD VSS

* trim chain, i_cp = i_ref * 2^((2*code - 15)/15)
* each bit switches a mirror ratio of its own, so the steps multiply.
* the keepers pull an idle source node to vdd, since a node held only by
* leakage stalls the operating point at -40 C
Nd1 IREF IREF VSS VSS nmos_lvt l=100n nfin=28 $ takes i_ref from the bias
No1 m2 IREF VSS VSS nmos_lvt l=100n nfin=9 $ sets the overall scale
Nx1 m2 IREF x0 VSS nmos_lvt l=100n nfin=1 $ bit 0, x1.11
Ns1 x0 TRIM0 VSS VSS nmos_rvt l=20n nfin=8 $ source switch, low leakage
Npk1 x0 TRIM0 VDD VDD pmos_lvt l=20n nfin=1 $ holds x0 while off

Npd2 m2 m2 VDD VDD pmos_lvt l=100n nfin=9 $ diode
Npx2 x1 m2 VDD VDD pmos_lvt l=100n nfin=2 $ bit 1, x1.22
Nps2 x1 TRIM1 m2 VDD pmos_rvt l=20n nfin=4 $ on while bit low, low leakage
Npo2 m3 m2 VDD VDD pmos_lvt l=100n nfin=11 $ unity at bit 1 low

Nd3 m3 m3 VSS VSS nmos_lvt l=100n nfin=21 $ diode
No3 pb m3 VSS VSS nmos_lvt l=100n nfin=21 $ unity
Nx3 pb m3 x2 VSS nmos_lvt l=100n nfin=10 $ bit 2, x1.48
Ns3 x2 TRIM2 VSS VSS nmos_rvt l=20n nfin=8 $ source switch, low leakage
Npk3 x2 TRIM2 VDD VDD pmos_lvt l=20n nfin=1 $ holds x2 while off

Npd4 pb pb VDD VDD pmos_lvt l=100n nfin=28 $ diode, bit 3 high
Npx4 x3 pb VDD VDD pmos_lvt l=100n nfin=32 $ bit 3, x2.14
Nps4 x3 TRIM3 pb VDD pmos_rvt l=20n nfin=4 $ on while bit low, low leakage

* current sources, low density for headroom
Npup xu pb VDD VDD pmos_lvt l=100n nfin=84 $ mirrors pb diode
Ndn xd nb VSS VSS nmos_lvt l=100n nfin=84 $ set by replica loop

* steering switches
Npswu ICP UPB xu VDD pmos_slvt l=20n nfin=3 $ low drop at 0.5 V
Npdmu dump UP xu VDD pmos_slvt l=20n nfin=3 $ matches output switch
Nswd ICP DN xd VSS nmos_slvt l=20n nfin=3 $ low drop at 0.2 V
Ndmd dump DNB xd VSS nmos_slvt l=20n nfin=3 $ matches output switch

* replica branch at one third, switches held on
Npupr xur pb VDD VDD pmos_lvt l=100n nfin=28 $ third of source
Npswr rep VSS xur VDD pmos_slvt l=20n nfin=1 $ third of switch
Nswr rep VDD xdr VSS nmos_slvt l=20n nfin=1 $ third of switch
Ndnr xdr nb VSS VSS nmos_lvt l=100n nfin=28 $ third of sink

* replica amplifier, sets the sink gate so that rep follows icp
* mirrored output, so the gate can sit below the pair's common source
Ntl2 tl2 IREF VSS VSS nmos_lvt l=100n nfin=2 $ tail near 0.35 uA
Nip2 ma2 ICP tl2 VSS nmos_slvt l=20n nfin=4 $ low vgs at 0.2 V
Nin2 mb2 rep tl2 VSS nmos_slvt l=20n nfin=4 $ low vgs at 0.2 V
Npa2 ma2 ma2 VDD VDD pmos_slvt l=40n nfin=2 $ low vsg at 0.5 V
Npc2 mc2 ma2 VDD VDD pmos_slvt l=40n nfin=2 $ mirror
Nnc2 mc2 mc2 VSS VSS nmos_lvt l=40n nfin=1 $ mirror
Nsk2 nb mc2 VSS VSS nmos_lvt l=40n nfin=1 $ output sink
Npb2 mb2 mb2 VDD VDD pmos_slvt l=40n nfin=2 $ low vsg at 0.5 V
Nsr2 nb mb2 VDD VDD pmos_slvt l=40n nfin=2 $ output source
* the series resistor adds a zero, as the rep node's pole otherwise makes
* the loop ring at low trim codes
Rnb nb nbc {5k*rscale}
Cnb nbc VSS {1.5p*cscale}
Cnbf nb VSS {100f*cscale}

* dump buffer, follows icp
Ntl1 tl1 IREF VSS VSS nmos_lvt l=100n nfin=44 $ tail near 8 uA
Nip1 mr1 ICP tl1 VSS nmos_slvt l=20n nfin=8 $ low vgs at 0.2 V
Nin1 dump dump tl1 VSS nmos_slvt l=20n nfin=8 $ low vgs at 0.2 V
Npld1 mr1 mr1 VDD VDD pmos_slvt l=40n nfin=8 $ low vsg at 0.5 V
Npmr1 dump mr1 VDD VDD pmos_slvt l=40n nfin=8 $ sources the down current
Cdump dump VSS {100f*cscale}

Cw_m2 m2 VSS {cwire}
Cw_x0 x0 VSS {cwire}
Cw_x1 x1 VSS {cwire}
Cw_m3 m3 VSS {cwire}
Cw_x2 x2 VSS {cwire}
Cw_pb pb VSS {cwire}
Cw_x3 x3 VSS {cwire}
Cw_xu xu VSS {cwire}
Cw_xd xd VSS {cwire}
Cw_dump dump VSS {cwire}
Cw_xur xur VSS {cwire}
Cw_xdr xdr VSS {cwire}
Cw_rep rep VSS {cwire}
Cw_nb nb VSS {cwire}
Cw_nbc nbc VSS {cwire}
Cw_tl2 tl2 VSS {cwire}
Cw_ma2 ma2 VSS {cwire}
Cw_mb2 mb2 VSS {cwire}
Cw_mc2 mc2 VSS {cwire}
Cw_tl1 tl1 VSS {cwire}
Cw_mr1 mr1 VSS {cwire}
.ends

.subckt ring VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 P N VDD VSS

* five stages, each line inverting, latched across p and n
* stage 0
Nmpp0 p0 p4 VDD VDD pmos_slvt l=60n nfin=128 $ main pull-up, long for flicker
Nmnp0 p0 p4 tail VSS nmos_slvt l=60n nfin=128 $ main pull-down on tail
Nmpn0 n0 n4 VDD VDD pmos_slvt l=60n nfin=128 $ main pull-up, long for flicker
Nmnn0 n0 n4 tail VSS nmos_slvt l=60n nfin=128 $ main pull-down on tail
Nlpp0 n0 p0 VDD VDD pmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlnp0 n0 p0 tail VSS nmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlpn0 p0 n0 VDD VDD pmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlnn0 p0 n0 tail VSS nmos_slvt l=60n nfin=64 $ latch, weaker than main
Cw_p0 p0 VSS {cwire}
Cw_n0 n0 VSS {cwire}

* stage 1
Nmpp1 p1 p0 VDD VDD pmos_slvt l=60n nfin=128 $ main pull-up, long for flicker
Nmnp1 p1 p0 tail VSS nmos_slvt l=60n nfin=128 $ main pull-down on tail
Nmpn1 n1 n0 VDD VDD pmos_slvt l=60n nfin=128 $ main pull-up, long for flicker
Nmnn1 n1 n0 tail VSS nmos_slvt l=60n nfin=128 $ main pull-down on tail
Nlpp1 n1 p1 VDD VDD pmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlnp1 n1 p1 tail VSS nmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlpn1 p1 n1 VDD VDD pmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlnn1 p1 n1 tail VSS nmos_slvt l=60n nfin=64 $ latch, weaker than main
Cw_p1 p1 VSS {cwire}
Cw_n1 n1 VSS {cwire}

* stage 2
Nmpp2 p2 p1 VDD VDD pmos_slvt l=60n nfin=128 $ main pull-up, long for flicker
Nmnp2 p2 p1 tail VSS nmos_slvt l=60n nfin=128 $ main pull-down on tail
Nmpn2 n2 n1 VDD VDD pmos_slvt l=60n nfin=128 $ main pull-up, long for flicker
Nmnn2 n2 n1 tail VSS nmos_slvt l=60n nfin=128 $ main pull-down on tail
Nlpp2 n2 p2 VDD VDD pmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlnp2 n2 p2 tail VSS nmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlpn2 p2 n2 VDD VDD pmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlnn2 p2 n2 tail VSS nmos_slvt l=60n nfin=64 $ latch, weaker than main
Cw_p2 p2 VSS {cwire}
Cw_n2 n2 VSS {cwire}

* stage 3
Nmpp3 p3 p2 VDD VDD pmos_slvt l=60n nfin=128 $ main pull-up, long for flicker
Nmnp3 p3 p2 tail VSS nmos_slvt l=60n nfin=128 $ main pull-down on tail
Nmpn3 n3 n2 VDD VDD pmos_slvt l=60n nfin=128 $ main pull-up, long for flicker
Nmnn3 n3 n2 tail VSS nmos_slvt l=60n nfin=128 $ main pull-down on tail
Nlpp3 n3 p3 VDD VDD pmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlnp3 n3 p3 tail VSS nmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlpn3 p3 n3 VDD VDD pmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlnn3 p3 n3 tail VSS nmos_slvt l=60n nfin=64 $ latch, weaker than main
Cw_p3 p3 VSS {cwire}
Cw_n3 n3 VSS {cwire}

* stage 4
Nmpp4 p4 p3 VDD VDD pmos_slvt l=60n nfin=128 $ main pull-up, long for flicker
Nmnp4 p4 p3 tail VSS nmos_slvt l=60n nfin=128 $ main pull-down on tail
Nmpn4 n4 n3 VDD VDD pmos_slvt l=60n nfin=128 $ main pull-up, long for flicker
Nmnn4 n4 n3 tail VSS nmos_slvt l=60n nfin=128 $ main pull-down on tail
Nlpp4 n4 p4 VDD VDD pmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlnp4 n4 p4 tail VSS nmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlpn4 p4 n4 VDD VDD pmos_slvt l=60n nfin=64 $ latch, weaker than main
Nlnn4 p4 n4 tail VSS nmos_slvt l=60n nfin=64 $ latch, weaker than main
Cw_p4 p4 VSS {cwire}
Cw_n4 n4 VSS {cwire}

* tail, fixed and controlled shares
Ntf tail VDD VSS VSS nmos_slvt l=40n nfin=144 $ fixed share of drive
Ntc tail VCTRL VSS VSS nmos_slvt l=40n nfin=240 $ share set by vctrl
Cw_tail tail VSS {cwire}

* band capacitors, bottom plate switched
* The BAND4 switch grounds a second bank whose own switches follow BAND2 to BAND0, so
* the low bits weigh more in the upper half and the bands stay close to geometric.
Cb0_p0 p0 p0b0 {6.33f*cscale}
Nb0_p0 p0b0 BAND0 VSS VSS nmos_slvt l=20n nfin=3 $ on resistance well under delay
Cw_p0b0 p0b0 VSS {cwire}
Cb1_p0 p0 p0b1 {12.73f*cscale}
Nb1_p0 p0b1 BAND1 VSS VSS nmos_slvt l=20n nfin=6 $ on resistance well under delay
Cw_p0b1 p0b1 VSS {cwire}
Cb2_p0 p0 p0b2 {25.68f*cscale}
Nb2_p0 p0b2 BAND2 VSS VSS nmos_slvt l=20n nfin=13 $ on resistance well under delay
Cw_p0b2 p0b2 VSS {cwire}
Cb3_p0 p0 p0b3 {52.18f*cscale}
Nb3_p0 p0b3 BAND3 VSS VSS nmos_slvt l=20n nfin=26 $ on resistance well under delay
Cw_p0b3 p0b3 VSS {cwire}
Cb4_p0 p0 p0b4 {107.18f*cscale}
Nb4_p0 p0b4 BAND4 VSS VSS nmos_slvt l=20n nfin=104 $ on resistance well under delay
Cw_p0b4 p0b4 VSS {cwire}
Cc0_p0 p0 p0c0 {6.63f*cscale}
Nc0_p0 p0c0 BAND0 p0b4 VSS nmos_slvt l=20n nfin=7 $ in series, so twice the fins
Cw_p0c0 p0c0 VSS {cwire}
Cc1_p0 p0 p0c1 {13.31f*cscale}
Nc1_p0 p0c1 BAND1 p0b4 VSS nmos_slvt l=20n nfin=13 $ in series, so twice the fins
Cw_p0c1 p0c1 VSS {cwire}
Cc2_p0 p0 p0c2 {80.6f*cscale}
Nc2_p0 p0c2 BAND2 p0b4 VSS nmos_slvt l=20n nfin=81 $ in series, so twice the fins
Cw_p0c2 p0c2 VSS {cwire}
Cb0_n0 n0 n0b0 {6.33f*cscale}
Nb0_n0 n0b0 BAND0 VSS VSS nmos_slvt l=20n nfin=3 $ on resistance well under delay
Cw_n0b0 n0b0 VSS {cwire}
Cb1_n0 n0 n0b1 {12.73f*cscale}
Nb1_n0 n0b1 BAND1 VSS VSS nmos_slvt l=20n nfin=6 $ on resistance well under delay
Cw_n0b1 n0b1 VSS {cwire}
Cb2_n0 n0 n0b2 {25.68f*cscale}
Nb2_n0 n0b2 BAND2 VSS VSS nmos_slvt l=20n nfin=13 $ on resistance well under delay
Cw_n0b2 n0b2 VSS {cwire}
Cb3_n0 n0 n0b3 {52.18f*cscale}
Nb3_n0 n0b3 BAND3 VSS VSS nmos_slvt l=20n nfin=26 $ on resistance well under delay
Cw_n0b3 n0b3 VSS {cwire}
Cb4_n0 n0 n0b4 {107.18f*cscale}
Nb4_n0 n0b4 BAND4 VSS VSS nmos_slvt l=20n nfin=104 $ on resistance well under delay
Cw_n0b4 n0b4 VSS {cwire}
Cc0_n0 n0 n0c0 {6.63f*cscale}
Nc0_n0 n0c0 BAND0 n0b4 VSS nmos_slvt l=20n nfin=7 $ in series, so twice the fins
Cw_n0c0 n0c0 VSS {cwire}
Cc1_n0 n0 n0c1 {13.31f*cscale}
Nc1_n0 n0c1 BAND1 n0b4 VSS nmos_slvt l=20n nfin=13 $ in series, so twice the fins
Cw_n0c1 n0c1 VSS {cwire}
Cc2_n0 n0 n0c2 {80.6f*cscale}
Nc2_n0 n0c2 BAND2 n0b4 VSS nmos_slvt l=20n nfin=81 $ in series, so twice the fins
Cw_n0c2 n0c2 VSS {cwire}
Cb0_p1 p1 p1b0 {6.33f*cscale}
Nb0_p1 p1b0 BAND0 VSS VSS nmos_slvt l=20n nfin=3 $ on resistance well under delay
Cw_p1b0 p1b0 VSS {cwire}
Cb1_p1 p1 p1b1 {12.73f*cscale}
Nb1_p1 p1b1 BAND1 VSS VSS nmos_slvt l=20n nfin=6 $ on resistance well under delay
Cw_p1b1 p1b1 VSS {cwire}
Cb2_p1 p1 p1b2 {25.68f*cscale}
Nb2_p1 p1b2 BAND2 VSS VSS nmos_slvt l=20n nfin=13 $ on resistance well under delay
Cw_p1b2 p1b2 VSS {cwire}
Cb3_p1 p1 p1b3 {52.18f*cscale}
Nb3_p1 p1b3 BAND3 VSS VSS nmos_slvt l=20n nfin=26 $ on resistance well under delay
Cw_p1b3 p1b3 VSS {cwire}
Cb4_p1 p1 p1b4 {107.18f*cscale}
Nb4_p1 p1b4 BAND4 VSS VSS nmos_slvt l=20n nfin=104 $ on resistance well under delay
Cw_p1b4 p1b4 VSS {cwire}
Cc0_p1 p1 p1c0 {6.63f*cscale}
Nc0_p1 p1c0 BAND0 p1b4 VSS nmos_slvt l=20n nfin=7 $ in series, so twice the fins
Cw_p1c0 p1c0 VSS {cwire}
Cc1_p1 p1 p1c1 {13.31f*cscale}
Nc1_p1 p1c1 BAND1 p1b4 VSS nmos_slvt l=20n nfin=13 $ in series, so twice the fins
Cw_p1c1 p1c1 VSS {cwire}
Cc2_p1 p1 p1c2 {80.6f*cscale}
Nc2_p1 p1c2 BAND2 p1b4 VSS nmos_slvt l=20n nfin=81 $ in series, so twice the fins
Cw_p1c2 p1c2 VSS {cwire}
Cb0_n1 n1 n1b0 {6.33f*cscale}
Nb0_n1 n1b0 BAND0 VSS VSS nmos_slvt l=20n nfin=3 $ on resistance well under delay
Cw_n1b0 n1b0 VSS {cwire}
Cb1_n1 n1 n1b1 {12.73f*cscale}
Nb1_n1 n1b1 BAND1 VSS VSS nmos_slvt l=20n nfin=6 $ on resistance well under delay
Cw_n1b1 n1b1 VSS {cwire}
Cb2_n1 n1 n1b2 {25.68f*cscale}
Nb2_n1 n1b2 BAND2 VSS VSS nmos_slvt l=20n nfin=13 $ on resistance well under delay
Cw_n1b2 n1b2 VSS {cwire}
Cb3_n1 n1 n1b3 {52.18f*cscale}
Nb3_n1 n1b3 BAND3 VSS VSS nmos_slvt l=20n nfin=26 $ on resistance well under delay
Cw_n1b3 n1b3 VSS {cwire}
Cb4_n1 n1 n1b4 {107.18f*cscale}
Nb4_n1 n1b4 BAND4 VSS VSS nmos_slvt l=20n nfin=104 $ on resistance well under delay
Cw_n1b4 n1b4 VSS {cwire}
Cc0_n1 n1 n1c0 {6.63f*cscale}
Nc0_n1 n1c0 BAND0 n1b4 VSS nmos_slvt l=20n nfin=7 $ in series, so twice the fins
Cw_n1c0 n1c0 VSS {cwire}
Cc1_n1 n1 n1c1 {13.31f*cscale}
Nc1_n1 n1c1 BAND1 n1b4 VSS nmos_slvt l=20n nfin=13 $ in series, so twice the fins
Cw_n1c1 n1c1 VSS {cwire}
Cc2_n1 n1 n1c2 {80.6f*cscale}
Nc2_n1 n1c2 BAND2 n1b4 VSS nmos_slvt l=20n nfin=81 $ in series, so twice the fins
Cw_n1c2 n1c2 VSS {cwire}
Cb0_p2 p2 p2b0 {6.33f*cscale}
Nb0_p2 p2b0 BAND0 VSS VSS nmos_slvt l=20n nfin=3 $ on resistance well under delay
Cw_p2b0 p2b0 VSS {cwire}
Cb1_p2 p2 p2b1 {12.73f*cscale}
Nb1_p2 p2b1 BAND1 VSS VSS nmos_slvt l=20n nfin=6 $ on resistance well under delay
Cw_p2b1 p2b1 VSS {cwire}
Cb2_p2 p2 p2b2 {25.68f*cscale}
Nb2_p2 p2b2 BAND2 VSS VSS nmos_slvt l=20n nfin=13 $ on resistance well under delay
Cw_p2b2 p2b2 VSS {cwire}
Cb3_p2 p2 p2b3 {52.18f*cscale}
Nb3_p2 p2b3 BAND3 VSS VSS nmos_slvt l=20n nfin=26 $ on resistance well under delay
Cw_p2b3 p2b3 VSS {cwire}
Cb4_p2 p2 p2b4 {107.18f*cscale}
Nb4_p2 p2b4 BAND4 VSS VSS nmos_slvt l=20n nfin=104 $ on resistance well under delay
Cw_p2b4 p2b4 VSS {cwire}
Cc0_p2 p2 p2c0 {6.63f*cscale}
Nc0_p2 p2c0 BAND0 p2b4 VSS nmos_slvt l=20n nfin=7 $ in series, so twice the fins
Cw_p2c0 p2c0 VSS {cwire}
Cc1_p2 p2 p2c1 {13.31f*cscale}
Nc1_p2 p2c1 BAND1 p2b4 VSS nmos_slvt l=20n nfin=13 $ in series, so twice the fins
Cw_p2c1 p2c1 VSS {cwire}
Cc2_p2 p2 p2c2 {80.6f*cscale}
Nc2_p2 p2c2 BAND2 p2b4 VSS nmos_slvt l=20n nfin=81 $ in series, so twice the fins
Cw_p2c2 p2c2 VSS {cwire}
Cb0_n2 n2 n2b0 {6.33f*cscale}
Nb0_n2 n2b0 BAND0 VSS VSS nmos_slvt l=20n nfin=3 $ on resistance well under delay
Cw_n2b0 n2b0 VSS {cwire}
Cb1_n2 n2 n2b1 {12.73f*cscale}
Nb1_n2 n2b1 BAND1 VSS VSS nmos_slvt l=20n nfin=6 $ on resistance well under delay
Cw_n2b1 n2b1 VSS {cwire}
Cb2_n2 n2 n2b2 {25.68f*cscale}
Nb2_n2 n2b2 BAND2 VSS VSS nmos_slvt l=20n nfin=13 $ on resistance well under delay
Cw_n2b2 n2b2 VSS {cwire}
Cb3_n2 n2 n2b3 {52.18f*cscale}
Nb3_n2 n2b3 BAND3 VSS VSS nmos_slvt l=20n nfin=26 $ on resistance well under delay
Cw_n2b3 n2b3 VSS {cwire}
Cb4_n2 n2 n2b4 {107.18f*cscale}
Nb4_n2 n2b4 BAND4 VSS VSS nmos_slvt l=20n nfin=104 $ on resistance well under delay
Cw_n2b4 n2b4 VSS {cwire}
Cc0_n2 n2 n2c0 {6.63f*cscale}
Nc0_n2 n2c0 BAND0 n2b4 VSS nmos_slvt l=20n nfin=7 $ in series, so twice the fins
Cw_n2c0 n2c0 VSS {cwire}
Cc1_n2 n2 n2c1 {13.31f*cscale}
Nc1_n2 n2c1 BAND1 n2b4 VSS nmos_slvt l=20n nfin=13 $ in series, so twice the fins
Cw_n2c1 n2c1 VSS {cwire}
Cc2_n2 n2 n2c2 {80.6f*cscale}
Nc2_n2 n2c2 BAND2 n2b4 VSS nmos_slvt l=20n nfin=81 $ in series, so twice the fins
Cw_n2c2 n2c2 VSS {cwire}
Cb0_p3 p3 p3b0 {6.33f*cscale}
Nb0_p3 p3b0 BAND0 VSS VSS nmos_slvt l=20n nfin=3 $ on resistance well under delay
Cw_p3b0 p3b0 VSS {cwire}
Cb1_p3 p3 p3b1 {12.73f*cscale}
Nb1_p3 p3b1 BAND1 VSS VSS nmos_slvt l=20n nfin=6 $ on resistance well under delay
Cw_p3b1 p3b1 VSS {cwire}
Cb2_p3 p3 p3b2 {25.68f*cscale}
Nb2_p3 p3b2 BAND2 VSS VSS nmos_slvt l=20n nfin=13 $ on resistance well under delay
Cw_p3b2 p3b2 VSS {cwire}
Cb3_p3 p3 p3b3 {52.18f*cscale}
Nb3_p3 p3b3 BAND3 VSS VSS nmos_slvt l=20n nfin=26 $ on resistance well under delay
Cw_p3b3 p3b3 VSS {cwire}
Cb4_p3 p3 p3b4 {107.18f*cscale}
Nb4_p3 p3b4 BAND4 VSS VSS nmos_slvt l=20n nfin=104 $ on resistance well under delay
Cw_p3b4 p3b4 VSS {cwire}
Cc0_p3 p3 p3c0 {6.63f*cscale}
Nc0_p3 p3c0 BAND0 p3b4 VSS nmos_slvt l=20n nfin=7 $ in series, so twice the fins
Cw_p3c0 p3c0 VSS {cwire}
Cc1_p3 p3 p3c1 {13.31f*cscale}
Nc1_p3 p3c1 BAND1 p3b4 VSS nmos_slvt l=20n nfin=13 $ in series, so twice the fins
Cw_p3c1 p3c1 VSS {cwire}
Cc2_p3 p3 p3c2 {80.6f*cscale}
Nc2_p3 p3c2 BAND2 p3b4 VSS nmos_slvt l=20n nfin=81 $ in series, so twice the fins
Cw_p3c2 p3c2 VSS {cwire}
Cb0_n3 n3 n3b0 {6.33f*cscale}
Nb0_n3 n3b0 BAND0 VSS VSS nmos_slvt l=20n nfin=3 $ on resistance well under delay
Cw_n3b0 n3b0 VSS {cwire}
Cb1_n3 n3 n3b1 {12.73f*cscale}
Nb1_n3 n3b1 BAND1 VSS VSS nmos_slvt l=20n nfin=6 $ on resistance well under delay
Cw_n3b1 n3b1 VSS {cwire}
Cb2_n3 n3 n3b2 {25.68f*cscale}
Nb2_n3 n3b2 BAND2 VSS VSS nmos_slvt l=20n nfin=13 $ on resistance well under delay
Cw_n3b2 n3b2 VSS {cwire}
Cb3_n3 n3 n3b3 {52.18f*cscale}
Nb3_n3 n3b3 BAND3 VSS VSS nmos_slvt l=20n nfin=26 $ on resistance well under delay
Cw_n3b3 n3b3 VSS {cwire}
Cb4_n3 n3 n3b4 {107.18f*cscale}
Nb4_n3 n3b4 BAND4 VSS VSS nmos_slvt l=20n nfin=104 $ on resistance well under delay
Cw_n3b4 n3b4 VSS {cwire}
Cc0_n3 n3 n3c0 {6.63f*cscale}
Nc0_n3 n3c0 BAND0 n3b4 VSS nmos_slvt l=20n nfin=7 $ in series, so twice the fins
Cw_n3c0 n3c0 VSS {cwire}
Cc1_n3 n3 n3c1 {13.31f*cscale}
Nc1_n3 n3c1 BAND1 n3b4 VSS nmos_slvt l=20n nfin=13 $ in series, so twice the fins
Cw_n3c1 n3c1 VSS {cwire}
Cc2_n3 n3 n3c2 {80.6f*cscale}
Nc2_n3 n3c2 BAND2 n3b4 VSS nmos_slvt l=20n nfin=81 $ in series, so twice the fins
Cw_n3c2 n3c2 VSS {cwire}
Cb0_p4 p4 p4b0 {6.33f*cscale}
Nb0_p4 p4b0 BAND0 VSS VSS nmos_slvt l=20n nfin=3 $ on resistance well under delay
Cw_p4b0 p4b0 VSS {cwire}
Cb1_p4 p4 p4b1 {12.73f*cscale}
Nb1_p4 p4b1 BAND1 VSS VSS nmos_slvt l=20n nfin=6 $ on resistance well under delay
Cw_p4b1 p4b1 VSS {cwire}
Cb2_p4 p4 p4b2 {25.68f*cscale}
Nb2_p4 p4b2 BAND2 VSS VSS nmos_slvt l=20n nfin=13 $ on resistance well under delay
Cw_p4b2 p4b2 VSS {cwire}
Cb3_p4 p4 p4b3 {52.18f*cscale}
Nb3_p4 p4b3 BAND3 VSS VSS nmos_slvt l=20n nfin=26 $ on resistance well under delay
Cw_p4b3 p4b3 VSS {cwire}
Cb4_p4 p4 p4b4 {107.18f*cscale}
Nb4_p4 p4b4 BAND4 VSS VSS nmos_slvt l=20n nfin=104 $ on resistance well under delay
Cw_p4b4 p4b4 VSS {cwire}
Cc0_p4 p4 p4c0 {6.63f*cscale}
Nc0_p4 p4c0 BAND0 p4b4 VSS nmos_slvt l=20n nfin=7 $ in series, so twice the fins
Cw_p4c0 p4c0 VSS {cwire}
Cc1_p4 p4 p4c1 {13.31f*cscale}
Nc1_p4 p4c1 BAND1 p4b4 VSS nmos_slvt l=20n nfin=13 $ in series, so twice the fins
Cw_p4c1 p4c1 VSS {cwire}
Cc2_p4 p4 p4c2 {80.6f*cscale}
Nc2_p4 p4c2 BAND2 p4b4 VSS nmos_slvt l=20n nfin=81 $ in series, so twice the fins
Cw_p4c2 p4c2 VSS {cwire}
Cb0_n4 n4 n4b0 {6.33f*cscale}
Nb0_n4 n4b0 BAND0 VSS VSS nmos_slvt l=20n nfin=3 $ on resistance well under delay
Cw_n4b0 n4b0 VSS {cwire}
Cb1_n4 n4 n4b1 {12.73f*cscale}
Nb1_n4 n4b1 BAND1 VSS VSS nmos_slvt l=20n nfin=6 $ on resistance well under delay
Cw_n4b1 n4b1 VSS {cwire}
Cb2_n4 n4 n4b2 {25.68f*cscale}
Nb2_n4 n4b2 BAND2 VSS VSS nmos_slvt l=20n nfin=13 $ on resistance well under delay
Cw_n4b2 n4b2 VSS {cwire}
Cb3_n4 n4 n4b3 {52.18f*cscale}
Nb3_n4 n4b3 BAND3 VSS VSS nmos_slvt l=20n nfin=26 $ on resistance well under delay
Cw_n4b3 n4b3 VSS {cwire}
Cb4_n4 n4 n4b4 {107.18f*cscale}
Nb4_n4 n4b4 BAND4 VSS VSS nmos_slvt l=20n nfin=104 $ on resistance well under delay
Cw_n4b4 n4b4 VSS {cwire}
Cc0_n4 n4 n4c0 {6.63f*cscale}
Nc0_n4 n4c0 BAND0 n4b4 VSS nmos_slvt l=20n nfin=7 $ in series, so twice the fins
Cw_n4c0 n4c0 VSS {cwire}
Cc1_n4 n4 n4c1 {13.31f*cscale}
Nc1_n4 n4c1 BAND1 n4b4 VSS nmos_slvt l=20n nfin=13 $ in series, so twice the fins
Cw_n4c1 n4c1 VSS {cwire}
Cc2_n4 n4 n4c2 {80.6f*cscale}
Nc2_n4 n4c2 BAND2 n4b4 VSS nmos_slvt l=20n nfin=81 $ in series, so twice the fins
Cw_n4c2 n4c2 VSS {cwire}

* level restorers
Nr1pp rp p4 VDD VDD pmos_slvt l=20n nfin=16 $ small, light on ring
Nr1np rp p4 VSS VSS nmos_slvt l=20n nfin=16 $ restores tail-level low
Nr2pp P rp VDD VDD pmos_slvt l=20n nfin=32 $ drives dividers and buffer
Nr2np P rp VSS VSS nmos_slvt l=20n nfin=32 $ drives dividers and buffer
Cw_rp rp VSS {cwire}
Nr1pn rn n4 VDD VDD pmos_slvt l=20n nfin=16 $ small, light on ring
Nr1nn rn n4 VSS VSS nmos_slvt l=20n nfin=16 $ restores tail-level low
Nr2pn N rn VDD VDD pmos_slvt l=20n nfin=32 $ drives dividers and buffer
Nr2nn N rn VSS VSS nmos_slvt l=20n nfin=32 $ drives dividers and buffer
Cw_rn rn VSS {cwire}

.ends

.subckt lf ICP PRESET VCTRL VSS

* zero at a tenth of the 1.9 MHz crossover
R1 ICP c1 {12k*rscale}
C1 c1 VSS {70p*cscale}

* ripple pole near six times the crossover
C2 ICP VSS {1.2p*cscale}

* third pole with the ring's input, C3 a quarter of C2 so it stays apart from the C2 pole
R3 ICP VCTRL {27k*rscale}
C3 VCTRL VSS {0.3p*cscale}

* preset reaches the c1 node through its routing, kept as a resistor so that
* a deck can set c1 on its own
Rpreset PRESET c1 {10*rscale}

Cw_c1 c1 VSS {cwire}
.ends

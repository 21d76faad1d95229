.subckt lf ICP PRESET VCTRL VSS

* zero and ripple capacitor
C2 ICP VSS {0.47p*cscale}
R1 ICP c1 {30k*rscale}
C1 c1 VSS {28p*cscale}

* third pole, with the ring's input
R3 ICP VCTRL {60k*rscale}
C3 VCTRL VSS {0.28p*cscale}

* preset reaches the c1 node through its routing, kept as a resistor so that
* a deck can set c1 on its own
Rpreset PRESET c1 {10*rscale}

Cw_c1 c1 VSS {cwire}
.ends

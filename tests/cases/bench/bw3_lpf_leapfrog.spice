.subckt bw3_lpf VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
* The leapfrog of cells/bw3_lpf.units.json at its default code (7), with ideal amplifiers
* whose outputs sit on VCM. Resistors and capacitors are counted in units.
.param runit=1794.58 cunit=206.045f gain=1e6
.param cscale=1 r4scale=1 r6scale=1

* VCM
EVCM vcm VSS VDD VSS 0.5

* INTEGRATOR 1
R4P INP gp1 {21.5*runit*r4scale}
R4N INN gn1 {21.5*runit*r4scale}
R5P op1 gp1 {27.5*runit}
R5N on1 gn1 {27.5*runit}
R6P op2 gp1 {37.5*runit*r6scale}
R6N on2 gn1 {37.5*runit*r6scale}
C4P gp1 op1 {17*cunit*cscale}
C4N gn1 on1 {17*cunit*cscale}
EP1 op1 vcm gn1 gp1 {gain/2}
EN1 on1 vcm gn1 gp1 {-gain/2}

* INTEGRATOR 2
* both inputs crossed
R7P op1 gn2 {20.5*runit}
R7N on1 gp2 {20.5*runit}
R8P OUTP gn2 {31.5*runit}
R8N OUTN gp2 {31.5*runit}
C5P gp2 op2 {34*cunit*cscale}
C5N gn2 on2 {34*cunit*cscale}
EP2 op2 vcm gn2 gp2 {gain/2}
EN2 on2 vcm gn2 gp2 {-gain/2}

* INTEGRATOR 3
R9P op2 gp3 {23.5*runit}
R9N on2 gn3 {23.5*runit}
R10P OUTP gp3 {27.5*runit}
R10N OUTN gn3 {27.5*runit}
C6P gp3 OUTP {17*cunit*cscale}
C6N gn3 OUTN {17*cunit*cscale}
EP3 OUTP vcm gn3 gp3 {gain/2}
EN3 OUTN vcm gn3 gp3 {-gain/2}
.ends

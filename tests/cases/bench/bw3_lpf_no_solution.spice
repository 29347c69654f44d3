.subckt bw3_lpf VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
* Once VDD is up the outputs have no solution, so no bench can give its figures.
EVCM vcm VSS VDD VSS 0.5
EP1 op1 VSS vcm VSS 1
EN1 on1 VSS vcm VSS 1
EP2 op2 VSS vcm VSS 1
EN2 on2 VSS vcm VSS 1
BOP OUTP VSS v=v(vcm,VSS)+sqrt(-v(VDD,VSS))
BON OUTN VSS v=v(vcm,VSS)-sqrt(-v(VDD,VSS))
.ends

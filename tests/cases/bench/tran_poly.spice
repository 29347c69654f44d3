.subckt bw3_lpf VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
* The differential output is a memoryless polynomial of the differential input, split
* evenly around VCM.
.param a1=1 a2=0 a3=0

* VCM
EVCM vcm VSS VDD VSS 0.5

* POLYNOMIAL
BDM dm vcm v={a1}*v(INP,INN)+{a2}*v(INP,INN)*v(INP,INN)+{a3}*v(INP,INN)*v(INP,INN)*v(INP,INN)

* OUTPUTS
EOP OUTP vcm dm vcm 0.5
EON OUTN vcm dm vcm -0.5
.ends

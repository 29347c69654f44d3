* Third-order Butterworth of ideal transconductors and capacitors, DC gain 2: a real pole
* and a pole pair of Q 1, each at gm/(2 pi cint). Every trim bit adds its binary weight of
* step times cint to each capacitor (1 mOhm on, 1 TOhm off), so code k divides the cutoff
* by 1+k*step.
.subckt trim_cap A VSS TRIM0 TRIM1 TRIM2 TRIM3 c=1p step=0.05
C0 A VSS {c}
BS0 A s0 i=v(A,s0)*(v(TRIM0,VSS) > vdd/2 ? 1k : 1p)
CS0 s0 VSS {c*step}
BS1 A s1 i=v(A,s1)*(v(TRIM1,VSS) > vdd/2 ? 1k : 1p)
CS1 s1 VSS {2*c*step}
BS2 A s2 i=v(A,s2)*(v(TRIM2,VSS) > vdd/2 ? 1k : 1p)
CS2 s2 VSS {4*c*step}
BS3 A s3 i=v(A,s3)*(v(TRIM3,VSS) > vdd/2 ? 1k : 1p)
CS3 s3 VSS {8*c*step}
.ends

.subckt bw3_lpf VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
.param gm=10u cint=1.59155p step=0.05
EIN in VSS INP INN 2

* REAL POLE
G1 VSS x1 in x1 {gm}
XC1 x1 VSS TRIM0 TRIM1 TRIM2 TRIM3 trim_cap c={cint} step={step}

* POLE PAIR
G2 VSS x2 x1 x3 {gm}
GQ x2 VSS x2 VSS {gm}
XC2 x2 VSS TRIM0 TRIM1 TRIM2 TRIM3 trim_cap c={cint} step={step}
G3 VSS x3 x2 VSS {gm}
XC3 x3 VSS TRIM0 TRIM1 TRIM2 TRIM3 trim_cap c={cint} step={step}

* OUTPUTS
EVCM vcm VSS VDD VSS 0.5
EOP OUTP vcm x3 VSS 0.5
EON OUTN vcm x3 VSS -0.5
.ends

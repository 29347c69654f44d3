.subckt bw3_lpf VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
* One RC pole. Each trim bit switches its binary weight of 1 pF units onto the capacitor
* (1 mOhm on, 1 TOhm off).
EVCM vcm VSS VDD VSS 0.5
EIN drive VSS INP INN 1
RF drive pole 10k
CF pole VSS 10p

* TRIM GROUPS
BS0 pole s0 i=v(pole,s0)*(v(TRIM0,VSS) > vdd/2 ? 1k : 1p)
C0 s0 VSS 1p
BS1 pole s1 i=v(pole,s1)*(v(TRIM1,VSS) > vdd/2 ? 1k : 1p)
C1 s1 VSS 2p
BS2 pole s2 i=v(pole,s2)*(v(TRIM2,VSS) > vdd/2 ? 1k : 1p)
C2 s2 VSS 4p
BS3 pole s3 i=v(pole,s3)*(v(TRIM3,VSS) > vdd/2 ? 1k : 1p)
C3 s3 VSS 8p

* OUTPUTS
EOP OUTP vcm pole VSS 0.5
EON OUTN vcm pole VSS -0.5
.ends

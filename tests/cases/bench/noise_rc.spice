.subckt bw3_lpf VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
* The thermal noise of RN low-passed by CN, and nothing else: the differential output is the
* voltage across CN, buffered by noiseless sources.
.param rnoise=3.7meg cnoise=0.143p
EVCM vcm VSS VDD VSS 0.5
RN vcm pole {rnoise}
CN pole vcm {cnoise}
EOP OUTP vcm pole vcm 0.5
EON OUTN vcm pole vcm -0.5
.ends

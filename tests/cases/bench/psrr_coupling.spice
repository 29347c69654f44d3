.subckt bw3_lpf VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
* The differential signal passes one pole of time constant tau; the supply reaches each
* output through its own flat coupling, on top of a common mode of half the supply.
.param gain=1 tau=1u couple_p=1m couple_n=0

* SIGNAL
EIN in VSS INP INN {gain}
RP in pole 1k
CP pole VSS {tau/1k}

* OUTPUTS
ECM cm VSS VDD VSS 0.5
ECP cp cm VDD VSS {couple_p}
ECN cn cm VDD VSS {couple_n}
EOP OUTP cp pole VSS 0.5
EON OUTN cn pole VSS -0.5
.ends

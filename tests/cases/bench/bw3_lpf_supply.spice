.subckt bw3_lpf VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
.param load=2.4k offset=4.2m

* SUPPLY
RDD VDD VSS {load}

* OUTPUTS
* Each output sits half the offset away from VCM, and neither draws on VDD.
EVCM vcm VSS VDD VSS 0.5
VOP OUTP vcm {offset/2}
VON vcm OUTN {offset/2}
.ends

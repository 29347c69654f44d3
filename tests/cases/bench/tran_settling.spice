.subckt bw3_lpf VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
* The polynomial of tran_poly.spice through a first-order pole, plus a differential offset
* that decays from the operating point.
.param a1=1 a2=0 a3=0 tau=1u offset=0 tau_offset=1u

* VCM
EVCM vcm VSS VDD VSS 0.5

* POLYNOMIAL
BPOLY poly vcm v={a1}*v(INP,INN)+{a2}*v(INP,INN)*v(INP,INN)+{a3}*v(INP,INN)*v(INP,INN)*v(INP,INN)

* POLE
RPOLE poly pole 1meg
CPOLE pole vcm {tau/1meg}

* DECAYING OFFSET
* EXP goes back to its first value after its second delay, here 1 s, past the record.
VOFF drift vcm exp({offset} 0 0 {tau_offset} 1 1)
BDM dm vcm v=v(pole,vcm)+v(drift,vcm)

* OUTPUTS
EOP OUTP vcm dm vcm 0.5
EON OUTN vcm dm vcm -0.5
.ends

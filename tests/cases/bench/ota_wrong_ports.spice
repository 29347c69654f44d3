.subckt miller_ota INP INN OUTP OUTN VCM VDD VSS
* IBIAS missing
G1 VCM n1 INP INN 1m
R1 n1 VCM 2meg
EOP OUTP VCM n1 VCM 0.5
EON OUTN VCM n1 VCM -0.5
.ends

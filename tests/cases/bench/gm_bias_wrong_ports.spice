.subckt gm_bias IBIAS1 IBIAS2 IBIAS3 VCM VDD VSS
* ICOMP missing
I1 VDD IBIAS1 dc 10u
I2 VDD IBIAS2 dc 10u
I3 VDD IBIAS3 dc 10u
RV1 VDD VCM 90k
RV2 VCM VSS 90k
RRA ra VSS 1meg
RNB nb VSS 1meg
RPG pg VSS 1meg
RKICK kick VSS 1meg
RRB1 rb1 VSS 1meg
RRB2 rb2 VSS 1meg
RRB3 rb3 VSS 1meg
RRB4 rb4 VSS 1meg
RVT1 vt1 VSS 1meg
RVT2 vt2 VSS 1meg
RVT3 vt3 VSS 1meg
RVT4 vt4 VSS 1meg
RVT5 vt5 VSS 1meg
RVT6 vt6 VSS 1meg
RVT7 vt7 VSS 1meg
RVT8 vt8 VSS 1meg
RVT9 vt9 VSS 1meg
RVB1 vb1 VSS 1meg
RVB2 vb2 VSS 1meg
RVB3 vb3 VSS 1meg
RVB4 vb4 VSS 1meg
RVB5 vb5 VSS 1meg
RVB6 vb6 VSS 1meg
RVB7 vb7 VSS 1meg
RVB8 vb8 VSS 1meg
RVB9 vb9 VSS 1meg
.ends

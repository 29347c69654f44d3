.subckt gm_bias IBIAS1 IBIAS2 IBIAS3 ICOMP VCM VDD VSS
* OUTPUTS
* Each output follows VDD through its own RC filter, so it rises with one time constant.
RF1 VDD f1 1meg
CF1 f1 VSS 4p
G1 VDD IBIAS1 f1 VSS 7u
RF2 VDD f2 1meg
CF2 f2 VSS 3p
G2 VDD IBIAS2 f2 VSS 6u
RF3 VDD f3 1meg
CF3 f3 VSS 2p
G3 VDD IBIAS3 f3 VSS 5u
RF4 VDD f4 1meg
CF4 f4 VSS 40p ; under 1 uA at 20 us, 1.34 uA at 60 us
G4 VDD ICOMP f4 VSS 1u

* VCM AND OWN CURRENT
RV1 VDD VCM 93k
RV2 VCM VSS 87k
IQ VDD VSS dc 15u

* PROBED NETS
* The start-up benches check these inner nets of the real cell against the rails, so they
* exist here too, held at VSS.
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

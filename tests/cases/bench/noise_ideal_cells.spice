.subckt miller_ota INP INN OUTP OUTN VCM IBIAS VDD VSS
* A noiseless amplifier of gain 1e6 whose outputs sit on VCM. OUTP falls as INN rises, as
* in the real cell, so each integrator of bw3_lpf inverts.
.param gain=1e6
EP OUTP VCM INP INN {gain/2}
EN OUTN VCM INP INN {-gain/2}
.ends

.subckt gm_bias IBIAS1 IBIAS2 IBIAS3 ICOMP VCM VDD VSS
* VCM at half the supply; the bias outputs are held at VSS by sources, which add no noise
EVCM VCM VSS VDD VSS 0.5
V1 IBIAS1 VSS 0
V2 IBIAS2 VSS 0
V3 IBIAS3 VSS 0
V4 ICOMP VSS 0
.ends

.subckt trim_switch A B EN VDD VSS
* The typical on-resistance from the switch_ron bench while EN is high, 1 TOhm while it is
* low. A behavioural source adds no noise.
BSW A B i=v(A,B)*(v(EN,VSS) > v(VDD,VSS)/2 ? 1/3.79k : 1p)
.ends

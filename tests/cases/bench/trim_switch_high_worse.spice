.subckt trim_switch A B EN VDD VSS
* SWITCH
* On while EN is above VDD/2, 9 kOhm with A at VCM - 30 mV and 15 kOhm at VCM + 30 mV.
* Off, 2.5 GOhm with B below A and 1 GOhm with B above.
BSW A B i=v(A,B)*(v(EN,VSS) > v(VDD,VSS)/2 ? 1/(12k+100k*(v(A,VSS)-0.9)) : (v(A,B) > 0 ? 1/2.5g : 1/1g))

* CAPACITOR SIDE LEAK
RLA A VSS 10g
.ends

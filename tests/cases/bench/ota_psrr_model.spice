.subckt miller_ota INP INN OUTP OUTN VCM IBIAS VDD VSS
* One pole of gain, ideal outputs, and each supply reaching each output through its own
* flat coupling in series with that output.
.param gm=1m rgain=100meg cgain=5p vdd_p=1m vdd_n=0 vss_p=0 vss_n=3m

* GAIN
G1 VCM n1 INP INN {gm}
R1 n1 VCM {rgain}
C1 n1 VCM {cgain}

* OUTPUTS
EOP OUTP dp n1 VCM 0.5
EDP dp sp VDD VCM {vdd_p}
ESP sp VCM VSS VCM {vss_p}
EON OUTN dn n1 VCM -0.5
EDN dn sn VDD VCM {vdd_n}
ESN sn VCM VSS VCM {vss_n}

* BIAS
RBIAS IBIAS VSS 10k
.ends

.subckt miller_ota INP INN OUTP OUTN VCM IBIAS VDD VSS
* Each input reaches the gain stage through RNOISE in parallel with CNOISE, and no current
* flows there, so the input-referred noise is that of the two networks plus the small share
* of RGAIN.
.param rnoise=10k cnoise=1a gm=1m rgain=2meg cgain=4p

* INPUT NETWORKS
RNP INP xp {rnoise}
CNP INP xp {cnoise}
RNN INN xn {rnoise}
CNN INN xn {cnoise}

* GAIN
G1 VCM n1 xp xn {gm}
R1 n1 VCM {rgain}
C1 n1 VCM {cgain}

* OUTPUTS
EOP OUTP VCM n1 VCM 0.5
EON OUTN VCM n1 VCM -0.5

* BIAS
RBIAS IBIAS VSS 10k
.ends

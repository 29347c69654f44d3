.subckt miller_ota INP INN OUTP OUTN VCM IBIAS VDD VSS
* INPUTS
CINP INP VSS 1p
CINN INN VSS 1p

* DIFFERENTIAL GAIN
G1 VSS n1 INP INN 1m
IOS VSS n1 dc 1u ; 1 mV input offset
R1 n1 VSS 2meg
C1 n1 VSS 5p
G2 VSS n2 n1 VSS 1m
R2 n2 VSS 1k
C2 n2 VSS 2p

* OUTPUTS
EOP srcp cmo n2 VSS 0.5
EON srcn cmo n2 VSS -0.5
ROP srcp OUTP 300
RON srcn OUTN 300

* COMMON MODE
GCREF VSS c1 VCM VSS 1m
GCP c1 VSS OUTP VSS 0.5m
GCN c1 VSS OUTN VSS 0.5m
ICOFF VSS c1 dc 10u ; 10 mV above VCM
RC1 c1 VSS 100meg
CC1 c1 VSS 30p
GC2 VSS c2 c1 VSS 1m
RC2 c2 VSS 1k
CC2 c2 VSS 3p
ECM cmo VSS c2 VSS 1

* SUPPLY, BIAS AND TAIL
IDD VDD VSS dc 250u
RBIAS IBIAS VSS 10k
* clipped at VSS, as the real tail cannot go below it, and behind 1 Ohm so that a test may drive it
BTAIL tailv VSS v=max((v(INP)+v(INN))/2-0.6, 0)
RTAIL tailv tail 1

* PROBED NETS
* The start-up benches check these inner nets of the real OTA against the rails, so they
* exist here too, held at VSS.
RXP xp VSS 1meg
RXN xn VSS 1meg
RZP zp VSS 1meg
RZN zn VSS 1meg
RCMS cms VSS 1meg
RVCMFB vcmfb VSS 1meg
RCTAIL ctail VSS 1meg
RCREF cref VSS 1meg
RPBIAS pbias VSS 1meg
RKICK kick VSS 1meg
RZG zg VSS 1meg
RREP rep VSS 1meg
RLREF lref VSS 1meg
.ends

.subckt bw3_lpf VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
* One RC pole. Each trim bit switches its binary weight of 1 pF units onto the capacitor
* (1 mOhm on, 1 TOhm off).
EVCM vcm VSS VDD VSS 0.5
EIN drive VSS INP INN 1
RF drive pole 10k
CF pole VSS 10p

* TRIM GROUPS
BS0 pole s0 i=v(pole,s0)*(v(TRIM0,VSS) > vdd/2 ? 1k : 1p)
C0 s0 VSS 1p
BS1 pole s1 i=v(pole,s1)*(v(TRIM1,VSS) > vdd/2 ? 1k : 1p)
C1 s1 VSS 2p
BS2 pole s2 i=v(pole,s2)*(v(TRIM2,VSS) > vdd/2 ? 1k : 1p)
C2 s2 VSS 4p
BS3 pole s3 i=v(pole,s3)*(v(TRIM3,VSS) > vdd/2 ? 1k : 1p)
C3 s3 VSS 8p

* OUTPUTS
EOP OUTP vcm pole VSS 0.5
EON OUTN vcm pole VSS -0.5

* VIRTUAL GROUNDS
* common mode per volt of differential output: flat at integrator 1, through a low-pass at
* fall2 Hz at integrator 2, and with a term rising as 2 pi f rise3 at integrator 3
.param vgcm1=1e-4 vgcm2=1e-4 fall2=1 vgcm3=5e-5 rise3=0
EDIFF diff VSS OUTP OUTN 1
EG1P gp1 vcm diff VSS {vgcm1}
EG1N gn1 vcm diff VSS {vgcm1}
RL2 diff low2 1meg
CL2 low2 VSS {1/(6.283185307*1meg*fall2)}
EG2P gp2 vcm low2 VSS {vgcm2}
EG2N gn2 vcm low2 VSS {vgcm2}
CR3 diff rise3 1p
VR3 rise3 VSS 0
HR3 slope3 VSS VR3 {rise3/1p}
EX3 flat3 vcm diff VSS {vgcm3}
EG3P gp3 flat3 slope3 VSS 1
EG3N gn3 flat3 slope3 VSS 1
.ends

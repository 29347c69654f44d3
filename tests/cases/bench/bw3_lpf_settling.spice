.subckt bw3_lpf VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3
.param tau1=2u tau2=2u tau3=2u
.param offset=20m offset_per_volt=0 kick=0.05 tau_kick=8u

* VCM
EVCM vcm VSS VDD VSS 0.5

* COMMON MODE
* The outputs of each integrator follow VCM through their own RC.
RC1 vcm c1 1meg
CC1 c1 VSS {tau1/1meg}
RC2 vcm c2 1meg
CC2 c2 VSS {tau2/1meg}
RC3 vcm c3 1meg
CC3 c3 VSS {tau3/1meg}

* DIFFERENTIAL OUTPUT
* A fixed offset, an offset in proportion to VDD, and a kick from the supply ramp that
* decays with tau_kick.
VOFF fixed VSS {offset}
EOFF sum fixed VDD VSS {offset_per_volt}
EKICK ramp VSS VDD VSS {kick}
CKICK ramp kicked 1p
RKICK kicked VSS {tau_kick/1p}
EDM dm kicked sum VSS 1

* OUTPUTS
EP1 op1 VSS c1 VSS 1
EN1 on1 VSS c1 VSS 1
EP2 op2 VSS c2 VSS 1
EN2 on2 VSS c2 VSS 1
* The outputs are driven from a buffer of C3, so the bench's 5 pF loads do not slow its
* common mode.
EB3 buffered VSS c3 VSS 1
EOP OUTP buffered dm VSS 0.5
EON OUTN buffered dm VSS -0.5

* MONITOR
XMON vcm VSS bw3_lpf_monitor
.ends

.subckt bw3_lpf_monitor A VSS
* an inner net one level down, at monitor_level once A has reached VDD/2
.param monitor_level=1.7
EMON level VSS A VSS {2*monitor_level/vdd}
RMON level VSS 1meg
.ends

* test input written for the carray caps check: toy_carray1 with made-up parasitics of known sums
.subckt toy_carray1 VGP VGN OUTP OUTN SP0 SP1 SN0
+ SN1 VSS
X0 VGP OUTP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 VGP OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 VGP OUTP sky130_fd_pr__cap_mim_m3_1 L=10 W=10u
X3 SP0 OUTP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 SP1 OUTP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 SP1 OUTP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XC6 VGN OUTN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XC7 VGN OUTN sky130_fd_pr__cap_mim_m3_1 l=10.0 w=10.0
XC8 VGN OUTN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 SN0 OUTN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 SN1 OUTN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 SN1 OUTN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
* VGP to VSS 2.0 fF on two lines, VGN to VSS 2.5 fF
Cw0 VGP VSS 1.5e-15
Cw1 VSS VGP 0.5fF
Cw2 VGN VSS 2.5f
* OUTP to VSS 4.5 fF on three lines, OUTN to VSS 4.0 fF
Cw3 OUTP VSS 3e-15
Cw4 OUTP VSS 1e-15
Cw5 OUTP VSS 0.5e-15
Cw6 OUTN VSS 4e-15
Cw7 SP1 VSS 0.2e-15
* VGP-OUTP 1.2 fF given in both orders, VGN-OUTN 1.0 fF
Cw8 VGP OUTP 1.0e-15
Cw9 OUTP VGP 0.2e-15
Cw10 OUTN VGN 1.0e-15
Cw11 SP0 OUTP 0.30e-15
Cw12 OUTN SN0 0.36e-15
Cw13 VGP SP1 0.05e-15
* across the sides
Cw14 OUTP SN0 0.1e-15
Cw15 SP0 OUTN 0.3e-15
Cw16 OUTP OUTN 0.4e-15
Cw17 OUTP a_10_20# 0.07e-15
.ends toy_carray1

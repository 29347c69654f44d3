.subckt miller_ota INP INN OUTP OUTN VCM IBIAS VDD VSS
* BIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=5
* INPUT STAGE
XM0 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=16
XM1A xp INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=20
XM1B xn INN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=20
* first-stage loads, set by the CMFB
XM3A xp vcmfb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=4
XM3B xn vcmfb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=4
* OUTPUT STAGE
XM5A OUTP xp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=31
XM5B OUTN xn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=31
XM6A OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=57
XM6B OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=57
* COMPENSATION
XRZA xp zp VSS sky130_fd_pr__res_xhigh_po w=2.85 l=3.4
XRZB xn zn VSS sky130_fd_pr__res_xhigh_po w=2.85 l=3.4
XCCA zp OUTP sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCCB zn OUTN sky130_fd_pr__cap_mim_m3_1 w=26 l=26
* CMFB
XRSA OUTP cms VSS sky130_fd_pr__res_xhigh_po w=0.69 l=30
XRSB OUTN cms VSS sky130_fd_pr__res_xhigh_po w=0.69 l=30
XCSA OUTP cms sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCSB OUTN cms sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMC0 ctail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XMC1 vcmfb cms ctail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XMC2 cref VCM ctail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XMC3 vcmfb vcmfb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2
XMC4 cref cref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2
* START-UP
* Pulls the first-stage outputs down while the output common mode is too low for the
* input pairs to conduct; with every output at VSS the filter would otherwise stay there.
XMSB pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XMSP pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XMSU kick pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XMSD kick cms VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XMPA xp kick VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMPB xn kick VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends

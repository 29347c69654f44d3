.subckt miller_ota INP INN OUTP OUTN VCM IBIAS VDD VSS
* BIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=5
* INPUT STAGE
XM0 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=16
XM1A xp INP tail VSS sky130_fd_pr__nfet_01v8 w=7 l=2 m=16
XM1B xn INN tail VSS sky130_fd_pr__nfet_01v8 w=7 l=2 m=16
* off fingers at the ends of the pair rows
XMDP tail VSS tail VSS sky130_fd_pr__nfet_01v8 w=7 l=2 m=8
* first-stage loads, set by the CMFB
XM3A xp vcmfb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4
XM3B xn vcmfb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4
XMD3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=8
* OUTPUT STAGE
XM5A OUTP xp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=32
XM5B OUTN xn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=32
XMD5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=8
XM6A OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=55
XM6B OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=55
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
XMC0 ctail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=12
XMC1 vcmfb cms ctail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
XMC2 cref VCM ctail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
XMC3 vcmfb vcmfb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=3
XMC4 cref cref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=3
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

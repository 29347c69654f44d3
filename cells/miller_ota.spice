.subckt miller_ota INP INN OUTP OUTN VCM IBIAS VDD VSS
* BIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=5
* INPUT STAGE
XM0 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=23
XM1A xp INP tail VSS sky130_fd_pr__nfet_01v8 w=7 l=2 m=16
XM1B xn INN tail VSS sky130_fd_pr__nfet_01v8 w=7 l=2 m=16
* off fingers at the ends of the pair rows
XMDP tail VSS tail VSS sky130_fd_pr__nfet_01v8 w=7 l=2 m=8
* first-stage loads, set by the CMFB
XM3A xp vcmfb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=12
XM3B xn vcmfb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=12
XMD3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=8
* OUTPUT STAGE
XM5A OUTP xp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=32
XM5B OUTN xn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=32
XMD5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=8
XM6A OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=49
XM6B OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=49
* COMPENSATION
* Each Miller capacitor has an nfet_01v8 in series, at Vds = 0 and near threshold, whose
* gate zg sits one level shift (XML, 2 uA from XMLQ) above a one-finger replica of XM5 (XMR,
* 2 uA, two thirds of XM5's current density), so that its resistance follows 1/gm of XM5
* over the corners.
XMZA xp zg zp VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 m=8
XMZB xn zg zn VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 m=8
XMR rep rep VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=1
XMRS rep IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
XML zg zg rep VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 m=2
XMLN lref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XMLP lref lref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=4
XMLQ zg lref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=4
XCCA zp OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCB zn OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* CMFB
XRSA OUTP cms VSS sky130_fd_pr__res_xhigh_po w=0.69 l=30
XRSB OUTN cms VSS sky130_fd_pr__res_xhigh_po w=0.69 l=30
XCSA OUTP cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCSB OUTN cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XMC0 ctail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=16
XMC1 vcmfb cms ctail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
XMC2 cref VCM ctail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
XMC3 vcmfb vcmfb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=8
XMC4 cref cref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=8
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

.subckt gm_bias IBIAS1 IBIAS2 IBIAS3 ICOMP VCM VDD VSS
* REFERENCE
* The current through RB is the gate-source voltage of XMN1 over RB. XMN3 closes the loop
* through the PMOS diode XMP1, and XCN on the gain node sets the dominant pole.
XMP1 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4
XMP2 nb pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=1
XMPR ra pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4
XMN1 nb ra VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XMN3 pg nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XRB1 ra rb1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10
XRB2 rb1 rb2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10
XRB3 rb2 rb3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10
XRB4 rb3 rb4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10
XRB5 rb4 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10
XCN nb VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* OUTPUTS
XMO1 IBIAS1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4
XMO2 IBIAS2 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4
XMO3 IBIAS3 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4
XMO4 ICOMP pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4
* START-UP
* While RB carries no current the detector XMSD is off and XMSK pulls the PMOS gates down.
* XCK slows the rise of kick once the detector has pulled it low, so that the loop settles
* before the detector can fire again.
XMSW kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8
XMSD kick ra VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XMSK pg kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XCK VDD kick sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* VCM DIVIDER
XRV1 VDD vt1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV2 vt1 vt2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV3 vt2 vt3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV4 vt3 vt4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV5 vt4 vt5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV6 vt5 vt6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV7 vt6 vt7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV8 vt7 vt8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV9 vt8 vt9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV10 vt9 VCM VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV11 VCM vb1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV12 vb1 vb2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV13 vb2 vb3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV14 vb3 vb4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV15 vb4 vb5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV16 vb5 vb6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV17 vb6 vb7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV18 vb7 vb8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV19 vb8 vb9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XRV20 vb9 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.5
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
.ends

* no xhigh_po here
.subckt divider in out vss
XRH in out vss sky130_fd_pr__res_high_po w=0.35 l=10
* sky130_fd_pr__res_xhigh_po is kept out of this cell
XRL out vss vss sky130_fd_pr__res_high_po_0p35 l=20
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
.ends divider
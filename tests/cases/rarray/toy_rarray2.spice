* test input written for the rarray units check: toy_rarray2 with one unit under the kit's plain model
.subckt toy_rarray2 R3P R3N R4P R4N VGP VGN VSS
X0 R3P VGP VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X1 R3N VGN VSS sky130_fd_pr__res_xhigh_po w=5.73 l=5
X2 R4P VGP VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X3 VGP R4P VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X4 R4N VGN VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X5 R4N VGN VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X6 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
Cw0 VGP VSS 1.1e-15
.ends toy_rarray2
.end

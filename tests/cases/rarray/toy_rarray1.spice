* test input written for the rarray units check: toy_rarray1 as Magic would extract it
.subckt toy_rarray1 R1P R1N R2P R2N VGP
+ VGN VSS
X0 R1P a_0_n416# VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X1 a_0_n416# a_7_n416# VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X2 a_7_n416# a_14_n416# VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X3 a_14_n416# VGP VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X4 a_14_n416# VGP VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X5 VGN a_14_416# VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X6 a_14_416# VGN VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X7 a_14_416# a_7_416# VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X8 a_0_416# a_7_416# VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X9 a_0_416# R1N VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X10 R2P a_21_n416# VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X11 a_21_n416# VGP VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X12 R2N a_21_416# VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X13 a_21_416# VGN VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X14 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
X15 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=5
C0 R1P VSS 2.4e-15
C1 a_0_n416# a_0_416# 0.3e-15
.ends toy_rarray1

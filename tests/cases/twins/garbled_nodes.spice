* substrate node is missing
XR1 a b sky130_fd_pr__res_xhigh_po w=1.41 l=5

* width cannot be read
XR1 a b 0 sky130_fd_pr__res_xhigh_po w=1.4x1 l=5

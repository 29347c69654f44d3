* one 1.41 x 5 unit
XRU a 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=5

* two units in parallel
.subckt pair p n sub
XRP p n sub sky130_fd_pr__res_xhigh_po
+ w=1.41
* length
+ l=5 mult=2 m=2
.ends pair

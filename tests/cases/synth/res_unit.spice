* one resistor unit of filters/bw3_lpf.toml
.subckt res_unit a b body
XR a b body sky130_fd_pr__res_xhigh_po w=5.73 l=5
.ends

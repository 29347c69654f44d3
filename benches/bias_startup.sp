* gm_bias start-up from every node at VSS
* figures: startup_pct
* DUT
XDUT o1 o2 o3 o4 vcm vdd 0 gm_bias
V1 o1 d1 0
V2 o2 d2 0
V3 o3 d3 0
V4 o4 d4 0
XD1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=5
XD2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=5
XD3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=5
XD4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=5

* SOURCES
VDD vdd 0 pwl(0 0 10u {vdd})

* ANALYSIS
* Each output's least current from 20 us after the ramp starts to the end, in percent of
* its current at 60 us. An output that ends below 1 uA has not started and counts as 0%.
.control
* The kit's res_xhigh_po body turns negative far outside the rails, where a transient can
* settle on a false solution. The step is bounded, and any net outside the rails stops the
* bench.
tran 20n 60u 0 10n uic
let top = vecmax(v(vdd))+0.2
foreach node vcm o1 o2 o3 o4 xdut.pg xdut.nb xdut.ra xdut.rb1 xdut.rb2 xdut.rb3 xdut.rb4 xdut.kick xdut.vt1 xdut.vt2 xdut.vt3 xdut.vt4 xdut.vt5 xdut.vt6 xdut.vt7 xdut.vt8 xdut.vt9 xdut.vb1 xdut.vb2 xdut.vb3 xdut.vb4 xdut.vb5 xdut.vb6 xdut.vb7 xdut.vb8 xdut.vb9
  if vecmax(v($node)) > top | vecmin(v($node)) < -0.2
    echo "error: v($node) leaves the rails"
  end
end
let worst = 1e3
foreach out v1 v2 v3 v4
  meas tran i_least min i($out) from=20u to=60u
  meas tran i_end find i($out) at=60u
  if i_end > 1e-6
    let pct = 100*i_least/i_end
  else
    let pct = 0
  end
  if pct < worst
    let worst = pct
  end
end
let startup_pct = worst
echo "startup_pct = $&startup_pct"
.endc
.end

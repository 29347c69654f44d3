* gm_bias output currents, VCM and supply current
* figures: ibias_min_ua ibias_max_ua vcm_err_mv idd_ua
* DUT
* Each output feeds a diode like the OTA's reference device, through an ammeter.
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
VDD vdd 0 {vdd}

* ANALYSIS
.control
op
let i1 = i(v1)
let i2 = i(v2)
let i3 = i(v3)
let i4 = i(v4)
let lo = i1
let hi = i1
foreach k i2 i3 i4
  if $k < lo
    let lo = $k
  end
  if $k > hi
    let hi = $k
  end
end
let ibias_min_ua = lo*1e6
let ibias_max_ua = hi*1e6
let vcm_err_mv = abs(v(vcm)-v(vdd)/2)*1e3
let idd_ua = -i(vdd)*1e6
echo "ibias_min_ua = $&ibias_min_ua"
echo "ibias_max_ua = $&ibias_max_ua"
echo "vcm_err_mv = $&vcm_err_mv"
echo "idd_ua = $&idd_ua"
.endc
.end

* trim_switch on-resistance at the virtual ground, and its time constant with one capacitor unit
* figures: ron_kohm rc_lsb_ns
* DUT
XLO alo blo en vdd 0 trim_switch
XHI ahi bhi en vdd 0 trim_switch
* the filter's capacitor unit, measured at the corner
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* SOURCES
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VALO alo 0 {vdd/2-0.03}
VAHI ahi 0 {vdd/2+0.03}
* 1 uA through each closed gate
ILO 0 blo 1u
IHI 0 bhi 1u
VCU cu 0 dc 0 ac 1

* ANALYSIS
.control
ac lin 1 1meg 1meg
let cunit = mag(i(vcu))/(2*pi*1e6)
op
let rlo = (v(blo)-v(alo))/1e-6
let rhi = (v(bhi)-v(ahi))/1e-6
let ron = rlo
if rhi > rlo
  let ron = rhi
end
let ron_kohm = ron/1e3
echo "ron_kohm = $&ron_kohm"
let rc_lsb_ns = ron*ac1.cunit*1e9
echo "rc_lsb_ns = $&rc_lsb_ns"
.endc
.end

* trim_switch off-state leakage into the virtual ground
* figures: leak_pa
* DUT
* B sits at the virtual ground. A, the capacitor side of an open switch, floats and follows
* the output swing, so it is held 0.3 V below and above.
XLO alo blo 0 vdd 0 trim_switch
XHI ahi bhi 0 vdd 0 trim_switch

* SOURCES
VDD vdd 0 {vdd}
VBLO blo 0 {vdd/2}
VBHI bhi 0 {vdd/2}
VALO alo 0 {vdd/2-0.3}
VAHI ahi 0 {vdd/2+0.3}

* ANALYSIS
.control
op
let llo = abs(i(vblo))
let lhi = abs(i(vbhi))
let leak = llo
if lhi > llo
  let leak = lhi
end
let leak_pa = leak*1e12
echo "leak_pa = $&leak_pa"
.endc
.end

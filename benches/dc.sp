* bw3_lpf supply current and differential output offset at the default trim code
* figures: idd_ma vos_out_mv
* trim: cells/bw3_lpf.units.json
* DUT
XDUT vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 bw3_lpf
CLP outp 0 5p
CLN outn 0 5p

* SOURCES
VDD vdd 0 {vdd}
VINP inp 0 {vdd/2}
VINN inn 0 {vdd/2}
VT0 trim0 0 {trim_b0*vdd}
VT1 trim1 0 {trim_b1*vdd}
VT2 trim2 0 {trim_b2*vdd}
VT3 trim3 0 {trim_b3*vdd}

* Gmin stepping can settle the filter on a false operating point, where the kit's
* res_xhigh_po body turns negative outside the rails. Source stepping ramps the supplies
* as a power-up does.
.option noopiter gminsteps=0

* ANALYSIS
.control
op
* rail check: xdut bw3_lpf vdd
let idd_ma = -i(vdd)*1e3
let vos_out_mv = (v(outp)-v(outn))*1e3
echo "idd_ma = $&idd_ma"
echo "vos_out_mv = $&vos_out_mv"
.endc
.end

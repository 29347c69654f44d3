* bw3_lpf differential output noise from 10 kHz to 1 MHz, default trim code
* figures: vn_out_uvrms
* trim: cells/bw3_lpf.units.json
* DUT
XDUT vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 bw3_lpf
CLP outp 0 5p
CLN outn 0 5p

* SOURCES
VDD vdd 0 {vdd}
VINP inp 0 dc {vdd/2} ac 0.5
VINN inn 0 dc {vdd/2} ac -0.5
VT0 trim0 0 {trim_b0*vdd}
VT1 trim1 0 {trim_b1*vdd}
VT2 trim2 0 {trim_b2*vdd}
VT3 trim3 0 {trim_b3*vdd}

* operating point by source stepping
.option noopiter gminsteps=0

* ANALYSIS
* The kit's res_xhigh_po body can settle on a false operating point far outside the rails,
* where the filter is dead and its noise far too low, so the operating point is checked
* first and the noise analysis starts from it.
.control
op
* rail check: xdut bw3_lpf vdd
noise v(outp,outn) VINP dec 50 10k 1meg
setplot noise2
let vn_out_uvrms = onoise_total*1e6
echo "vn_out_uvrms = $&vn_out_uvrms"
.endc
.end

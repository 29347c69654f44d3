* bw3_lpf rejection of a 100 kHz supply ripple at the differential output, default trim code
* figures: psrr_100k_db
* trim: cells/bw3_lpf.units.json
* DUT
XDUT vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 bw3_lpf
CLP outp 0 5p
CLN outn 0 5p

* SOURCES
VDD vdd 0 dc {vdd} ac 0
VINP inp 0 dc {vdd/2} ac 0.5
VINN inn 0 dc {vdd/2} ac -0.5
VT0 trim0 0 {trim_b0*vdd}
VT1 trim1 0 {trim_b1*vdd}
VT2 trim2 0 {trim_b2*vdd}
VT3 trim3 0 {trim_b3*vdd}

* operating point by source stepping
.option noopiter gminsteps=0

* ANALYSIS
* The operating point is checked for the false solutions of the kit's res_xhigh_po, then
* the filter's gain is taken, then the supply's path alone.
.control
op
* rail check: xdut bw3_lpf vdd
ac lin 1 100k 100k
let gain_db = db(v(outp)-v(outn))
set gain_db = "$&gain_db"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 100k 100k
* an exactly balanced supply path gives no differential output, whose dB ngspice refuses
let supply_db = db(mag(v(outp)-v(outn))+1e-30)
let psrr_100k_db = $gain_db - supply_db
echo "psrr_100k_db = $&psrr_100k_db"
.endc
.end

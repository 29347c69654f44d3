* bw3_lpf at the trim code selected for the corner's R C: attenuation at 3 MHz and f3db error
* figures: atten_3meg_db f3db_trim_err_pct trim_code rc_ratio
* trim: cells/bw3_lpf.units.json
* The oscillator is not built yet. Its count is taken from the R C of one resistor unit
* (with its twins) and one capacitor unit measured below, and the tool's map turns it into
* the code.
* DUT
XDUT vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 bw3_lpf
CLP outp 0 5p
CLN outn 0 5p
XRU rua rub 0 sky130_fd_pr__res_xhigh_po w=5.73 l=5
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* SOURCES
VDD vdd 0 {vdd}
VINP inp 0 dc {vdd/2} ac 0.5
VINN inn 0 dc {vdd/2} ac -0.5
VT0 trim0 0 {trim_b0*vdd}
VT1 trim1 0 {trim_b1*vdd}
VT2 trim2 0 {trim_b2*vdd}
VT3 trim3 0 {trim_b3*vdd}
* the units at the common mode, 10 mV across the resistor; each ac source drives one unit
VRA rua 0 dc {vdd/2+0.005}
VRB rub 0 dc {vdd/2-0.005} ac 1
VCU cu 0 dc {vdd/2} ac 1

* operating point by source stepping
.option noopiter gminsteps=0

* ANALYSIS
.control
* code map: build/bw3_lpf/trim.json
ac lin 1 1meg 1meg
let unit_ohm = 1/abs(real(i(vrb)))
let unit_farad = abs(imag(i(vcu)))/(2*pi*1meg)
let rc_ratio = unit_ohm*unit_farad/unit_rc_nominal
* the map counts the thresholds at or above the part's R C
let code = 0
let k = 0
while k < length(code_thresholds)
  if code_thresholds[k] >= rc_ratio
    let code = code+1
  end
  let k = k+1
end
let b0 = code-2*floor(code/2)
let b1 = floor(code/2)-2*floor(code/4)
let b2 = floor(code/4)-2*floor(code/8)
let b3 = floor(code/8)
alterparam trim_b0 = $&b0
alterparam trim_b1 = $&b1
alterparam trim_b2 = $&b2
alterparam trim_b3 = $&b3
set rc_ratio = "$&rc_ratio"
set trim_code = "$&code"
reset
* a false operating point of the kit's res_xhigh_po stops the bench
op
* rail check: xdut bw3_lpf vdd
ac dec 100 10 10meg
let gain = db(v(outp)-v(outn))
meas ac gdc find gain at=10
meas ac g3meg find gain at=3meg
let rel = gain-gdc
meas ac fcut when rel=-3.0103 fall=1
let atten_3meg_db = gdc-g3meg
let f3db_trim_err_pct = (fcut/1e6-1)*100
echo "atten_3meg_db = $&atten_3meg_db"
echo "f3db_trim_err_pct = $&f3db_trim_err_pct"
echo "trim_code = $trim_code"
echo "rc_ratio = $rc_ratio"
.endc
.end

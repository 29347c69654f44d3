* bw3_lpf gain and -3 dB frequency at the default trim code, against the tool's prediction,
* and the common mode of the virtual grounds
* figures: f3db_mhz dc_gain_db f3db_tool_err_pct vg_cm_db vg_cm_hz vg_cm_int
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

* operating point by source stepping, as in dc.sp
.option noopiter gminsteps=0

* ANALYSIS
.control
* tool f3db: build/bw3_lpf/trim.json
op
* rail check: xdut bw3_lpf vdd
ac dec 100 10 10meg
let vdiff = v(outp)-v(outn)
let gain = db(vdiff)
meas ac gdc find gain at=10
let rel = gain-gdc
meas ac fcut when rel=-3.0103 fall=1
let f3db_mhz = fcut/1e6
let dc_gain_db = gdc
let f3db_tool_err_pct = (fcut/tool_f3db_hz[default_code]-1)*100
* Common mode of each integrator's virtual grounds per volt of differential output, from
* 10 kHz to 3 MHz (the grid's 10 kHz point may be a hair under 10 kHz). The floor of 1e-20
* (-400 dB) keeps the logarithm finite.
let window = (frequency ge 0.999*10e3)*(frequency le 1.001*3e6)
let cm1 = window*mag(v(xdut.gp1)+v(xdut.gn1))/(2*mag(vdiff))
let cm2 = window*mag(v(xdut.gp2)+v(xdut.gn2))/(2*mag(vdiff))
let cm3 = window*mag(v(xdut.gp3)+v(xdut.gn3))/(2*mag(vdiff))
let worst = 1e-20
let vg_cm_hz = 0
let vg_cm_int = 0
let k = 0
while k < length(window)
  if cm1[k] > worst
    let worst = cm1[k]
    let vg_cm_hz = real(frequency[k])
    let vg_cm_int = 1
  end
  if cm2[k] > worst
    let worst = cm2[k]
    let vg_cm_hz = real(frequency[k])
    let vg_cm_int = 2
  end
  if cm3[k] > worst
    let worst = cm3[k]
    let vg_cm_hz = real(frequency[k])
    let vg_cm_int = 3
  end
  let k = k+1
end
let vg_cm_db = 20*log10(worst)
echo "f3db_mhz = $&f3db_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "f3db_tool_err_pct = $&f3db_tool_err_pct"
echo "vg_cm_db = $&vg_cm_db"
echo "vg_cm_hz = $&vg_cm_hz"
echo "vg_cm_int = $&vg_cm_int"
.endc
.end

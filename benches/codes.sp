* bw3_lpf -3 dB frequency at each of the sixteen trim codes
* figures: f3db_mhz_0 f3db_mhz_1 f3db_mhz_2 f3db_mhz_3 f3db_mhz_4 f3db_mhz_5 f3db_mhz_6 f3db_mhz_7 f3db_mhz_8 f3db_mhz_9 f3db_mhz_10 f3db_mhz_11 f3db_mhz_12 f3db_mhz_13 f3db_mhz_14 f3db_mhz_15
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

* ANALYSIS
.control
let code = 0
while code < 16
  let b0 = code-2*floor(code/2)
  let b1 = floor(code/2)-2*floor(code/4)
  let b2 = floor(code/4)-2*floor(code/8)
  let b3 = floor(code/8)
  alterparam trim_b0 = $&b0
  alterparam trim_b1 = $&b1
  alterparam trim_b2 = $&b2
  alterparam trim_b3 = $&b3
  reset
  ac dec 200 10 10meg
  let gain = db(v(outp)-v(outn))
  meas ac gdc find gain at=10
  let rel = gain-gdc
  meas ac fcut when rel=-3.0103 fall=1
  let f3db_mhz = fcut/1e6
  set k = "$&code"
  echo "f3db_mhz_$k = $&f3db_mhz"
  let code = code+1
end
.endc
.end

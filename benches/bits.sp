* bw3_lpf -3 dB frequency at each code that sets one trim bit alone, against the tool's prediction
* figures: f3db_bits_tool_err_pct bits_worst_code f3db_err_pct_code1 f3db_err_pct_code2 f3db_err_pct_code4 f3db_err_pct_code8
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
* the default code's operating point alone is rail-checked
op
* rail check: xdut bw3_lpf vdd
* the worst error so far is kept in variables, which outlive each analysis's plot
set worst = 0
set worst_code = 0
foreach bit 0 1 2 3
  alterparam trim_b0 = 0
  alterparam trim_b1 = 0
  alterparam trim_b2 = 0
  alterparam trim_b3 = 0
  alterparam trim_b$bit = 1
  reset
  ac dec 100 10 10meg
  let gain = db(v(outp)-v(outn))
  meas ac gdc find gain at=10
  let rel = gain-gdc
  meas ac fcut when rel=-3.0103 fall=1
  let code = 2^$bit
  let err = (fcut/tool_f3db_hz[code]-1)*100
  set code = "$&code"
  echo "f3db_err_pct_code$code = $&err"
  if abs(err) > abs($worst)
    set worst = "$&err"
    set worst_code = "$code"
  end
end
echo "f3db_bits_tool_err_pct = $worst"
echo "bits_worst_code = $worst_code"
.endc
.end

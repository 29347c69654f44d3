* bw3_lpf gain and -3 dB frequency at the default trim code
* figures: f3db_mhz dc_gain_db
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
ac dec 100 10 10meg
let gain = db(v(outp)-v(outn))
meas ac gdc find gain at=10
let rel = gain-gdc
meas ac fcut when rel=-3.0103 fall=1
let f3db_mhz = fcut/1e6
let dc_gain_db = gdc
echo "f3db_mhz = $&f3db_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end

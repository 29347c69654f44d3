* bw3_lpf resistor unit, resistance and capacitance to substrate
* figures: unit_ohm unit_c_ff
* DUT
XU a b 0 res_unit

* SOURCES
* both ends near the filter's common mode, far end grounded for ac
VA a 0 dc 0.905 ac 1
VB b 0 dc 0.895 ac 0

* ANALYSIS
.control
op
let unit_ohm = 0.01/i(vb)
echo "unit_ohm = $&unit_ohm"
ac lin 1 1meg 1meg
let y = -i(va)
let unit_c_ff = 2*imag(y)/(2*pi*frequency)*1e15
echo "unit_c_ff = $&unit_c_ff"
.endc
.end

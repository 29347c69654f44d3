* bw3_lpf virtual-ground common mode per volt of differential output at two frequencies
* The test fills in the kit header, the netlist, the trim bits and the two frequencies, the
* lower first. ngspice gives one point for "ac lin 2", so the sweep has a middle point.
.include {HEADER}
.include {NETLIST}
.param {BITS}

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
ac lin 3 {LOW} {HIGH}
let out = mag(v(outp)-v(outn))
let cm1 = mag(v(xdut.gp1)+v(xdut.gn1))/2/out
let cm2 = mag(v(xdut.gp2)+v(xdut.gn2))/2/out
let cm3 = mag(v(xdut.gp3)+v(xdut.gn3))/2/out
let points = length(frequency)
let hz_low = real(frequency[0])
let hz_high = real(frequency[points-1])
let cm_per_volt_low_1 = cm1[0]
let cm_per_volt_low_2 = cm2[0]
let cm_per_volt_low_3 = cm3[0]
let cm_per_volt_high_1 = cm1[points-1]
let cm_per_volt_high_2 = cm2[points-1]
let cm_per_volt_high_3 = cm3[points-1]
echo "points = $&points"
echo "hz_low = $&hz_low"
echo "hz_high = $&hz_high"
echo "cm_per_volt_low_1 = $&cm_per_volt_low_1"
echo "cm_per_volt_low_2 = $&cm_per_volt_low_2"
echo "cm_per_volt_low_3 = $&cm_per_volt_low_3"
echo "cm_per_volt_high_1 = $&cm_per_volt_high_1"
echo "cm_per_volt_high_2 = $&cm_per_volt_high_2"
echo "cm_per_volt_high_3 = $&cm_per_volt_high_3"
.endc
.end

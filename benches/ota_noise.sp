* miller_ota input-referred differential noise, open loop with 25 kOhm loads
* figures: vn_in_10k_nv vn_in_100k_nv
* SOURCES
.param r0=50k ibias=10u
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IB vdd ib {ibias}

* OPEN LOOP, DC FEEDBACK THROUGH 1 GH (two R0 loads per side)
XDUT gp gn op on vcm ib vdd 0 miller_ota
LP on gp 1g
LN op gn 1g
CP gp inp 1
CN gn inn 1
VIN inp 0 dc 0 ac 0.5
EIN inn 0 inp 0 -1
RLP op vcm {r0/2}
RLN on vcm {r0/2}

* ANALYSIS
* The output noise at 10 kHz and 100 kHz over the differential gain measured at the same
* points.
.control
ac dec 1 10k 100k
let a = abs((v(op)-v(on))/(v(inp)-v(inn)))
noise v(op,on) vin dec 1 10k 100k
setplot noise1
let vn_in_10k_nv = onoise_spectrum[0]/ac1.a[0]*1e9
let vn_in_100k_nv = onoise_spectrum[1]/ac1.a[1]*1e9
echo "vn_in_10k_nv = $&vn_in_10k_nv"
echo "vn_in_100k_nv = $&vn_in_100k_nv"
.endc
.end

* miller_ota DC gain, offset, common-mode error, supply current and tail headroom
* figures: dc_gain_db vocm_err_mv idd_ua tail_vds_mv vos_in_mv
* SOURCES
.param r0=50k ibias=10u cmerr=0.03
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VCM vcm 0 {vdd/2}
IBA vdda iba {ibias}
IBB vddb ibb {ibias}

* OPEN LOOP, DC FEEDBACK THROUGH 1 GH (two R0 loads per side)
XA gap gan oap oan vcm iba vdda 0 miller_ota
LAP oan gap 1g
LAN oap gan 1g
CAP gap inp 1
CAN gan inn 1
VIN inp 0 dc 0 ac 0.5
EIN inn 0 inp 0 -1
RLAP oap vcm {r0/2}
RLAN oan vcm {r0/2}

* HEADROOM, INPUTS AT THE LOWEST VIRTUAL GROUND
XB gb gb obp obn vcm ibb vddb 0 miller_ota
VGB gb 0 {vdd/2-cmerr}
RLBP obp vcm {r0/2}
RLBN obn vcm {r0/2}

* Operating point by source stepping. gmin stepping failed at most corners before source
* stepping found the point, and took most of the run.
.option noopiter gminsteps=0

* ANALYSIS
.control
op
let idd_ua = -i(vdda)*1e6
let vocm_err_mv = abs((v(oap)+v(oan))/2-v(vcm))*1e3
let tail_vds_mv = v(xb.tail)*1e3
* the 1 GH feedback holds the differential input at the input-referred offset
let vos_in_mv = abs(v(gap)-v(gan))*1e3
echo "vocm_err_mv = $&vocm_err_mv"
echo "idd_ua = $&idd_ua"
echo "tail_vds_mv = $&tail_vds_mv"
echo "vos_in_mv = $&vos_in_mv"
ac dec 10 1 1k
let a = abs((v(oap)-v(oan))/(v(inp)-v(inn)))
meas ac adc find a at=10
let dc_gain_db = 20*log10(adc)
echo "dc_gain_db = $&dc_gain_db"
.endc
.end

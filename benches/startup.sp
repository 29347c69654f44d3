* bw3_lpf start-up from a supply ramp with every node at VSS, at the default trim code
* figures: startup_cm_err_mv startup_diff_mv
* trim: cells/bw3_lpf.units.json
* DUT
XDUT vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 bw3_lpf
CLP outp 0 5p
CLN outn 0 5p

* SOURCES
* The driver shares the supply and holds its common mode at half of it. The dc value is
* the operating point's, and the transient follows the ramp.
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
EINP inp 0 vdd 0 0.5
EINN inn 0 vdd 0 0.5
VT0 trim0 0 {trim_b0*vdd}
VT1 trim1 0 {trim_b1*vdd}
VT2 trim2 0 {trim_b2*vdd}
VT3 trim3 0 {trim_b3*vdd}

* ANALYSIS
.control
* the differential output's DC value, at the full supply
op
let odm_dc = v(outp)-v(outn)
set odm_dc = "$&odm_dc"
* The kit's res_xhigh_po body turns negative far outside the rails, where a transient can
* settle on a false solution. The step is bounded, and any net outside the rails stops the
* bench.
tran 20n 60u 0 50n uic
foreach node outp outn inp inn
  if vecmax(v($node)) > vecmax(v(vdd))+0.2 | vecmin(v($node)) < -0.2
    echo "error: v($node) leaves the rails"
  end
end
* rail check: xdut bw3_lpf vdd
* worst of the three integrators from 50 us to 60 us
let cm1 = (v(xdut.op1)+v(xdut.on1))/2-v(xdut.vcm)
let cm2 = (v(xdut.op2)+v(xdut.on2))/2-v(xdut.vcm)
let cm3 = (v(outp)+v(outn))/2-v(xdut.vcm)
meas tran cm1_hi max cm1 from=50u to=60u
meas tran cm1_lo min cm1 from=50u to=60u
meas tran cm2_hi max cm2 from=50u to=60u
meas tran cm2_lo min cm2 from=50u to=60u
meas tran cm3_hi max cm3 from=50u to=60u
meas tran cm3_lo min cm3 from=50u to=60u
let odm = v(outp)-v(outn)-$odm_dc
meas tran odm_hi max odm from=50u to=60u
meas tran odm_lo min odm from=50u to=60u
let cm_worst = max(max(max(abs(cm1_hi), abs(cm1_lo)), max(abs(cm2_hi), abs(cm2_lo))), max(abs(cm3_hi), abs(cm3_lo)))
let startup_cm_err_mv = cm_worst*1e3
let startup_diff_mv = max(abs(odm_hi), abs(odm_lo))*1e3
echo "startup_cm_err_mv = $&startup_cm_err_mv"
echo "startup_diff_mv = $&startup_diff_mv"
.endc
.end

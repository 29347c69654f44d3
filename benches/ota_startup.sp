* miller_ota start-up from every node at VSS
* figures: startup_cm_err_mv startup_diff_mv
* DUT
* The inputs are fed only from the OTA's own outputs, so with the outputs at VSS the
* input pair starts with its gates at VSS too.
.param r0=50k cint=6.8p ibias=10u
XDUT xp xn outp outn vcm ib vdd 0 miller_ota
R7P outn xp {r0}
R7N outp xn {r0}
C5P outn xp {cint}
C5N outp xn {cint}

* SOURCES
VDD vdd 0 pwl(0 0 10u {vdd})
EVCM vcm 0 vdd 0 0.5
IB vdd ib {ibias}

* ANALYSIS
.control
tran 20n 60u uic
let ocm = (v(outp)+v(outn))/2
let odm = v(outp)-v(outn)
meas tran ocm_end find ocm at=60u
meas tran odm_end find odm at=60u
meas tran vcm_end find v(vcm) at=60u
let startup_cm_err_mv = abs(ocm_end-vcm_end)*1e3
let startup_diff_mv = abs(odm_end)*1e3
echo "startup_cm_err_mv = $&startup_cm_err_mv"
echo "startup_diff_mv = $&startup_diff_mv"
.endc
.end

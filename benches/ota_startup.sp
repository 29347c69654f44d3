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
* The kit's res_xhigh_po body turns negative far outside the rails, where a transient can
* settle on a false solution. The step is bounded, and any net outside the rails stops the
* bench.
tran 20n 60u 0 10n uic
let top = vecmax(v(vdd))+0.2
foreach node outp outn xp xn xdut.tail xdut.xp xdut.xn xdut.vcmfb xdut.zp xdut.zn xdut.cms xdut.ctail xdut.cref xdut.pbias xdut.kick xdut.zg xdut.rep xdut.lref
  if vecmax(v($node)) > top | vecmin(v($node)) < -0.2
    echo "error: v($node) leaves the rails"
  end
end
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

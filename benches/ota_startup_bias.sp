* miller_ota start-up from every node at VSS, with its bias and VCM from gm_bias
* figures: startup_cm_err_mv startup_diff_mv
* DUT
* The inputs are fed only from the OTA's own outputs, so with the outputs at VSS the
* input pair starts with its gates at VSS too.
.param r0=50k cint=6.8p
XDUT xp xn outp outn vcm ib vdd 0 miller_ota
R7P outn xp {r0}
R7N outp xn {r0}
C5P outn xp {cint}
C5N outp xn {cint}

* SOURCES
VDD vdd 0 pwl(0 0 10u {vdd})
XBIAS ib ibb ibc ibd vcm vdd 0 gm_bias
XDB ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=5
XDC ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=5
XDD ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=5

* ANALYSIS
.control
* The kit's res_xhigh_po body turns negative far outside the rails, where a transient can
* settle on a false solution. The step is bounded, and any net outside the rails stops the
* bench.
tran 20n 60u 0 10n uic
let top = vecmax(v(vdd))+0.2
foreach node outp outn xp xn vcm ib ibb ibc ibd xdut.tail xdut.xp xdut.xn xdut.vcmfb xdut.zp xdut.zn xdut.cms xdut.ctail xdut.cref xdut.pbias xdut.kick xdut.zg xdut.rep xdut.lref xbias.pg xbias.nb xbias.ra xbias.rb1 xbias.rb2 xbias.rb3 xbias.rb4 xbias.kick xbias.vt1 xbias.vt2 xbias.vt3 xbias.vt4 xbias.vt5 xbias.vt6 xbias.vt7 xbias.vt8 xbias.vt9 xbias.vb1 xbias.vb2 xbias.vb3 xbias.vb4 xbias.vb5 xbias.vb6 xbias.vb7 xbias.vb8 xbias.vb9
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

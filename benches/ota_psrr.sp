* miller_ota supply rejection in the first integrator, VDD and VSS to the differential output
* figures: psrr_vdd_db psrr_vss_db
* SOURCES
.param r0=50k cint1=3.4p ibias=10u
VDD vdd 0 dc {vdd} ac 0
VSS vss 0 dc 0 ac 0
VCM vcm 0 {vdd/2}
IB vdd ib {ibias}

* INTEGRATOR 1 (R4 from the source, R5 from its own output, R6 from the next integrator,
* C4; the output drives R7). The source and the next integrator are at VCM.
XDUT gp gn op on vcm ib vdd vss miller_ota
R4P vcm gp {r0/2}
R4N vcm gn {r0/2}
R5P on gp {r0}
R5N op gn {r0}
R6P vcm gp {r0}
R6N vcm gn {r0}
C4P on gp {cint1}
C4N op gn {cint1}
R7P op vcm {r0}
R7N on vcm {r0}

* ANALYSIS
* One volt of ripple on each supply in turn; the rejection is that volt over the
* differential output at 100 kHz.
.control
alter @VDD[acmag]=1
ac lin 1 100k 100k
let psrr_vdd_db = -20*log10(abs(v(op)-v(on)))
alter @VDD[acmag]=0
alter @VSS[acmag]=1
ac lin 1 100k 100k
let psrr_vss_db = -20*log10(abs(v(op)-v(on)))
echo "psrr_vdd_db = $&ac1.psrr_vdd_db"
echo "psrr_vss_db = $&psrr_vss_db"
.endc
.end

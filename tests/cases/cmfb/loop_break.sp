* CMFB loop broken at the error amplifier's sense input, ideal input-pair tail
* figures: cmfb_break_pm_deg
* The netlist under test has the port cmsg added: the gate of XMC1, cut from cms.
.param r0=50k cint1=3.4p ibias=10u
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IB vdd ib {ibias}
XC gcp gcn ocp ocn vcm ib vdd 0 cms cmsg miller_ota_break
VINJ cmsg cms dc 0 ac 1
IINJ 0 cmsg dc 0 ac 0
R4CP vcm gcp {r0/2}
R4CN vcm gcn {r0/2}
R5CP ocn gcp {r0}
R5CN ocp gcn {r0}
R6CP vcm gcp {r0}
R6CN vcm gcn {r0}
C4CP ocn gcp {cint1}
C4CN ocp gcn {cint1}
R7CP ocp vcm {r0}
R7CN ocn vcm {r0}
.control
ac dec 40 1k 1g
let tv = -v(cms)/v(cmsg)
alter @VINJ[acmag]=0
alter @IINJ[acmag]=1
ac dec 40 1k 1g
let ti = i(vinj)/(1-i(vinj))
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac pc find tph at=fc
let cmfb_break_pm_deg = 180+pc
echo "cmfb_break_pm_deg = $&cmfb_break_pm_deg"
.endc
.end

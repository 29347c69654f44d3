* miller_ota loop gains with the filter's loads
* figures: gbw_int1_mhz gbw_int3_mhz pm_int1_deg pm_int3_deg pm_unity_deg ugf_unity_mhz cmfb_pm_deg
* SOURCES
.param r0=50k cint1=3.4p cint3=3.4p cload=5p ibias=10u
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2} ac 0
IB1 vdd ib1 {ibias}
IB3 vdd ib3 {ibias}
IBU vdd ibu {ibias}
IBC vdd ibc {ibias}

* INTEGRATOR 1 (R4, R5 own output, R6, C4; output drives R7)
X1 g1p g1n o1p o1n vcm ib1 vdd 0 miller_ota
V1P g1p x1p dc 0 ac 0.5
V1N g1n x1n dc 0 ac -0.5
I1P 0 g1p dc 0 ac 0
I1N g1n 0 dc 0 ac 0
R4P vcm x1p {r0/2}
R4N vcm x1n {r0/2}
R5P o1n x1p {r0}
R5N o1p x1n {r0}
R6P vcm x1p {r0}
R6N vcm x1n {r0}
C4P o1n x1p {cint1}
C4N o1p x1n {cint1}
R7P o1p vcm {r0}
R7N o1n vcm {r0}

* INTEGRATOR 3 (R9, R10 own output, C6, 5 pF load; output drives R8)
X3 g3p g3n o3p o3n vcm ib3 vdd 0 miller_ota
V3P g3p x3p dc 0 ac 0.5
V3N g3n x3n dc 0 ac -0.5
I3P 0 g3p dc 0 ac 0
I3N g3n 0 dc 0 ac 0
R9P vcm x3p {r0}
R9N vcm x3n {r0}
R10P o3n x3p {r0}
R10N o3p x3n {r0}
C6P o3n x3p {cint3}
C6N o3p x3n {cint3}
R8P o3p vcm {r0}
R8N o3n vcm {r0}
CL3P o3p 0 {cload}
CL3N o3n 0 {cload}

* UNITY FEEDBACK (worst feedback factor, 5 pF and two R0 loads)
XU gup gun oup oun vcm ibu vdd 0 miller_ota
VUP gup oun dc 0 ac 0.5
VUN gun oup dc 0 ac -0.5
IUP 0 gup dc 0 ac 0
IUN gun 0 dc 0 ac 0
CLUP oup 0 {cload}
CLUN oun 0 {cload}
RLUP oup vcm {r0/2}
RLUN oun vcm {r0/2}

* CMFB (output common mode against VCM, integrator 1 loads)
XC gcp gcn ocp ocn vcmc ibc vdd 0 miller_ota
VCMC vcmc 0 {vdd/2} ac 1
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

* Operating point by source stepping. gmin stepping failed at most corners before source
* stepping found the point, and took most of the run.
.option noopiter gminsteps=0

* ANALYSIS
* Loop gains by double injection (voltage, then current) at each OTA's gates; the CMFB
* margin comes from the output common mode's response to VCM, T = h / (1 - h).
.control
* voltage injection
ac dec 40 1k 1g
let tv1 = -(v(x1p)-v(x1n))/(v(g1p)-v(g1n))
let tv3 = -(v(x3p)-v(x3n))/(v(g3p)-v(g3n))
let tvu = -(v(oun)-v(oup))/(v(gup)-v(gun))
let a1 = abs((v(o1p)-v(o1n))/(v(g1p)-v(g1n)))
let a3 = abs((v(o3p)-v(o3n))/(v(g3p)-v(g3n)))
let h = (v(ocp)+v(ocn))/2/v(vcmc)
* current injection
alter @V1P[acmag]=0
alter @V1N[acmag]=0
alter @V3P[acmag]=0
alter @V3N[acmag]=0
alter @VUP[acmag]=0
alter @VUN[acmag]=0
alter @VCMC[acmag]=0
alter @I1P[acmag]=0.5
alter @I1N[acmag]=0.5
alter @I3P[acmag]=0.5
alter @I3N[acmag]=0.5
alter @IUP[acmag]=0.5
alter @IUN[acmag]=0.5
ac dec 40 1k 1g
let ti1 = (i(v1p)-i(v1n))/(1-i(v1p)+i(v1n))
let ti3 = (i(v3p)-i(v3n))/(1-i(v3p)+i(v3n))
let tiu = (i(vup)-i(vun))/(1-i(vup)+i(vun))
let t1 = (ac1.tv1*ti1-1)/(ac1.tv1+ti1+2)
let t3 = (ac1.tv3*ti3-1)/(ac1.tv3+ti3+2)
let tu = (ac1.tvu*tiu-1)/(ac1.tvu+tiu+2)
let tc = ac1.h/(1-ac1.h)
let a1 = ac1.a1
let a3 = ac1.a3
let t1db = db(t1)
let t3db = db(t3)
let tudb = db(tu)
let tcdb = db(tc)
let t1ph = 180/pi*cph(t1)
let t3ph = 180/pi*cph(t3)
let tuph = 180/pi*cph(tu)
let tcph = 180/pi*cph(tc)
meas ac a1f find a1 at=2e6
meas ac a3f find a3 at=2e6
meas ac f1a when t1db=0 fall=1
meas ac f1b when t1db=0 cross=last
meas ac p1a find t1ph at=f1a
meas ac p1b find t1ph at=f1b
meas ac f3a when t3db=0 fall=1
meas ac f3b when t3db=0 cross=last
meas ac p3a find t3ph at=f3a
meas ac p3b find t3ph at=f3b
meas ac fua when tudb=0 fall=1
meas ac fub when tudb=0 cross=last
meas ac pua find tuph at=fua
meas ac pub find tuph at=fub
meas ac fc when tcdb=0 fall=1
meas ac pc find tcph at=fc
let pc0 = tcph[0]
let gbw_int1_mhz = a1f*2
let gbw_int3_mhz = a3f*2
let pm_int1_deg = 180+min(p1a,p1b)
let pm_int3_deg = 180+min(p3a,p3b)
let pm_unity_deg = 180+min(pua,pub)
let cmfb_pm_deg = 180+pc-360*floor(pc0/360+0.5)
let ugf_unity_mhz = fub/1e6
echo "gbw_int1_mhz = $&gbw_int1_mhz"
echo "gbw_int3_mhz = $&gbw_int3_mhz"
echo "pm_int1_deg = $&pm_int1_deg"
echo "pm_int3_deg = $&pm_int3_deg"
echo "pm_unity_deg = $&pm_unity_deg"
echo "ugf_unity_mhz = $&ugf_unity_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
.endc
.end

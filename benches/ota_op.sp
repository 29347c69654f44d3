* miller_ota operating point of the tracking zero
* figures: zero_vov_mv zero_headroom_mv rz_gm5 rz_kohm gm5_ms
* The extracted cell renames its devices but keeps its nets, so the bench reads node
* voltages of the cell and biases copies of three of its devices at them: a nulling device
* (XMZA), the level shift's current source (XMLQ) and the second stage of one side (XM5A).
* The copies' sizes are those of cells/miller_ota.spice (checks/tests/test_ota_op.py).
* DUT, in unity feedback with 5 pF and 25 kOhm per side as the ota_loop bench's XU
.param r0=50k cload=5p ibias=10u
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBU vdd ibu {ibias}
XU oun oup oup oun vcm ibu vdd 0 miller_ota
CLUP oup 0 {cload}
CLUN oun 0 {cload}
RLUP oup vcm {r0/2}
RLUN oun vcm {r0/2}

* COPIES, biased by the control block
* XCZ: drain and source at the cell's xp (Vds = 0, as XMZA at DC), gate at zg
VZD zd 0 0
VZG zg 0 0
XCZ zd zg zd 0 sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 m=8
* XCQ: gate at lref, drain at zg
VQG qg 0 0
VQD qd 0 0
XCQ qd qg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4
* XCF: gate at xp, drain at OUTP
VFG fg 0 0
VFD fd 0 0
XCF fd fg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=32

* Operating point by source stepping, as the other OTA benches
.option noopiter gminsteps=0

* ANALYSIS
.control
op
let vxp = v(xu.xp)
let vzg = v(xu.zg)
let vlref = v(xu.lref)
let vout = v(oup)
alter vzd dc = vxp
alter vzg dc = vzg
alter vqg dc = vlref
alter vqd dc = vzg
alter vfg dc = vxp
alter vfd dc = vout
op
let gz = @m.xcz.msky130_fd_pr__nfet_01v8[gds]
let gm5 = @m.xcf.msky130_fd_pr__pfet_01v8[gm]
let zero_vov_mv = (@m.xcz.msky130_fd_pr__nfet_01v8[vgs]-@m.xcz.msky130_fd_pr__nfet_01v8[vth])*1e3
* the source-drain voltage of XMLQ above its saturation voltage
let zero_headroom_mv = (abs(@m.xcq.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xcq.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let rz_gm5 = gm5/gz
let rz_kohm = 1e-3/gz
let gm5_ms = gm5*1e3
echo "zero_vov_mv = $&zero_vov_mv"
echo "zero_headroom_mv = $&zero_headroom_mv"
echo "rz_gm5 = $&rz_gm5"
echo "rz_kohm = $&rz_kohm"
echo "gm5_ms = $&gm5_ms"
.endc
.end

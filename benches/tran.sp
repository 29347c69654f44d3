* bw3_lpf harmonic distortion at 1 Vpp differential and 100 kHz, default trim code
* figures: thd_db
* trim: cells/bw3_lpf.units.json
* post: checks.thd wave.txt --fundamental 100e3 --start 10e-6
* DUT
XDUT vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 bw3_lpf
CLP outp 0 5p
CLN outn 0 5p

* SOURCES
* ideal sine, 0.5 V peak differential around the common mode
VDD vdd 0 {vdd}
VINP inp 0 dc {vdd/2} sin({vdd/2} 0.25 100k)
VINN inn 0 dc {vdd/2} sin({vdd/2} -0.25 100k)
VT0 trim0 0 {trim_b0*vdd}
VT1 trim1 0 {trim_b1*vdd}
VT2 trim2 0 {trim_b2*vdd}
VT3 trim3 0 {trim_b3*vdd}

* operating point by source stepping
.option noopiter gminsteps=0

* ANALYSIS
* The filter settles within the first period from its operating point, and the FFT takes
* the two periods after it on a 10 ns grid. Any inner net outside the rails, as on a false
* operating point of the kit's res_xhigh_po, stops the bench.
.control
set fourgridsize=2048
set nfreqs=10
tran 10n 30u 0 20n
* rail check: xdut bw3_lpf vdd
fourier 100k v(outp,outn)
linearize v(outp) v(outn)
let vdm = v(outp)-v(outn)
wrdata wave.txt vdm
.endc
.end

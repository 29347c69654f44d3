miller_ota
==========

miller_ota is the filter's amplifier: a fully differential two-stage Miller OTA with
common-mode feedback, on nfet_01v8, pfet_01v8, res_xhigh_po and cap_mim_m3_1. One cell
serves all three integrators, so it is sized for the lightest load (the first integrator,
R0 = 50 kOhm and 3.4 pF per side) and for the heaviest (the output integrator, with 5 pF
per side at the block's outputs). The bias current (10 uA into IBIAS) and VCM are pins
for now, and the benches drive them from ideal sources.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - differential input, common mode at the virtual ground (0.81 V to 0.99 V)
   * - OUTP, OUTN
     - output
     - differential output; OUTP rises with INP
   * - VCM
     - input
     - output common-mode reference, VDD/2
   * - IBIAS
     - input
     - 10 uA sunk into a diode-connected nfet_01v8
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V; VSS is the only substrate tie

Circuit
-------

The first stage is an nfet_01v8 pair with PMOS loads. The pair sits at the virtual ground,
where a PMOS pair would have no headroom for its tail (DR1). It is 112 um wide per side at
L = 2 um (224 um2 of gate, section "Noise"), so that it runs near weak inversion and leaves
more than 100 mV across its tail at ss, -40 C and 1.62 V with the inputs 30 mV below VCM.
The loads are 2 um long for the same reason. The second stage is a PMOS common-source stage
with an NMOS sink. Each side has a Miller capacitor with a res_xhigh_po series resistor.

The CMFB senses the outputs with two res_xhigh_po resistors, bypassed by MIM capacitors,
and an NMOS-input error amplifier compares the sensed level with VCM. Its diode-connected
load sets the gates of the first-stage loads, so the common-mode loop runs through both
stages and shares their Miller compensation. The long loads put much gate capacitance on
that diode's node, so the error amplifier runs at 24 uA to keep the node's pole high, and
its input pair is only two fingers per side, so that its gain, and with it the loop's
crossover, stays low.

The CMFB can only weaken the first-stage loads. With every output at VSS the input pairs
are off, nothing pulls the first-stage outputs down, and the second stages stay off. A
start-up path handles this: an NMOS detector with its gate on the sensed common mode is
loaded by a small PMOS current source, and while the common mode is below an NMOS
threshold its drain turns on two pull-downs on the first-stage outputs. In normal
operation the detector is strongly on and the pull-downs are off.

The series resistor is the compromise of the design. A large resistor puts the
left-half-plane zero on the output pole with 5 pF, but in the first integrator, whose
load is mostly resistive, it lifts the high-frequency gain to about gm1 times Rz and the
loop crosses 0 dB a second time with little margin. The resistor also moves with the
kit's res corners and with its temperature coefficient, which the twins restore. Its
value was chosen where both phase-margin rows hold at every corner on the schematic.

Devices
-------

The sizes are in cells/miller_ota.spice, which the layout script reads. Every mirror
device is a number of nfet_01v8 units of W = 4 um, L = 1 um at 2 uA each. The off fingers
(XMDP, XMD3 and XMD5) close the ends of the rows (section "Layout").

.. list-table::
   :header-rows: 1

   * - Devices
     - Function
     - Current
   * - XMB
     - reference diode, 5 units
     - 10 uA
   * - XM0
     - input-pair tail, 16 units
     - 32 uA
   * - XM1A, XM1B
     - input pair, 16 x 7 um / 2 um each
     - 16 uA each
   * - XMDP
     - off fingers of the pair rows, 8 x 7 um / 2 um, gate at VSS
     -
   * - XM3A, XM3B
     - first-stage loads, 4 x 2 um / 2 um
     - 16 uA each
   * - XM5A, XM5B
     - second stage, 32 x 4 um / 0.5 um
     - 110 uA each
   * - XMD3, XMD5
     - off fingers of the load and second-stage rows, 8 each, gates at VDD
     -
   * - XM6A, XM6B
     - second-stage sinks, 55 units each
     - 110 uA each
   * - XRZA, XRZB, XCCA, XCCB
     - series resistor (2.85 um / 3.4 um) and Miller capacitor (26 um x 26 um)
     -
   * - XRSA, XRSB, XCSA, XCSB
     - common-mode sense (0.69 um / 30 um, 12 um x 12 um)
     -
   * - XMC0 to XMC4
     - CMFB amplifier, 12-unit tail, 2-unit input pair, 3 x 2 um / 2 um loads
     - 24 uA
   * - XMSB, XMSP, XMSU, XMSD, XMPA, XMPB
     - start-up path
     - about 1.5 uA

Common-mode loop
----------------

The tail of the input pair has a finite output conductance. In an integrator the input
common mode follows the output common mode through the resistors, so a falling output
common mode also starves the tail, raises the first-stage outputs and lowers the output
further. This inner path is positive. It is far weaker than the CMFB path, but when the
CMFB loop is cut at the error amplifier's input, the cut loop contains it, and the phase
of that cut loop starts at -180 degrees. The bench therefore reads the common-mode margin
from the response of the output common mode to VCM, as h/(1 - h). With an ideal tail
current source the two methods agree within 4 degrees (checks/tests/test_cmfb_reference.py).

Noise
-----

The plan gives each OTA about 40 nV/rtHz at its input, averaged over the band of 10 kHz to
1 MHz. Below 100 kHz the 1/f noise of the input pair is the largest term. In the first
pass the pair had 80 um2 of gate per side and the loads 8 um2, and the input-referred
noise at 10 kHz was 66.0 nV/rtHz at tt and 70.2 nV/rtHz at slow_hot (benches/ota_noise.sp
on the first pass's schematic, with ``signoff sim``). The review of the first pass found
72% of the output noise power at 10 kHz, tt, in the pair and 23% in the loads.

The input-referred noise of a load falls with its length at a given current, so the loads
are 2 um long at the same gate area. The pair's noise falls with its gate area, so it has
224 um2 per side at L = 2 um, 2.8 times the first pass. Its W/L of 56 against 80 before
costs only a little transconductance, so the gain-bandwidth stays above 25 MHz.

benches/ota_noise.sp reads the input-referred differential noise open loop, with 25 kOhm
loads and 1 GH DC feedback, as the output noise over the measured differential gain.
Rows ota_noise_10k (at most 45 nV/rtHz) and ota_noise_100k (at most 25 nV/rtHz) hold it.
A 1/f density with a thermal floor that meets both integrates to at most 34 uVrms from
10 kHz to 1 MHz, within the 40 uVrms of the plan's budget.

The gate capacitance has two costs. At the virtual grounds it lifts the filter's f3db
above the tool's ideal-amplifier prediction, by +0.67% more than the first pass at the
default code, about what an ideal 0.8 pF at each input gives (bw3_lpf design note, section
"Against the tool"). And the pair's own transit frequency falls with its area. In
schematic runs at rcmin_hot, the larger pair and the longer loads took the output
integrator's margin from 57.4 deg to 51.7 deg and the unity-feedback margin from 53.4 deg
to 42.7 deg (section "Variants"). A pair of 160 um2 or 192 um2 per side misses the noise
rows or meets them by less than 0.2%, and still reads +0.82% or +0.94% against the tool,
so it saves neither cost.

Layout
------

The cell is drawn by magic/miller_ota.tcl with the kit's device generators, in rows of
transistors below the passives. The two halves are mirror images about the centre line.

- Each of the two pair rows alternates two-finger units of XM1A and XM1B and ends on one
  of each, so the row is its own mirror image with the sides swapped. The second row
  starts on the other side, which makes the pair common-centroid. Two off fingers with
  their gates at VSS close each end of both rows, so every finger of the pair has a
  neighbour of the same length.
- The rows of XM3 and XM5 end in two off fingers with their gates at VDD.
- A net of one side has its spine on that side, at the same distance from the centre as
  its partner's on the other. Every other net has a spine on each side and tracks that
  reach both. The first-stage outputs take the innermost spines, with the VSS spines
  outside them, so no bias or CMFB spine runs beside them.
- Where the tracks of a pair overlap in a channel, they lie between two VSS tracks, and
  their order alternates from channel to channel, because the upper track's stubs are
  one pitch longer.

The first pass ran twelve nets on spines at the left edge, and its extracted cell passed
VDD to the first integrator's differential output at -80 dB at 100 kHz and VSS at -75 dB.
benches/ota_psrr.sp repeats that measurement: one volt of ripple on each supply in turn,
the first integrator's loads, and no mismatch. Rows ota_psrr_vdd and ota_psrr_vss (at
least 90 dB) hold the extracted cell. On the schematic, which is exactly symmetric, the
figures are above 230 dB.

Results
-------

The figures below are from ``signoff run signoff/bw3_lpf.toml`` (``make``) of this
revision, on the extracted netlist with the resistor twins in place. Each is the worst of
the five locked corners and ss_cold.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ota_gbw_int1, gain-bandwidth in the first integrator
     - at least 25 MHz
     - 26.1 MHz
     - slow_hot
   * - ota_gbw_int3, gain-bandwidth in the output integrator
     - at least 25 MHz
     - 26.2 MHz
     - slow_hot
   * - ota_pm_int1, phase margin in the first integrator
     - at least 55 deg
     - 78.4 deg
     - rcmin_hot
   * - ota_pm_int3, phase margin in the output integrator
     - at least 55 deg
     - 50.1 deg, missed
     - rcmin_hot (56.5 deg and more elsewhere)
   * - ota_pm_unity, phase margin at a feedback factor of 1 with 5 pF
     - at least 55 deg
     - 40.5 deg, missed
     - rcmin_hot (57.8 deg at rcmax_cold only)
   * - ota_cmfb_pm, common-mode loop
     - at least 55 deg
     - 58.6 deg
     - rcmin_hot
   * - ota_dc_gain
     - at least 60 dB
     - 67.0 dB
     - rcmin_hot
   * - ota_cm_error
     - at most 30 mV
     - 12.5 mV
     - ss_cold
   * - ota_idd
     - at most 300 uA
     - 295.7 uA
     - fast_cold
   * - ota_tail_headroom
     - at least 100 mV
     - 121.3 mV
     - ss_cold
   * - ota_offset, systematic input-referred offset
     - at most 0.5 mV
     - below 0.01 uV
     - every corner
   * - ota_startup
     - at most 30 mV
     - 12.5 mV
     - ss_cold
   * - ota_startup_diff, differential output after the ramp
     - at most 5 mV
     - below 0.01 uV
     - every corner
   * - ota_noise_10k, input-referred noise at 10 kHz
     - at most 45 nV/rtHz
     - 42.6 nV/rtHz
     - slow_hot and rcmin_hot
   * - ota_noise_100k, input-referred noise at 100 kHz
     - at most 25 nV/rtHz
     - 22.0 nV/rtHz
     - slow_hot and rcmin_hot
   * - ota_psrr_vdd, VDD to the first integrator's output at 100 kHz
     - at least 90 dB
     - 116.9 dB
     - slow_hot
   * - ota_psrr_vss, VSS to the first integrator's output at 100 kHz
     - at least 90 dB
     - 108.4 dB
     - tt

The noise at 10 kHz is 39.2 nV/rtHz at tt and 36.0 nV/rtHz at ss_cold, against 66.0 and
63.3 nV/rtHz for the first pass. On the first pass's extracted cell, benches/ota_psrr.sp
read 81.3 dB (VDD) and 75.4 dB (VSS) at tt (``signoff sim`` before the layout changed).

Two margin rows are open. The output integrator's margin at rcmin_hot
(bw3_lpf:spec:ota_pm_int3) was 56.4 deg in the first pass, and the larger input pair
costs the difference. The unity-feedback margin (bw3_lpf:spec:ota_pm_unity) was already
open at 52.0 deg. Neither integrator reaches a feedback factor of 1 at its crossover, but
both rows stay open until the OTA meets them.

Variants
--------

The first pass tried these variants for the unity-feedback margin, each with ``signoff
sim`` on its own extracted layout (first-pass pair and loads):

.. list-table::
   :header-rows: 1

   * - Variant
     - ota_pm_unity
     - ota_pm_int1
     - Current at tt
   * - Rz 3.4 um, Cc 26 um, XM6 58 units (the first pass had 57)
     - 52.3 deg
     - 74.9 deg
     - 299 uA
   * - Rz 4.5 um
     - 56.8 deg
     - 31.7 deg
     - 299 uA
   * - second stage with 24% more current (XM6 72 units, XM5 38 fingers), Rz 3.25 um
     - 55.9 deg
     - 62.6 deg
     - 357 uA
   * - second-stage PMOS 45 fingers instead of 31, Rz 4.0 um
     - 54.3 deg
     - 39.9 deg
     - 299 uA

A larger Rz would place its zero on the output pole with 5 pF, but it lifts the first
integrator's loop gain above 0 dB at high frequency and its margin collapses. The output
pole needs more second-stage current, which the budget of DR6 does not leave.

The second pass was sized with ``signoff sim --schematic`` at the six corners on copies of
the repository. Each line changes the first pass's cell as stated. Noise is the 10 kHz
figure at slow_hot, and the margins are the worst over the corners (rcmin_hot, except
where a second 0 dB crossing at rcmax_cold is named).

.. list-table::
   :header-rows: 1

   * - Variant (schematic)
     - Noise at 10 kHz
     - ota_pm_int3
     - ota_pm_unity
     - Other
   * - first pass
     - 70.2 nV/rtHz
     - 57.4 deg
     - 53.4 deg
     - cmfb 74.7 deg
   * - loads 4 x 4 um / 1 um only
     - 66.0 nV/rtHz
     - 57.2 deg
     - 53.3 deg
     - cmfb 66.1 deg
   * - pair 40 x 4 um / 2 um (320 um2) only
     - 48.8 nV/rtHz
     - 48.8 deg
     - 36.3 deg
     - pm_int1 15.1 deg at rcmax_cold
   * - pair 40 x 4 um / 2 um, loads 4 x 4 um / 2 um
     - 37.6 nV/rtHz
     - 48.6 deg
     - 36.1 deg
     - cmfb 45.8 deg
   * - pair 28 x 4 um / 2 um (224 um2), loads 4 x 4 um / 2 um
     - 42.2 nV/rtHz
     - 51.7 deg
     - 42.7 deg
     - cmfb 46.2 deg
   * - pair 56 x 4 um / 1 um (224 um2) only
     - 51.2 nV/rtHz
     - 51.0 deg
     - 42.7 deg
     - pm_int1 33.7 deg at rcmax_cold
   * - pair 40 x 4 um / 1 um (160 um2) only
     - 56.3 nV/rtHz
     - 53.3 deg
     - 47.1 deg
     - pm_int1 38.4 deg at rcmax_cold
   * - an ideal 1 pF from each input to VSS, first-pass pair
     - not run
     - 58.9 deg
     - 50.1 deg
     - pm_int1 88.4 deg
   * - 224 um2 pair, loads 4 x 2 um / 2 um, Rz 3.0 um
     - 42.8 nV/rtHz
     - 50.2 deg
     - 41.0 deg
     - cmfb 51.7 deg
   * - the same, Rz 3.8 um
     - 42.8 nV/rtHz
     - 53.2 deg
     - 44.4 deg
     - pm_int1 5.1 deg at rcmax_cold
   * - the same, Cc 28 um
     - 42.8 nV/rtHz
     - 57.1 deg
     - 48.3 deg
     - gbw 23.6 MHz at slow_hot
   * - the same, Cc 24 um
     - 42.8 nV/rtHz
     - 45.8 deg
     - 36.8 deg
     - gbw 31.8 MHz
   * - the same, XM5 at L = 0.35 um
     - 42.8 nV/rtHz
     - 55.2 deg
     - 46.4 deg
     - ota_dc finds no operating point at rcmin_hot
   * - the same, tail 40 uA and CMFB amplifier 8 uA
     - 41.3 nV/rtHz
     - 48.8 deg
     - 40.3 deg
     - cmfb 34.2 deg
   * - this design with a pair of 16 x 5 um / 2 um (160 um2)
     - 47.9 nV/rtHz
     - 53.8 deg
     - 47.1 deg
     - f3db against the tool +0.82%
   * - this design with a pair of 16 x 6 um / 2 um (192 um2)
     - 44.9 nV/rtHz
     - 52.4 deg
     - 44.6 deg
     - f3db against the tool +0.94%

An ideal 1 pF at each input costs the unity-feedback margin only 3 deg, so the loss
follows the pair's own transit frequency, which falls with its gate area at a fixed
current, and not its capacitance. The Miller capacitor trades the output integrator's
margin against the 25 MHz row, and a larger series resistor brings back the second 0 dB
crossing of the first integrator at rcmax_cold. More current in the first stage would
help but must come from the second stage, whose pole sets the margin.

The common-mode loop then lost 16 deg to 18 deg from the schematic to the extracted cell,
because the mirrored wiring puts every CMFB net on spines at both edges. These variants of
the CMFB amplifier were run with ``signoff sim`` on their own extracted layouts, with the
224 um2 pair and the 2 um loads:

.. list-table::
   :header-rows: 1

   * - CMFB amplifier (extracted)
     - ota_cmfb_pm
     - ota_cm_error
   * - 16 uA, input pair 8 units
     - 36.2 deg
     - 4.9 mV
   * - 16 uA, input pair 2 units
     - 47.6 deg
     - 7.2 mV
   * - 16 uA, input pair 1 unit
     - 55.0 deg
     - 18.8 mV
   * - 24 uA, input pair 1 unit, loads 3 units, XM6 55 units
     - 63.5 deg
     - 33.1 mV, missed
   * - 24 uA, input pair 2 units, loads 3 units, XM6 55 units (this design)
     - 58.6 deg
     - 12.5 mV

The 8 uA for the CMFB amplifier come from the second-stage sinks (55 units instead of 57),
so the supply current stays within its row.

The same rows run again with IBIAS fed from gm_bias. Those results are in the gm_bias
design note.

The loop and DC benches (ota_loop, ota_dc and their biased forms) find their operating
point by source stepping alone (``.option noopiter gminsteps=0``), as the filter's benches
do. ngspice used to try gmin stepping first, and in the timed .ci/run of commit a937aae
it failed in 32 of the 48 operating points of those four benches before source stepping
found the point. Those failed attempts took most of the benches' time: 508 s for the 24
runs in that run, against 177 s in the timed run of commit d68e636 (design review,
section "Review of the OTA's third pass, the slices and the top cell"). The extracted
figures of the two runs agree within 1.3e-5 of their value, except ota_cm_error at
ss_cold (12.4834 mV before, 12.4769 mV now) and the offsets, which are numerical noise
below 1e-8 mV. The planted fault ota_half_m5a still reads 0.5157 mV at
slow_hot and rcmin_hot on the new DC bench (``signoff sim`` of the patched copy).

Offset row
----------

A symmetric OTA has no systematic offset, so no row looked at it, and a random fault draw
on the device lines (seed 20261224) found one side's second-stage PMOS XM5A at 15 fingers
instead of 31 passing every row of the first pass. Row ota_offset reads the input-referred offset in the
DC bench, where 1 GH inductors give unity DC feedback and hold the differential input at
the offset. The limit of 0.5 mV flags a one-sided sizing or drawing error. The planted
fault ota_half_m5a is that mutant, now XM5A at 16 fingers instead of 32. The first pass's
row caught it at every corner with 0.65 mV to 0.93 mV. The larger first-stage gain of the
second pass refers less of it to the input, and the row now catches it only at slow_hot
and rcmin_hot, with 0.516 mV (0.338 mV to 0.516 mV over the six corners, faults check of
the same run). That catch is thin.

Start-up bench
--------------

The same fault draw reported one start-up pull-down (XMPA) at half width as stuck at
rcmax_cold, with the output common mode 1246 mV from VCM. We reran that extracted netlist
with ``signoff sim`` on a copy of the repository. It showed zp, the node between a series
resistor and its Miller capacitor, at 243 kV. The kit's res_xhigh_po body has a voltage
coefficient that turns its resistance negative far outside the rails, and the transient
had settled on that false solution. With the time step bounded to 10 ns, the same
extracted netlist started at all six corners, with its output common mode 0.10 mV from VCM
at rcmax_cold.

On the schematic, with the ngspice settings that signoff uses, pull-downs of 0.5 um and
0.42 um on both sides also started at every corner. Without those settings, the 0.42 um
variant settled on the same kind of false solution at rcmax_cold even with the bounded
step. Every run that did not settle on a false solution started, so we found no shortage
in the start-up path, and the design is unchanged. The bound lowers the chance of a false
solution but does not remove it.

The start-up benches therefore bound the step and stop with an error when any net of the
cell leaves the rails by more than 0.2 V, so a false solution fails the bench instead of
passing for a stuck OTA. The nets are listed in each bench. A listed net that does not
exist stops the bench too, and a test checks that every inner net of the schematic is
listed.
Two tests use the kit's models at rcmax_cold on the
schematic (checks/tests/test_startup_margin.py): the half-width case starts, and the
0.42 um case without signoff's settings stops the bench. No test covers the bound itself,
because the one case it cured is on an extracted netlist, which the repository does not
keep.

Crossings outside CI
--------------------

Every miller_ota bench but the biased ones was also run once outside CI, with ``signoff
sim`` on the extracted netlist of this revision and the corners of
signoff/bw3_lpf.crossings.toml added to a copy of the configuration (as ``make crossings``
builds it): ff at 85 C and 1.62 V, ss with high R and C and ff with low R and C at 27 C and
1.8 V, and ss at -40 C and 1.62 V with low R and C. No row failed there that does not fail
at the locked corners. ota_pm_int3 misses at ff with low R and C (52.8 deg), and
ota_pm_unity misses at three of the four.

.. list-table::
   :header-rows: 1

   * - Crossing
     - GBW (int1)
     - PM (int3)
     - PM (unity)
     - CMFB PM
     - DC gain
     - idd
     - Noise at 10 kHz
     - VSS rejection
   * - ff, 85 C, 1.62 V
     - 29.4 MHz
     - 56.8 deg
     - 47.6 deg
     - 62.2 deg
     - 67.2 dB
     - 291.2 uA
     - 42.5 nV/rtHz
     - 109.0 dB
   * - ss, hh, 27 C
     - 30.6 MHz
     - 66.0 deg
     - 57.0 deg
     - 67.3 deg
     - 69.3 dB
     - 291.4 uA
     - 39.2 nV/rtHz
     - 108.6 dB
   * - ff, ll, 27 C
     - 38.5 MHz
     - 52.8 deg
     - 43.6 deg
     - 56.7 deg
     - 68.8 dB
     - 293.4 uA
     - 39.2 nV/rtHz
     - 108.4 dB
   * - ss, ll, -40 C, 1.62 V
     - 43.7 MHz
     - 55.7 deg
     - 45.9 deg
     - 68.3 deg
     - 68.8 dB
     - 285.5 uA
     - 36.0 nV/rtHz
     - 113.3 dB

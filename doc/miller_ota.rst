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
where a PMOS pair would have no headroom for its tail (DR1). It is 80 um wide per side at
L = 1 um, so that it runs in weak inversion and leaves more than 100 mV across its tail
at ss, -40 C and 1.62 V with the inputs 30 mV below VCM. The second stage is a PMOS
common-source stage with an NMOS sink. Each side has a Miller capacitor with a
res_xhigh_po series resistor.

The CMFB senses the outputs with two res_xhigh_po resistors, bypassed by MIM capacitors,
and an NMOS-input error amplifier compares the sensed level with VCM. Its diode-connected
load sets the gates of the first-stage loads, so the common-mode loop runs through both
stages and shares their Miller compensation.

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
device is a number of nfet_01v8 units of W = 4 um, L = 1 um at 2 uA each.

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
     - input pair, 20 x 4 um / 1 um each
     - 16 uA each
   * - XM3A, XM3B
     - first-stage loads, 4 x 4 um / 0.5 um
     - 16 uA each
   * - XM5A, XM5B
     - second stage, 31 x 4 um / 0.5 um
     - 114 uA each
   * - XM6A, XM6B
     - second-stage sinks, 57 units each
     - 114 uA each
   * - XRZA, XRZB, XCCA, XCCB
     - series resistor (2.85 um / 3.4 um) and Miller capacitor (26 um x 26 um)
     -
   * - XRSA, XRSB, XCSA, XCSB
     - common-mode sense (0.69 um / 30 um, 12 um x 12 um)
     -
   * - XMC0 to XMC4
     - CMFB amplifier, 8-unit tail
     - 16 uA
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
     - 26.5 MHz
     - slow_hot
   * - ota_gbw_int3, gain-bandwidth in the output integrator
     - at least 25 MHz
     - 26.5 MHz
     - slow_hot
   * - ota_pm_int1, phase margin in the first integrator
     - at least 55 deg
     - 76.8 deg
     - rcmax_cold
   * - ota_pm_int3, phase margin in the output integrator
     - at least 55 deg
     - 56.4 deg
     - rcmin_hot
   * - ota_pm_unity, phase margin at a feedback factor of 1 with 5 pF
     - at least 55 deg
     - 52.0 deg, missed
     - rcmin_hot
   * - ota_cmfb_pm, common-mode loop
     - at least 55 deg
     - 65.6 deg
     - rcmin_hot
   * - ota_dc_gain
     - at least 60 dB
     - 62.5 dB
     - rcmin_hot
   * - ota_cm_error
     - at most 30 mV
     - 0.30 mV
     - slow_hot
   * - ota_idd
     - at most 300 uA
     - 296.7 uA
     - fast_cold
   * - ota_tail_headroom
     - at least 100 mV
     - 116.3 mV
     - ss_cold
   * - ota_offset, systematic input-referred offset
     - at most 0.5 mV
     - below 0.01 uV
     - every corner
   * - ota_startup
     - at most 30 mV
     - 0.30 mV
     - slow_hot

The unity-feedback margin is the one open row (bw3_lpf:spec:ota_pm_unity). Neither
integrator reaches a feedback factor of 1 at its crossover, and both integrator rows are
met, but the row stays open until the OTA meets it. These variants were run outside the
repository with ``signoff sim`` on their own extracted layouts:

.. list-table::
   :header-rows: 1

   * - Variant
     - ota_pm_unity
     - ota_pm_int1
     - Current at tt
   * - Rz 3.4 um, Cc 26 um, XM6 58 units (this design has 57)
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

The same rows run again with IBIAS fed from gm_bias. Those results are in the gm_bias
design note.

Offset row
----------

A symmetric OTA has no systematic offset, so no row looked at it, and a random fault draw
on the device lines (seed 20261224) found one side's second-stage PMOS XM5A at 15 fingers
instead of 31 passing every row. Row ota_offset reads the input-referred offset in the
DC bench, where 1 GH inductors give unity DC feedback and hold the differential input at
the offset. The limit of 0.5 mV flags a one-sided sizing or drawing error. The planted
fault ota_half_m5a is that mutant, and the row catches it at every corner with 0.65 mV to
0.93 mV (faults check of the same run).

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

Every miller_ota bench was also run once outside CI, with ``signoff sim`` on the extracted
netlist of this revision and three corners added to a copy of the configuration: ff at
85 C and 1.62 V, and ss with high R and C and ff with low R and C at 27 C and 1.8 V
(ss at -40 C and 1.62 V is the project's corner ss_cold). No row failed there that does
not fail at the locked corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - GBW (int1)
     - PM (int3)
     - PM (unity)
     - CMFB PM
     - DC gain
     - idd
   * - ff, 85 C, 1.62 V
     - 29.9 MHz
     - 63.2 deg
     - 59.0 deg
     - 70.8 deg
     - 62.3 dB
     - 291.9 uA
   * - ss, hh, 27 C
     - 30.5 MHz
     - 73.3 deg
     - 69.4 deg
     - 79.1 deg
     - 64.8 dB
     - 292.2 uA
   * - ff, ll, 27 C
     - 38.5 MHz
     - 60.0 deg
     - 56.0 deg
     - 69.1 deg
     - 63.9 dB
     - 294.1 uA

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
     - 116 uA each
   * - XM6A, XM6B
     - second-stage sinks, 58 units each
     - 116 uA each
   * - XRZA, XRZB, XCCA, XCCB
     - series resistor (2.85 um / 3.25 um) and Miller capacitor (27 um x 27 um)
     -
   * - XRSA, XRSB, XCSA, XCSB
     - common-mode sense (0.69 um / 30 um, 12 um x 12 um)
     -
   * - XMC0 to XMC4
     - CMFB amplifier, 8-unit tail
     - 16 uA
   * - XMSB, XMSP, XMSU, XMSD, XMPA, XMPB
     - start-up path
     - about 3 uA

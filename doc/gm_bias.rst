gm_bias
=======

gm_bias makes the block's bias currents and its common-mode reference. Four PMOS mirror
outputs of about 10 uA feed the IBIAS pins of the three OTAs and the oscillator's
comparator, and a divider of res_xhigh_po units, decoupled by a MIM capacitor, sets VCM to
VDD/2. There is no ideal element in the cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IBIAS1, IBIAS2, IBIAS3
     - output
     - about 10 uA sourced into each OTA's IBIAS diode
   * - ICOMP
     - output
     - the same current, kept for the oscillator's comparator
   * - VCM
     - output
     - VDD/2 from the divider, for the OTAs' common-mode feedback
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, with VSS the only substrate tie

Circuit
-------

The reference current is the gate-source voltage of XMN1 across RB, five res_xhigh_po
units in series (74 kOhm at tt). XMPR drives the current into RB, and XMN1, biased by
XMP2 at a quarter of that current, compares the voltage on RB with its own gate-source
voltage. A rise on RB pulls the gain node nb down, XMN3 then draws less from the diode
XMP1, and the PMOS gates rise until the voltage on RB equals XMN1's gate-source voltage
again. Every PMOS in the loop and the four outputs share one gate line, so each output
is a copy of the RB current.

nb is the loop's only high-impedance node, and the two MIM units of XCN (3.6 pF) on it
set the dominant pole. The second pole is at the PMOS gate line.

The loop has a second stable state with no current at all. The start-up path detects it
with XMSD, whose gate sits on RB. With no current XMSD is off, the weak XMSW pulls kick
up, and XMSK pulls the PMOS gates down until current flows. In normal operation RB holds
XMSD on and kick sits below 20 mV. XCK slows the rise of kick after the detector has
pulled it low. In schematic runs outside CI without XCK, with a 1 us supply ramp, the
detector fired again while the loop was still settling, and at ff and -40 C the
reference went into a relaxation oscillation between the two states.

The divider is twenty equal units (1.41 um by 10.5 um) in one row, ten from VDD to VCM and
ten from VCM to VSS, and draws about 6 uA. The OTAs load VCM only with gates.

Choice of the reference
-----------------------

The OTA's gain-bandwidth sets the bounds. With an ideal 10 uA it was 26.5 MHz at slow_hot
and 35.7 MHz at rcmax_cold when the reference was chosen, it was 26.1 MHz and 37.2 MHz
with the OTA's second pass, and it is 26.8 MHz and 37.9 MHz with the third (ota_loop,
``signoff run`` of this revision). If it scales with the current, 25 MHz needed about
9.6 uA at slow_hot and 6.7 uA at rcmax_cold with the second pass. The resistor
twins put R at 1.36 times its tt value at rcmax_cold (high res corner and -40 C), near its
tt value at slow_hot (high res corner and 85 C) and at 0.74 times at rcmin_hot.

- A current proportional to 1/R from a weak-inversion beta multiplier also carries the
  absolute temperature, so at rcmax_cold it falls to about 0.6 of its tt value, under the
  7.0 uA needed. This is an estimate from the corner factors and was not simulated here.
- A current from a falling voltage over res_xhigh_po loses the temperature term, because
  the voltage and the resistor both fall with temperature. What is left follows the res
  corners and the MOS corners.

We chose the second. XMN1's size sets how much of the temperature term is left. Schematic
runs outside CI, with the resistor twins, varied XMN1 in an earlier form of the cell,
whose start-up path and loop capacitor differed. The output current against tt was:

.. list-table::
   :header-rows: 1

   * - XMN1
     - slow_hot
     - fast_cold
     - rcmin_hot
     - rcmax_cold
   * - 1 um / 4 um
     - 1.06
     - 0.98
     - 1.54
     - 0.67
   * - 2 um / 4 um (this design)
     - 1.02
     - 1.01
     - 1.44
     - 0.71
   * - 3 um / 4 um
     - 1.01
     - 1.03
     - 1.40
     - 0.72

Wider devices also lower the current at tt, so the ratios are not the whole story. In the
finished cell, with 2 um by 4 um, the current at tt is 10.2 uA, and the two gain-bandwidth
corners get 10.5 uA and 7.2 uA. The price is the current at rcmin_hot, 1.43 times its tt
value. The OTA's own row ota_idd_bias (at most 300 uA) misses there and, by a few
microamperes, at slow_hot and fast_cold. The block stays within its 1.5 mA row (see
"Supply current").

Devices
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Function
     - Size
   * - XMP1, XMPR, XMO1 to XMO4
     - PMOS mirror (diode, RB branch, four outputs), 10 uA each
     - 4 x 2 um / 2 um each
   * - XMP2
     - XMN1's bias, 2.5 uA
     - 2 um / 2 um
   * - XMN1
     - reference device, its gate-source voltage across RB
     - 2 um / 4 um
   * - XMN3
     - loop stage driving the PMOS diode
     - 2 um / 4 um
   * - XRB1 to XRB5
     - RB, 74 kOhm at tt
     - 1.41 um / 10 um each
   * - XCN
     - dominant pole on nb
     - 2 x 30 um x 30 um
   * - XMSW, XMSD, XMSK, XCK
     - start-up pull-up, detector, pull-down and delay capacitor
     - 0.42 um / 8 um, 4 um / 1 um, 1 um / 1 um, 20 um x 20 um
   * - XRV1 to XRV20, XCV
     - VCM divider and its decoupling
     - 1.41 um / 10.5 um each, 2 x 30 um x 30 um

The layout (magic/gm_bias.tcl) puts every mirror PMOS in one row of drain-sharing fingers,
ordered so that each output has its centroid on the centre line, with XMP2 at the end. It
is 70.6 um wide and 140 um tall.

Results
-------

The figures below are from ``signoff run signoff/bw3_lpf.toml`` (``make``) of this
revision, on the extracted netlists with the resistor twins in place.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - bias_current_min
     - at least 7 uA
     - 7.24 uA
     - rcmax_cold
   * - bias_current_max
     - at most 15.5 uA
     - 14.64 uA
     - rcmin_hot
   * - bias_vcm_error
     - at most 10 mV
     - 0.26 mV
     - rcmax_cold
   * - bias_vcm_error_mc, 20 mismatch samples at tt
     - at most 10 mV
     - 5.5 mV
     - sample 17
   * - bias_startup, current 20 us after the ramp starts
     - at least 90%
     - 100%
     - every corner

The four outputs carry the same current in these runs, which have no mismatch. Each corner
runs on its own, so the spread against tt is no row. From the same run, against tt
(10.23 uA), the output current is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Current
     - Against tt
   * - slow_hot
     - 10.46 uA
     - +2.3%
   * - fast_cold
     - 10.37 uA
     - +1.4%
   * - rcmin_hot
     - 14.64 uA
     - +43%
   * - rcmax_cold
     - 7.24 uA
     - -29%
   * - ss_cold
     - 9.04 uA
     - -12%

Outside CI, an ngspice .ac run of a copy of the schematic with the loop broken at XMN3's
gate, with the resistor twins, gave a loop phase margin of 65 deg at fast_cold, 66 deg at
rcmax_cold and more at the other corners, with unity gain between 1.1 MHz and 4.8 MHz.
No bench in the repository repeats it.

miller_ota biased from gm_bias
------------------------------

Every miller_ota row runs again with the OTAs' IBIAS pins fed from one gm_bias
(ota_loop_bias, ota_dc_bias and ota_startup_bias). In the start-up bench VCM comes from
gm_bias too, and both cells start from every node at VSS. The limits are those of the rows
with an ideal bias. Worst figures, from the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ota_gbw_int1_bias
     - at least 25 MHz
     - 27.9 MHz
     - slow_hot
   * - ota_gbw_int3_bias
     - at least 25 MHz
     - 28.0 MHz
     - slow_hot
   * - ota_pm_int1_bias
     - at least 55 deg
     - 92.9 deg
     - rcmin_hot
   * - ota_pm_int3_bias
     - at least 55 deg
     - 62.3 deg
     - rcmin_hot
   * - ota_pm_unity_bias
     - at least 55 deg
     - 54.1 deg, missed
     - rcmin_hot
   * - ota_cmfb_pm_bias
     - at least 55 deg
     - 58.3 deg
     - fast_cold
   * - ota_dc_gain_bias
     - at least 60 dB
     - 67.3 dB
     - slow_hot
   * - ota_cm_error_bias
     - at most 30 mV
     - 22.3 mV
     - rcmin_hot
   * - ota_idd_bias
     - at most 300 uA
     - 421.7 uA, missed
     - rcmin_hot (also 307.3 uA at fast_cold and 303.2 uA at slow_hot)
   * - ota_tail_headroom_bias
     - at least 100 mV
     - 113.6 mV
     - ss_cold
   * - ota_offset_bias
     - at most 0.5 mV
     - below 0.01 uV
     - every corner
   * - ota_startup_bias
     - at most 30 mV
     - 22.2 mV
     - rcmin_hot
   * - ota_startup_diff_bias
     - at most 5 mV
     - below 0.01 uV
     - every corner

With the ideal bias every margin row holds since the OTA's third pass (miller_ota design
note, section "Results"). The bench differs from the ideal one only in the bias, which is
14.6 uA instead of 10 uA at rcmin_hot, where the gain-bandwidth rises to 46.6 MHz and the
unity-feedback margin reads 54.1 deg (55.9 deg with the ideal bias). Every miss stands in
signoff/pending under its own name. The common-mode error of 22.3 mV at rcmin_hot comes
with 1.43 times the tt bias current; with the ideal bias the worst is 12.2 mV at ss_cold.

Supply current
--------------

Row block_idd_estimate prints the block's expected current before the filter exists: three
OTAs like the one measured in ota_dc_bias, and gm_bias with all four outputs loaded. The
comparator's own current is not in it. From the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Expected block current
   * - tt
     - 0.94 mA
   * - slow_hot
     - 0.95 mA
   * - fast_cold
     - 0.96 mA
   * - rcmin_hot
     - 1.32 mA
   * - rcmax_cold
     - 0.68 mA
   * - ss_cold
     - 0.81 mA

The worst case is within the specification's 1.5 mA but above our own target of 1.2 mA,
which row block_idd_target prints as a stretch row.

Planted fault
-------------

bias_startup_off ties XMSK's gate to VSS. The reference then never leaves its zero-current
state, and row bias_startup reads 0% at every corner (faults check of the same run).

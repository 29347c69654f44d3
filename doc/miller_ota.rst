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
with an NMOS sink. Each side has a Miller capacitor with an nfet_01v8 in series, whose
resistance follows 1/gm of the second stage (section "Compensation").

The CMFB senses the outputs with two res_xhigh_po resistors, bypassed by MIM capacitors,
and an NMOS-input error amplifier compares the sensed level with VCM. Its diode-connected
load sets the gates of the first-stage loads, so the common-mode loop runs through both
stages and shares their Miller compensation. The long loads put much gate capacitance on
that diode's node, so the error amplifier runs at 32 uA to keep the node's pole high, and
its input pair is only two fingers per side, so that its gain, and with it the loop's
crossover, stays low.

The CMFB can only weaken the first-stage loads. With every output at VSS the input pairs
are off, nothing pulls the first-stage outputs down, and the second stages stay off. A
start-up path handles this: an NMOS detector with its gate on the sensed common mode is
loaded by a small PMOS current source, and while the common mode is below an NMOS
threshold its drain turns on two pull-downs on the first-stage outputs. In normal
operation the detector is strongly on and the pull-downs are off.

The first two passes put a res_xhigh_po resistor in series with each Miller capacitor.
That resistor spread about 1.8 to 1 over the res corners and its temperature coefficient,
while 1/gm of the second stage moved the other way at the corners that mattered, and the
margin rows at rcmin_hot and rcmax_cold failed on the schematic (design review, row
OT1). The third pass replaces it with a device that tracks the second stage, and gives
the first stage half again as much current with a Miller capacitor to match, so that the
output pole sits further above the gain-bandwidth (section "Compensation").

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
     - input-pair tail, 23 units
     - 46 uA
   * - XM1A, XM1B
     - input pair, 16 x 7 um / 2 um each
     - 23 uA each
   * - XMDP
     - off fingers of the pair rows, 8 x 7 um / 2 um, gate at VSS
     -
   * - XM3A, XM3B
     - first-stage loads, 12 x 1 um / 2 um
     - 23 uA each
   * - XM5A, XM5B
     - second stage, 32 x 4 um / 0.35 um
     - 98 uA each
   * - XMD3, XMD5
     - off fingers of the load and second-stage rows, 8 each, gates at VDD
     -
   * - XM6A, XM6B
     - second-stage sinks, 49 units each
     - 98 uA each
   * - XMZA, XMZB
     - nulling devices, 8 x 4.5 um / 0.5 um, at Vds = 0 in series with the Miller
       capacitors
     -
   * - XMR, XMRS
     - replica of one XM5 finger (4 um / 0.35 um) and its sink, 2 units
     - 2 uA (XMR) and 4 uA (XMRS)
   * - XML
     - level shift, 2 x 4.5 um / 0.5 um, diode from zg to the replica
     - 2 uA
   * - XMLN, XMLP, XMLQ
     - the level shift's current: 1 unit, mirrored by 4 x 4 um / 2 um PMOS
     - 2 uA each
   * - XCCA, XCCB
     - Miller capacitors, 30 um x 30 um
     -
   * - XRSA, XRSB, XCSA, XCSB
     - common-mode sense (0.69 um / 30 um, 15 um x 15 um)
     -
   * - XMC0 to XMC4
     - CMFB amplifier, 16-unit tail, 2-unit input pair, 8 x 1 um / 2 um loads
     - 32 uA
   * - XMSB, XMSP, XMSU, XMSD, XMPA, XMPB
     - start-up path
     - about 1.5 uA

The first-stage loads and the CMFB amplifier's loads have the same width per finger and
carry 1.9 uA and 2 uA per finger, so the CMFB amplifier is balanced when the output common
mode is at VCM. The loads are drawn as 1 um fingers so that each row holds an even count
with its off fingers.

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

Compensation
------------

The second pass put a res_xhigh_po resistor of 2464 Ohm (tt) in series with each Miller
capacitor. Its res corners and temperature coefficient spread it about 1.8 to 1, and on
the schematic the unity-feedback margin read 42.2 deg at rcmin_hot, while the first
integrator's loop crossed 0 dB a second time at rcmax_cold (26.4 deg). A resistor that
followed 1/gm of XM5 exactly still left 46.4 deg at fast_cold (design review, TP1): the
weak-inversion pair on a fixed tail and Cc at its low MIM corner lift the gain-bandwidth
to 49 MHz there, while the output pole follows gm of XM5 alone.

The third pass changes two things.

- **A zero that tracks the second stage.** XMZA and XMZB are nfet_01v8 devices in series
  with the Miller capacitors, drain at the first-stage output and source at the
  capacitor, so they carry no DC current and sit at Vds = 0. Their gate zg is one level
  shift above a replica of XM5: XMR is one finger of XM5 (4 um / 0.35 um) as a diode from
  VDD at 2 uA, and XML, a diode of the same length and finger width as XMZA, carries 2 uA
  from XMLQ into it. The replica sits about 30 mV above the first-stage outputs at tt,
  because it runs at two thirds of XM5's current density, so the nulling devices see
  XML's gate-source voltage plus that step. Their resistance then follows the level
  shift's current and XM5's source-gate voltage, and Rz gm5 stays between 3.73 (ss_cold)
  and 4.35 (fast_cold), 4.07 at tt.
- **The output pole further above the gain-bandwidth.** With the zero on the output pole,
  the next pole is about gm5 / (K C1), with K = Rz gm5 near 1 + CL / Cc, so its ratio to
  the gain-bandwidth gm1 / Cc grows with Cc / (Cc + CL). The tail has 46 uA (32 uA
  before) and the Miller capacitors are 30 um a side (26 um before, and 30 um is the
  largest MIM plate), which keeps the gain-bandwidth at 26.8 MHz at slow_hot and moves
  the output pole up against it. XM5 is 0.35 um long (0.5 um before), which takes 30% off
  its gate area at the first-stage output, and the current for the tail came from
  the second stage (98 uA a side, 110 uA before).

The nulling devices cannot run far above threshold. The source-drain voltage of XMLQ and
the nulling devices' gate-source voltage add up to XM5's source-gate voltage, which is
least at 1.62 V and 85 C with fast devices, and XMLQ must stay out of triode there. The
level shift is therefore wide (its gate-source voltage is below threshold), and the
nulling devices read 41 mV below threshold at fast_cold and 17 mV below at slow_hot.
In that region their conductance at Vds = 0 follows the level shift's current as a
diode's follows its gate-source voltage, so Rz gm5 holds over the corners, but it also
follows every millivolt of mismatch between the replica, the level shift and their
mirrors (below).

benches/ota_op.sp prints, at every corner and at ff, 85 C and 1.62 V (row
ota_zero_headroom_ff_hot, at fast_cold with temp and vdd set), the nulling device's
Vgs - Vth, XMLQ's source-drain voltage above its saturation voltage, and Rz gm5. The
extracted cell renames its devices, so the bench reads the cell's node voltages and
biases copies of XMZA, XMLQ and XM5A at them. Rows ota_zero_headroom (at least 50 mV)
and ota_zero_tracking (within 15% of the schematic's tt value of 4.07, 3.46 to 4.68) hold
it, and two more rows hold the same figures at the crossing. Figures from the run of this
revision:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vgs - Vth
     - Headroom of XMLQ
     - Rz gm5
     - Rz
   * - tt
     - -30.6 mV
     - 137.7 mV
     - 4.07
     - 2.75 kOhm
   * - slow_hot, rcmin_hot
     - -17.2 mV
     - 75.0 mV
     - 4.03
     - 3.14 kOhm
   * - fast_cold, rcmax_cold
     - -40.9 mV
     - 214.1 mV
     - 4.35
     - 2.39 kOhm
   * - ss_cold
     - -30.9 mV
     - 280.9 mV
     - 3.73
     - 2.12 kOhm
   * - ff, 85 C, 1.62 V
     - -24.1 mV
     - 63.1 mV
     - 4.20
     - 3.24 kOhm

checks/tests/test_ota_op.py compares the bench's figures at tt with a second simulation
that reads the cell's own devices on the schematic (within 1% for Rz and gm5, 1 mV for
Vgs - Vth and 2 mV for the headroom), the level shift's and the replica's currents with
the mirror ratios of the schematic (2 uA each, within 10%), and checks that the copies
have the schematic's sizes. A hand calculation from the replica's bias is not precise
enough to stand in for it. The weak-inversion formula Rz = UT / (4 x 1.98 uA) x
exp(-30 mV / 43 mV), with the nulling devices four times XML's width, XML's current,
the two devices' Vgs - Vth 30 mV apart and n UT = ID / gm of XML, gives 1.64 kOhm at tt
against 2.75 kOhm simulated (an ngspice operating point of the schematic, outside the
tests), because the nulling devices sit at the edge of moderate inversion. No hand
formula is in the tests, and the second simulation stands in for it.

Mismatch
~~~~~~~~

Near threshold the nulling devices' resistance follows exp(Vgs / (n UT)) with n UT
about 43 mV, so a few millivolts of mismatch between the replica and XM5, between XML and
the nulling devices, or in the mirrors that feed the replica and the level shift move Rz
by tens of percent. Twenty mismatch samples of the schematic at tt, read from the cell's
own devices with ``signoff sim`` and a probe row outside CI, gave Rz gm5 from 2.87 to
6.42 (4.07 without mismatch). The first integrator's loop then crossed 0 dB a second time
in 2 of 20 samples at tt (pm_int1 down to 21 deg) and in 4 of 20 at fast_cold (down to
5 deg), and the unity-feedback margin fell to 52.6 deg at fast_cold. In the worst sample
the replica sat 7 mV above the first-stage output instead of 30 mV, with 2.34 uA in the
replica and 1.88 uA in the level shift. Four times the replica's area, four times the
level shift's and the nulling devices' area, or four times the mirrors' area each
narrowed the spread by at most a tenth. The rows hold the corners only, and the weakness
is listed (maeladdertile:ota_zero_mismatch). For the nulling devices to sit 100 mV above
threshold at ff, 85 C and 1.62 V, where they are 24 mV below it with 13 mV of headroom
to spare, XM5 would need about 110 mV more source-gate voltage; a low-threshold or
isolated-well device would give the same, but the plan names nfet_01v8.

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
- The nulling devices and the start-up pull-downs sit beside the upper pair row, so the
  first-stage outputs reach them over the shortest spine. The replica XMR shares the
  PMOS row with XM5, and the level shift XML the upper pair row.
- A net of one side has its spine on that side, at the same distance from the centre as
  its partner's on the other. Every other net has a spine on each side and tracks that
  reach both. Spines from the centre out, and tracks in every channel from the lowest
  slot, follow one order: the first-stage outputs, VSS, the Miller nodes zp and zn, the
  outputs, VDD, IBIAS, the CMFB's gate line vcmfb, VCM, then the rest. So the
  first-stage outputs have VSS beside them, and vcmfb lies between two low-impedance
  nets. In alphabetical order, vcmfb had lain beside the replica node and the tail, and
  the extracted cell read 52 fF from vcmfb to the replica node and 21 fF to each
  first-stage output.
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

The figures below are from ``make`` (``signoff run signoff/bw3_lpf.toml``) of this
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
     - 26.8 MHz
     - slow_hot
   * - ota_gbw_int3, gain-bandwidth in the output integrator
     - at least 25 MHz
     - 26.9 MHz
     - slow_hot
   * - ota_pm_int1, phase margin in the first integrator
     - at least 55 deg
     - 94.2 deg
     - fast_cold
   * - ota_pm_int3, phase margin in the output integrator
     - at least 55 deg
     - 64.2 deg
     - fast_cold and rcmin_hot
   * - ota_pm_unity, phase margin at a feedback factor of 1 with 5 pF
     - at least 55 deg
     - 55.3 deg
     - fast_cold
   * - ota_cmfb_pm, common-mode loop
     - at least 55 deg
     - 58.5 deg
     - fast_cold
   * - ota_dc_gain
     - at least 60 dB
     - 66.7 dB
     - rcmin_hot
   * - ota_cm_error
     - at most 30 mV
     - 12.2 mV
     - ss_cold
   * - ota_idd
     - at most 300 uA
     - 296.6 uA
     - fast_cold
   * - ota_tail_headroom
     - at least 100 mV
     - 110.4 mV
     - ss_cold
   * - ota_offset, systematic input-referred offset
     - at most 0.5 mV
     - below 0.01 uV
     - every corner
   * - ota_startup
     - at most 30 mV
     - 12.2 mV
     - ss_cold
   * - ota_startup_diff, differential output after the ramp
     - at most 5 mV
     - below 0.01 uV
     - every corner
   * - ota_noise_10k, input-referred noise at 10 kHz
     - at most 45 nV/rtHz
     - 40.2 nV/rtHz
     - slow_hot
   * - ota_noise_100k, input-referred noise at 100 kHz
     - at most 25 nV/rtHz
     - 20.1 nV/rtHz
     - slow_hot
   * - ota_psrr_vdd, VDD to the first integrator's output at 100 kHz
     - at least 90 dB
     - 108.9 dB
     - ss_cold
   * - ota_psrr_vss, VSS to the first integrator's output at 100 kHz
     - at least 90 dB
     - 103.1 dB
     - tt
   * - ota_zero_headroom, XMLQ above saturation
     - at least 50 mV
     - 75.0 mV
     - slow_hot and rcmin_hot
   * - ota_zero_headroom_ff_hot, the same at ff, 85 C, 1.62 V
     - at least 50 mV
     - 63.1 mV
     - that crossing
   * - ota_zero_tracking, Rz gm5
     - 3.46 to 4.68
     - 3.73 to 4.35
     - ss_cold, fast_cold
   * - ota_zero_tracking_ff_hot, the same at ff, 85 C, 1.62 V
     - 3.46 to 4.68
     - 4.20
     - that crossing

Every margin row holds on the extracted cell with the ideal 10 uA bias. With gm_bias,
ota_pm_unity_bias reads 54.1 deg at rcmin_hot, where gm_bias gives 1.43 times its tt
current and the gain-bandwidth is 46.6 MHz, and stays in signoff/pending; it read 42.6 deg
in the second pass. The unity-feedback margin at fast_cold holds by 0.3 deg.

The margins of both views, from ``signoff sim signoff/bw3_lpf.toml ota_loop ota_loop_bias
--schematic`` and the ``make`` run of this revision, schematic / extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_hot
     - fast_cold
     - rcmin_hot
     - rcmax_cold
     - ss_cold
   * - ota_gbw_int1 (MHz)
     - 37.2 / 35.0
     - 28.3 / 26.8
     - 50.4 / 47.1
     - 35.7 / 33.3
     - 40.0 / 37.9
     - 42.2 / 39.7
   * - ota_pm_int1
     - 104.2 / 99.0
     - 108.1 / 103.4
     - 100.0 / 94.2
     - 101.1 / 95.7
     - 107.9 / 102.9
     - 99.5 / 96.3
   * - ota_pm_int3
     - 70.8 / 68.2
     - 75.7 / 73.0
     - 66.6 / 64.2
     - 66.7 / 64.2
     - 75.9 / 73.3
     - 68.0 / 65.8
   * - ota_pm_unity
     - 63.5 / 59.7
     - 68.7 / 64.6
     - 58.8 / 55.3
     - 59.5 / 55.9
     - 68.2 / 64.1
     - 60.5 / 57.3
   * - ota_cmfb_pm
     - 82.9 / 63.3
     - 95.9 / 76.5
     - 79.5 / 58.5
     - 90.7 / 67.2
     - 84.8 / 66.7
     - 103.2 / 79.0
   * - ota_gbw_int1_bias (MHz)
     - 38.0 / 35.7
     - 29.5 / 27.9
     - 52.0 / 48.6
     - 50.0 / 46.6
     - 30.0 / 28.4
     - 38.6 / 36.3
   * - ota_pm_int1_bias
     - 104.0 / 98.8
     - 107.8 / 103.1
     - 99.7 / 94.0
     - 98.4 / 92.9
     - 110.1 / 105.2
     - 101.5 / 96.0
   * - ota_pm_int3_bias
     - 70.7 / 68.1
     - 75.5 / 72.8
     - 66.4 / 64.0
     - 64.8 / 62.3
     - 77.7 / 74.9
     - 69.4 / 66.3
   * - ota_pm_unity_bias
     - 63.4 / 59.6
     - 68.5 / 64.4
     - 58.6 / 55.1
     - 57.6 / 54.1
     - 69.7 / 65.5
     - 61.1 / 58.3
   * - ota_cmfb_pm_bias
     - 82.8 / 63.2
     - 97.3 / 77.5
     - 79.2 / 58.3
     - 107.9 / 78.6
     - 86.8 / 69.1
     - 99.1 / 75.2

The margins are in degrees. The extracted cell loses 3 deg to 6 deg of every loop margin
and up to 24 deg of the common-mode margin. Removing the wiring capacitance of single nets
from the extracted netlist of a variant at fast_cold (ngspice runs of the signoff deck)
put most of the first loss on the first-stage outputs (about 150 fF of wiring, 5 deg of
unity-feedback margin) and most of the second on the CMFB's gate line vcmfb and sense
node cms (about 200 fF each, 11 deg and 10 deg). The order of spines and tracks in the
layout (section "Layout") and the larger sense capacitors (15 um) recovered part of it.

The noise at 10 kHz is 37.2 nV/rtHz at tt on the schematic and 40.2 nV/rtHz at slow_hot
extracted, against 39.2 and 42.6 nV/rtHz for the second pass: the larger tail lowers
the loads' share. On the first pass's extracted cell, benches/ota_psrr.sp read 81.3 dB
(VDD) and 75.4 dB (VSS) at tt (``signoff sim`` before the layout changed).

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
below 1e-8 mV. With the second pass, the planted fault ota_half_m5a still read 0.5157 mV
at slow_hot and rcmin_hot on the new DC bench (``signoff sim`` of the patched copy).

The third pass was sized with ``signoff sim`` at the six corners and at ff, 85 C and 1.62 V,
on copies of the repository, first on the schematic and then on each variant's own
extracted layout. Each line changes the line above it unless it says otherwise, and the
margin is the worst unity-feedback margin with the ideal bias.

.. list-table::
   :header-rows: 1

   * - Variant
     - View
     - ota_pm_unity
     - Other
   * - second pass (res_xhigh_po 2.85 um / 3.4 um, Cc 26 um)
     - schematic
     - 42.2 deg (rcmin_hot)
     - pm_int1 26.4 deg at rcmax_cold
   * - Cc through a PMOS cascode of the loads (no series element), ideal cascode bias
     - schematic
     - below 0 deg
     - a complex pole pair near 80 MHz
   * - nulling nfet_01v8 3 x 7 um / 0.5 um, level shift 8 um / 0.5 um, replica of one XM5 finger
     - schematic
     - 50.5 deg (fast_cold)
     - Rz gm5 5.1 to 5.7; pm_int1 91 deg
   * - the same, Cc 27 um
     - schematic
     - 53.7 deg (fast_cold)
     - gbw 25.5 MHz at slow_hot
   * - the same, Cc 26 um, XM5 at L = 0.35 um
     - schematic
     - 55.5 deg (fast_cold)
     - headroom 46 mV at slow_hot
   * - the same with an ideal tail current proportional to absolute temperature
     - schematic
     - 56.5 deg (rcmin_hot)
     - not buildable from the fixed IBIAS without a resistor of its own
   * - tail 40 uA, Cc 28.5 um, loads 5 per side
     - schematic
     - 59.0 deg (fast_cold)
     - first layout: 54.5 deg and cmfb 53.3 deg extracted
   * - gate of the nulling devices at VDD, no replica
     - schematic
     - 44.3 deg (ff, 85 C)
     - pm_int1 -7 deg at ff, 85 C
   * - tail 48 uA, Cc 31 um
     - schematic
     - 61.4 deg (fast_cold)
     - not drawable: a MIM plate is at most 30 um
   * - tail 48 uA, Cc 30 um, CMFB 28 uA
     - extracted
     - 54.9 deg (fast_cold)
     - cmfb 52.6 deg
   * - the same, spines and tracks in the order of section "Layout"
     - extracted
     - 55.0 deg (fast_cold)
     - cmfb 52.6 deg
   * - the same, nulling devices beside the pair
     - extracted
     - 55.4 deg (fast_cold)
     - cmfb 52.4 deg
   * - the same, CMFB 32 uA, XM6 48 units
     - extracted
     - 54.6 deg (fast_cold)
     - cmfb 55.6 deg
   * - the same, sense capacitors 16 um
     - extracted
     - 54.2 deg (fast_cold)
     - cmfb 60.0 deg
   * - an 8 um MIM capacitor across each nulling device
     - schematic
     - 55.1 deg (fast_cold)
     - 3.7 deg less than without
   * - tail 46 uA, XM6 49 units, sense capacitors 15 um
     - extracted
     - 54.8 deg (fast_cold)
     - cmfb 58.5 deg
   * - this design: the same with the pull-downs beside the pair
     - extracted
     - 55.3 deg (fast_cold)
     - cmfb 58.5 deg; 58.8 deg on the schematic

The Miller capacitor trades the margins against the 25 MHz row: 29.5 um gave 56.8 deg of
unity-feedback margin extracted but 24.7 MHz at slow_hot. The CMFB amplifier's current
and the sense capacitors trade the common-mode margin against the unity-feedback margin,
because the sense capacitors load the outputs and the current comes from the second
stage.

Offset row
----------

A symmetric OTA has no systematic offset, so no row looked at it, and a random fault draw
on the device lines (seed 20261224) found one side's second-stage PMOS XM5A at 15 fingers
instead of 31 passing every row of the first pass. Row ota_offset reads the input-referred offset in the
DC bench, where 1 GH inductors give unity DC feedback and hold the differential input at
the offset. The limit of 0.5 mV flags a one-sided sizing or drawing error. The planted
fault ota_half_m5a is that mutant, now XM5A at 16 fingers instead of 32. The first pass's
row caught it at every corner with 0.65 mV to 0.93 mV. The larger first-stage gain of the
second pass referred less of it to the input, and the row caught it only at slow_hot
and rcmin_hot, with 0.516 mV. The third pass's first stage has more gain again, and the
row no longer catches it: 0.28 mV to 0.42 mV over the six corners on the schematic
(``signoff sim`` of the patched copy). The fault is a listed miss
(bw3_lpf:faults:ota_half_m5a).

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

The third pass starts at every corner with the pull-downs' gates tied to VSS as well
(the planted fault startup_pulldowns_off reads 12.24 mV at ss_cold, as without it), so
no row now shows what the start-up path is for. The fault is a listed miss
(bw3_lpf:faults:startup_pulldowns_off), and the start-up margins are the next issue's
work (design review, row FD2). The rail lists of the start-up benches hold the new nets
zg, rep and lref.

Crossings outside CI
--------------------

The runs in this section are of the second pass and were not repeated for the third
(maeladdertile:crossings), except at ff, 85 C and 1.62 V, where the third pass's
schematic reads 65.2 deg of unity-feedback margin, 106.1 deg in the first integrator,
72.5 deg in the output integrator, 88.1 deg of common-mode margin and 32.1 MHz
(``signoff sim --schematic`` of this revision with that corner added to a copy of the
configuration), and the op rows run in CI.

Every miller_ota bench but the biased ones was also run once outside CI, with ``signoff
sim`` on the extracted netlist of the second pass and the corners of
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

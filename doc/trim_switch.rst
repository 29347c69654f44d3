trim_switch
===========

trim_switch is one trim bit for one capacitor unit: a transmission gate of nfet_01v8_lvt
and pfet_01v8_lvt with the inverter that drives its PMOS gate. It sits between a trim
capacitor's bottom plate and the integrator's virtual ground, which stays within 30 mV of
VCM, so the gate only ever passes a voltage near mid-supply. The filter will place one copy for
each capacitor unit of a trim group, so every group has the R C of one unit and one switch.
The groups of the first and third integrators take 1, 2, 4 and 8 copies, and those of the
middle integrator, whose LSB is two units, take 2, 4, 8 and 16.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - A
     - analog
     - the trim capacitor's bottom plate
   * - B
     - analog
     - the integrator's virtual ground
   * - EN
     - input
     - the trim bit, 1.8 V CMOS, high to connect
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, with VSS the only substrate tie

Circuit
-------

Both halves of the gate conduct at mid-supply. The low-threshold devices keep the
resistance at 12.1 kOhm at its worst corner, where standard devices rose to 366 kOhm (DR8
in the review). In schematic runs at ss_cold, gates of 1 um on both sides reached 17.5 kOhm at
VCM + 30 mV, and a 2 um PMOS brought that to 12.0 kOhm, well inside the limit. The inverter uses standard-threshold
devices of minimum length, because it only switches once, when the code is set.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - Size
   * - XMN
     - gate, NMOS half (gate EN)
     - nfet_01v8_lvt, 1 um / 0.35 um
   * - XMP
     - gate, PMOS half (gate enb)
     - pfet_01v8_lvt, 2 um / 0.35 um
   * - XMIP, XMIN
     - inverter making enb
     - pfet_01v8 1 um / 0.15 um, nfet_01v8 0.5 um / 0.15 um

0.35 um is the shortest length the kit models for pfet_01v8_lvt, and the NMOS half has the
same length.

The layout (magic/trim_switch.tcl) is 2.57 um by 5.36 um at its pitch, with VSS and VDD
rails on metal1 along the bottom and top edges, so copies abut side by side. The n-well
reaches 0.18 um past each side, where neighbouring copies' wells merge.

Results
-------

The figures below are from ``signoff run signoff/bw3_lpf.toml`` (``make``) of this
revision, on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - switch_ron, on-resistance at VCM - 30 mV and VCM + 30 mV
     - at most 21 kOhm
     - 12.1 kOhm
     - ss_cold
   * - switch_rc, on-resistance times one 10 um by 10 um capacitor unit
     - at most 5 ns
     - 2.50 ns
     - ss_cold
   * - switch_leak, off-state current with the capacitor side 0.3 V away, at 85 C
     - at most 1000 pA
     - 0.41 pA
     - every corner

The on-resistance is 3.8 kOhm at tt, 7.1 kOhm at slow_hot and rcmin_hot, and 2.1 kOhm at
the ff corners. The bench measures the capacitor unit at the corner's cap corner, so the
time constant at slow_hot uses 234 fF and reads 1.66 ns. With one switch for each LSB of
the middle integrator instead of one for each unit, its groups would see twice that, about
5.0 ns at ss_cold, which is why the filter takes one switch for each unit.

The leakage reads 0.41 pA at every corner at 85 C, and the same with no voltage across the
gate (a rerun of the tt deck outside CI). It is the junction leakage of the switch's own
diffusions on the virtual-ground side, which get their areas in the extracted netlist, and
it does not move between the MOS corners. The current through the open gate is far
smaller, below 0.005 pA at 85 C in schematic runs, whose devices have no junction areas.

The limit comes from the filter. 30 open switches on one side of the middle integrator,
one for each unit, would give 1.5 mV through R0 at 1 nA each.

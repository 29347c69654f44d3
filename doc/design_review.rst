Design review findings
======================

Every finding of the plan's review has a row here with the test or run that covers it.
Where the covering part is not built yet, the row says so, and the part has its own row
in signoff/pending. Rows SR1 to SR3 come from a second review of the plan.

Sign-off rows are named as in signoff/bw3_lpf.toml. A row of cell miller_ota is run by
``signoff run signoff/bw3_lpf.toml`` at the five locked corners and at the project's
corner ss_cold (ss, -40 C, 1.62 V, typical R and C).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A PMOS input pair with its gates at the 0.9 V virtual ground has no tail headroom.
     - serious
     - nfet_01v8 input pairs in the OTA and its CMFB amplifier, wide enough to sit in
       weak inversion, with a PMOS second stage.
     - Row ota_tail_headroom (tail voltage with the inputs 30 mV below VCM) at every corner
       and at ss_cold. The sizer's own check is not covered yet (maeladdertile:gmid).
   * - DR2
     - The kit's res_xhigh_po body has no thermal noise in ngspice, so the noise row would
       pass whatever the resistors were.
     - serious
     - Every bench runs through checks/bench.py, which adds a noise twin to each
       res_xhigh_po instance.
     - test_twins.py (one unit against 4kT/R). The whole ideal filter against about
       60 uVrms is not covered yet (bw3_lpf:spec:noise).
   * - DR3
     - ngspice drops the body's tc1 and tc2, so fc would be judged without the kit's
       temperature coefficient.
     - serious
     - A temperature twin restores tc1 and tc2 (read from the kit's model at run time) in
       every bench.
     - test_twins.py (one unit at -40 C and 85 C). The attenuation row at the trim code is
       not covered yet (bw3_lpf:spec:atten_3meg).
   * - DR4
     - Half the first integrator's capacitor array moves f3db by only +4.7%, so that fault
       can never fail spec:f3db.
     - serious
     - The spec:f3db fault entry stays in as a listed miss; spec:atten_3meg and the
       extracted-value recompute catch it.
     - Not covered yet (maeladdertile:faults).
   * - DR5
     - A fault patched upstream of the rounding guard stops the build.
     - serious
     - Faults patch the unit-count table, after the guard.
     - The tool runs its rounding guard before it writes build/bw3_lpf/units.json
       (cli.rs: rounding_guard_stops_before_the_table, units.rs: the guard_fails tests).
       invariants.rs: table_edits_pass_through_without_the_guard builds half C4 and
       doubled R6 from an edited table. The fault entries themselves are not built yet
       (maeladdertile:faults).
   * - DR6
     - The bias current is highest at rcmin_hot, so a block drawing 1.3 mA at tt breaks the
       1.5 mA row there.
     - serious
     - About 0.8 mA for the block at tt, near 0.27 mA for each OTA.
     - Row ota_idd (at most 300 uA at every corner, reference included). With gm_bias as
       the reference, row ota_idd_bias misses at rcmin_hot (423 uA, bw3_lpf:spec:ota_idd_bias),
       and row block_idd_estimate (three biased OTAs and gm_bias, at most 1.5 mA) holds with
       1.32 mA there (gm_bias design note, section "Supply current"). The block's idd row is not covered yet
       (bw3_lpf:spec:idd).
   * - DR7
     - The planned trim covered only the ordinary corners.
     - serious
     - The trimmed capacitance runs from about 0.61 to 1.63 of its 1 MHz value.
     - Not covered yet (maeladdertile:oscillator, bw3_lpf:spec:atten_3meg). See also SR3.
   * - DR8
     - Standard-threshold trim gates rose to 366 kOhm at ss, -40 C, 1.62 V.
     - moderate
     - Low-threshold transmission gates sized at that crossing.
     - Row switch_ron of trim_switch (at most 21 kOhm at VCM - 30 mV and VCM + 30 mV) at
       every corner and at ss_cold, where it is worst (12.1 kOhm, trim_switch design note,
       section "Results").
   * - DR9
     - The R6-doubled catch of spec:f3db is thin, and vanishes if -3 dB is read against
       0 dB.
     - moderate
     - f3db is read relative to the measured DC gain; spec:dc_gain is the robust catch.
     - The tool's measure, response.rs: f3db_reads_against_the_dc_gain (+2.5 dB and
       -2.5 dB of gain offset). Doubled R6 gives +2.5 dB of DC gain in
       invariants.rs: table_edits_pass_through_without_the_guard. The ac bench's measure
       and the R6 fault entries are not built yet (bw3_lpf:spec:f3db,
       maeladdertile:faults).
   * - DR10
     - A Verilog-A model of the ideal response misses the extracted filter by more than
       0.2 dB at 3 fc.
     - moderate
     - The model is fitted to a tt .ac run of the sized schematic netlist.
     - Not covered yet (maeladdertile:views:veriloga).
   * - DR11
     - The excess-phase estimate ignored the first integrator's noise gain of 4.1.
     - moderate
     - The GBW target is at least 25 fc, with each integrator's noise gain in the tool's
       requirement.
     - Rows ota_gbw_int1 and ota_gbw_int3 (at least 25 MHz at every corner). The tool
       solves the filter with one-pole amplifiers, so each integrator's noise gain is in
       its minimum GBW (23.4 MHz for 0.15 dB of excess peaking, synthesis design note).
       spice.rs: minimum_gbw_agrees_with_finite_gbw_runs brackets it with ngspice runs at
       0.9 and 1.1 times that GBW.
   * - SR1
     - With every OTA output at VSS, the input pairs of integrators 2 and 3 see 0 V and
       stay off. The CMFB can only weaken the loads, so nothing pulls the first-stage
       outputs down. In the planted fault startup_pulldowns_off, whose pull-downs can never
       turn on, miller_ota fed only from its own outputs ends a supply ramp at ss_cold with
       its output common mode 495 mV below VCM (faults check of ``signoff run``). It still
       starts at the five locked corners.
     - serious
     - miller_ota has a start-up path: a detector on the sensed output common mode turns on
       two pull-downs on the first-stage outputs while that common mode is below an NMOS
       threshold.
     - Row ota_startup (supply ramp from every node at VSS, inputs fed only from the
       outputs) at every corner, and the fault entry startup_pulldowns_off, which that row
       must catch. The filter's supply-ramp bench is not built yet
       (maeladdertile:startup_bench).
   * - SR2
     - ss at -40 C and 1.62 V is inside the specified range but no locked corner. The
       input pairs have the least headroom there. An early sizing of miller_ota, run in
       ngspice at that point, left 46 mV across the CMFB tail, and its start-up failed.
     - serious
     - The project adds the corner ss_cold. The input pairs were widened.
     - Every miller_ota row at ss_cold. The filter's ac, tran and noise benches at ss_cold
       and the sizer's headroom check with the 30 mV error are not built yet
       (maeladdertile:ss_cold_filter).
   * - SR3
     - Three binary trim bits from 0.61 to 1.63 are 0.146 apart. A part with R C at 1.033
       of nominal is trimmed to +7.4% or -7.6%, and the error reaches 10.7% over the
       crossing span. Eight codes at plus or minus 5% cover a ratio of at most 2.23, and the
       span needs 2.38.
     - serious
     - Plan TRIM[3:0], with adjacent codes less than 10% apart over the whole span, and
       check the error midway between codes.
     - Not covered yet (maeladdertile:trim_bits).
   * - TR1
     - With one switch size for every bit, the 8-LSB group of the middle integrator and a
       7.6 kOhm gate give 24 ns, and fc falls by 6.1% at the trim code chosen at ss, -40 C,
       1.62 V with low passives.
     - medium
     - Switches scaled 1, 2, 4 and 8 times with their groups, so that every group has the
       R C of one unit and its switch.
     - Row switch_rc (one switch times one capacitor unit, at most 5 ns) at every corner and
       at ss_cold (2.5 ns at worst, trim_switch design note, section "Results"). The scaled groups, the tool's
       midway error with the switch included and the crossing run come with the filter
       (maeladdertile:trim_bits, maeladdertile:crossings).

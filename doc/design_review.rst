Design review findings
======================

Every finding of the plan's review has a row here with the test or run that covers it.
Where the covering part is not built yet, the row says so, and the part has its own row
in signoff/pending. Rows SR1 to SR3 come from a second review of the plan, rows TR1 to
TR4 from the review of the four-bit trim, and row TR5 from a report on the bw3_lpf
design note.

Sign-off rows are named as in signoff/bw3_lpf.toml. A row of cell miller_ota is run by
``signoff run signoff/bw3_lpf.toml`` at the five locked corners and at the project's
corner ss_cold (ss, -40 C, 1.62 V, typical R and C). Until the layout of bw3_lpf exists,
its rows are held on the schematic that the netlister writes from the unit-count table.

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
     - test_twins.py (one unit against 4kT/R). test_noise_bench.py runs the noise bench
       on the filter's resistor and capacitor arrays with ideal amplifiers and compares it
       with a numpy sum of every resistor's 4kT/R through its transfer to the output
       (73.4 uVrms against 73.2 uVrms at tt, 5% allowed). Row noise at every corner and
       ss_cold.
   * - DR3
     - ngspice drops the body's tc1 and tc2, so fc would be judged without the kit's
       temperature coefficient.
     - serious
     - A temperature twin restores tc1 and tc2 (read from the kit's model at run time) in
       every bench.
     - test_twins.py (one unit at -40 C and 85 C). The trim bench measures one unit with
       its twins and selects the code from its R C; test_trim_bench.py:
       test_corner_code_matches_hand_calculation checks the code at slow_hot and fast_cold
       against the kit's corner values. Row atten_3meg at every corner and ss_cold. The
       twin also scales the heads by the body's coefficient, 0.46% at worst on the bw3_lpf
       unit (maeladdertile:twins_head_tc).
   * - DR4
     - Half the first integrator's capacitor array moves f3db by only +4.7%, so that fault
       can never fail spec:f3db.
     - serious
     - The spec:f3db fault entry stays in as a listed miss; spec:atten_3meg and the
       extracted-value recompute catch it.
     - The faults half_c4_atten, half_c4_vs_tool and half_c4_f3db (tests/faults/half_c4.patch,
       13 of C4's 25 units a side). half_c4_atten must fail spec:atten_3meg. half_c4_f3db
       stays in as the listed miss bw3_lpf:faults:half_c4_f3db. half_c4_vs_tool cannot count
       while the committed filter misses spec:f3db_vs_tool, and is listed too. The
       extracted-value recompute is not built yet (maeladdertile:extracted_recompute).
   * - DR5
     - A fault patched upstream of the rounding guard stops the build.
     - serious
     - Faults patch the unit-count table, after the guard.
     - The tool runs its rounding guard before it writes build/bw3_lpf/units.json
       (cli.rs: rounding_guard_stops_before_the_table, units.rs: the guard_fails tests).
       invariants.rs: table_edits_pass_through_without_the_guard builds half C4 and
       doubled R6 from an edited table. The netlister reads only the committed table
       cells/bw3_lpf.units.json, and the fault entries r6_doubled_gain and r6_doubled_f3db
       patch it (faults check of ``signoff run``, bw3_lpf design note, section "Planted
       faults"). The half-capacitor entries are not built yet (maeladdertile:faults).
   * - DR6
     - The bias current is highest at rcmin_hot, so a block drawing 1.3 mA at tt breaks the
       1.5 mA row there.
     - serious
     - About 0.8 mA for the block at tt, near 0.27 mA for each OTA.
     - Row ota_idd (at most 300 uA at every corner, reference included). With gm_bias as
       the reference, row ota_idd_bias misses at rcmin_hot (421.7 uA, bw3_lpf:spec:ota_idd_bias),
       and row block_idd_estimate (three biased OTAs and gm_bias, at most 1.5 mA) holds with
       1.32 mA there (gm_bias design note, section "Supply current"). The block's idd row
       holds on the schematic at every corner, with 1.301 mA at rcmin_hot (bw3_lpf design
       note, section "Results"). On the layout it is not covered yet (bw3_lpf:spec:idd).
   * - DR7
     - The planned trim covered only the ordinary corners.
     - serious
     - The trimmed capacitance runs from about 0.61 to 1.63 of its 1 MHz value.
     - The trim bench at every corner and ss_cold: at least 28.66 dB at 3 MHz and f3db
       within 4.5% of 1 MHz on the schematic (bw3_lpf design note, section "Results"). The
       code comes from the R C of one unit of each kind until the oscillator exists
       (maeladdertile:oscillator). See also SR3.
   * - DR8
     - Standard-threshold trim gates rose to 366 kOhm at ss, -40 C, 1.62 V.
     - moderate
     - Low-threshold transmission gates sized at that crossing.
     - Row switch_ron of trim_switch (at most 21 kOhm at VCM - 30 mV and VCM + 30 mV) at
       every corner and at ss_cold, where it is worst (12.1 kOhm, trim_switch design note,
       section "Results"). The ac bench of bw3_lpf runs the switches in the filter at
       every corner and ss_cold. The crossing run of the ac bench is not made yet
       (maeladdertile:crossings).
   * - DR9
     - The R6-doubled catch of spec:f3db is thin, and vanishes if -3 dB is read against
       0 dB.
     - moderate
     - f3db is read relative to the measured DC gain; spec:dc_gain is the robust catch.
     - The tool's measure, response.rs: f3db_reads_against_the_dc_gain (+2.5 dB and
       -2.5 dB of gain offset). The ac bench's measure, test_filter_benches.py:
       test_ac_figures_match_hand_calculation[r6_doubled] (+2.46 dB of DC gain, read
       against the measured gain). The fault entries r6_doubled_gain (+2.45 dB at every
       corner) and r6_doubled_f3db (0.685 MHz at slow_hot, 2.2% below the limit) are both
       caught on the schematic (bw3_lpf design note, section "Planted faults"). The default
       code gives 0.935 MHz at tt.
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
       its output common mode 453 mV from VCM (faults check of ``signoff run``). It still
       starts at the five locked corners.
     - serious
     - miller_ota has a start-up path: a detector on the sensed output common mode turns on
       two pull-downs on the first-stage outputs while that common mode is below an NMOS
       threshold.
     - Row ota_startup (supply ramp from every node at VSS, inputs fed only from the
       outputs) at every corner, and the fault entry startup_pulldowns_off, which that row
       caught until the OTA's third pass; the third pass starts without its pull-downs, and
       the fault is a listed miss (bw3_lpf:faults:startup_pulldowns_off). The filter's own rows startup and startup_diff (every OTA output at VSS,
       a supply ramp, every inner net inside the rails) at every corner and ss_cold, on
       the schematic (at most 22.2 mV of common-mode error, at rcmin_hot).
   * - SR2
     - ss at -40 C and 1.62 V is inside the specified range but no locked corner. The
       input pairs have the least headroom there. An early sizing of miller_ota, run in
       ngspice at that point, left 46 mV across the CMFB tail, and its start-up failed.
     - serious
     - The project adds the corner ss_cold. The input pairs were widened.
     - Every miller_ota row at ss_cold. Every bench of bw3_lpf runs at ss_cold. The
       sizer's headroom check with the 30 mV error is not built yet
       (maeladdertile:ss_cold_filter).
   * - SR3
     - Three binary trim bits from 0.61 to 1.63 are 0.146 apart. A part with R C at 1.033
       of nominal is trimmed to +7.4% or -7.6%, and the error reaches 10.7% over the
       crossing span. Eight codes at plus or minus 5% cover a ratio of at most 2.23, and the
       span needs 2.38.
     - serious
     - Plan TRIM[3:0], with adjacent codes less than 10% apart over the whole span, and
       check the error midway between codes.
     - The tool's trim plan prints the covered span, the step and the worst error midway
       between codes, with the switch resistance included, and refuses an R0 whose codes
       miss the span (synthesis design note, section "Trim plan"). cli.rs:
       four_bit_plan_is_printed, span_just_above_the_highest_code,
       span_just_below_the_lowest_code; invariants.rs:
       four_bit_plan_of_bw3_lpf_covers_the_crossings (+6.01% at code 0). The sixteen codes
       measured at tt stepped as the tool predicts, within 0.36% of the step, before the
       OTA's second pass (commit 260830c). Its larger input pairs move the small codes
       most, and the step from code 0 to 1 now lies +2.73% of the step away, a listed miss
       of test_trim_codes.py: test_step_matches_prediction (maeladdertile:trim_code_steps,
       bw3_lpf design note, section "Trim codes at tt"). The trim bench holds f3db within
       4.5% of 1 MHz at every corner and ss_cold (stretch row f3db_trimmed).
   * - TR1
     - With one switch size for every bit, the 8-LSB group of the middle integrator and a
       7.6 kOhm gate give 24 ns, and fc falls by 6.1% at the trim code chosen at ss, -40 C,
       1.62 V with low passives.
     - medium
     - Switches scaled 1, 2, 4 and 8 times with their groups, so that every group has the
       R C of one unit and its switch.
     - Row switch_rc (one switch times one capacitor unit, at most 5 ns) at every corner and
       at ss_cold (2.5 ns at worst, trim_switch design note, section "Results"). The
       netlister gives every group one switch for each of its units (netlist.rs:
       one_switch_per_trim_unit_on_its_own_bit). The tool's midway error includes the switch resistance
       (invariants.rs: a_lone_switched_capacitor_leads_by_omega_r_c,
       switch_resistance_lowers_f3db_and_deepens_the_error_below). At the crossing ss,
       -40 C, 1.62 V with low passives the trim selected code 8 and f3db landed 0.47% above
       1 MHz on the schematic before the OTA's second pass (bw3_lpf design note, section
       "Crossings outside CI").
   * - TR2
     - The binding attenuation row was measured only with the oscillator, the last step.
     - medium
     - A trim bench with the filter's benches, taking its count from the corner's R C
       through the tool's map until the oscillator exists. The half-capacitor fault comes
       with the capacitor arrays.
     - benches/trim.sp selects the code through the tool's map in build/bw3_lpf/trim.json
       from the R C of one unit of each kind, and row atten_3meg holds on the schematic
       at every corner and ss_cold. test_trim_bench.py holds the map at its edges
       (test_code_moves_by_one_across_a_threshold) and the figures just past each limit.
       The half-capacitor fault is not built yet (maeladdertile:faults).
   * - TR3
     - The first specification asked for a 3-bit code, which misses only the stretch row
       of plus or minus 5%.
     - medium
     - Four bits, with the bit count kept as a parameter of the filter file.
     - cli.rs: three_bit_plan_builds and invariants.rs:
       three_bit_plan_builds_with_its_larger_error (a 3-bit plan with an LSB of two units
       builds, with +11.9% at code 0). cli.rs: trim_without_bits and trim_with_nine_bits
       (0 and 9 bits are refused). The netlister gives a 3-bit table the ports TRIM0 to
       TRIM2 (netlist.rs: three_bit_table_has_three_trim_ports).
   * - TR4
     - The span of 0.64 to 1.56 cannot be built from whole units with a fixed part of 10
       units unless the fc capacitance is near 15.7 units.
     - low
     - The tool may move R0 so that the codes cover the span after rounding, and prints
       the covered span.
     - invariants.rs: span_at_the_edges_of_what_the_codes_reach, and the two span tests of
       cli.rs above. For bw3_lpf, R0 = 27.5 units gives 15.74 units and 0.635 to 1.589.
   * - TR5
     - The notes placed the untrimmed f3db miss at the two crossings alone, and named no
       trim code for atten_3meg.
     - moderate
     - The notes say where both rows fail.
     - bw3_lpf design note, sections "Centre frequency" and "Trim bench".

Review of miller_ota
--------------------

A review of the landed miller_ota (its GDS and extracted netlist, with the resistor twins)
found three faults that no row could see. The fixes are the cell's second pass (miller_ota
design note, sections "Noise" and "Layout").

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - OR1
     - The input-referred differential noise at 10 kHz was 66, 70 and 63 nV/rtHz (tt,
       slow_hot, ss_cold) against the plan's budget of about 40 nV/rtHz. At tt, 72% of
       the output noise power at 10 kHz was 1/f noise of the input pair (80 um2 of gate per
       side) and 23% that of the first-stage loads.
     - serious
     - The pair has 224 um2 of gate per side at L = 2 um, and the loads are 2 um long.
     - Rows ota_noise_10k (at most 45 nV/rtHz) and ota_noise_100k (at most 25 nV/rtHz)
       at every corner and ss_cold, on benches/ota_noise.sp. test_ota_noise_psrr.py
       compares both figures with 4kT R of known resistors ahead of a stand-in amplifier.
       The larger gate capacitance at the virtual grounds lifts the filter's f3db above
       the tool's prediction, and the margin at rcmin_hot of the output integrator falls
       (miller_ota design note, section "Noise").
   * - OR2
     - Both input-pair rows began and ended with XM1A, and the cell had no dummy gate, so
       stress and poly-edge effects fell on one side only, and the models get no SA or SB
       to show it.
     - moderate
     - Each pair row alternates the two sides and ends on one of each, with two off
       fingers tied to VSS at each end. The rows of XM3 and XM5 end in off fingers too.
     - The drawing itself: lvs of miller_ota matches the off fingers (XMDP, XMD3, XMD5)
       with the schematic. No row measures the stress, because the models have no
       stress parameters.
   * - OR3
     - Twelve nets ran on spines at the left edge and three at the right, and every bias
       and CMFB net sat on the xp side. The extracted cell passed VDD to the first
       integrator's differential output at -80 dB at 100 kHz and VSS at -75 dB.
     - serious
     - The two halves are wired as mirror images. Every net that is not one side's has a
       spine on each side, the first-stage outputs take the innermost spines with VSS
       beside them, and overlapping tracks of a pair lie between two VSS tracks, in an
       order that alternates from channel to channel.
     - Rows ota_psrr_vdd and ota_psrr_vss (at least 90 dB at 100 kHz, extracted, no
       mismatch) at every corner and ss_cold, on benches/ota_psrr.sp.
       test_ota_noise_psrr.py compares both figures with a hand calculation of known
       couplings in the same integrator.

Review of the OTA's third pass, the slices and the top cell
-----------------------------------------------------------

A review of the plan's OTA paragraph, the slice cells, the order of work and the CI budget
found five faults (TP1 to TP5). Row TP3, the CI budget, was the first to be worked, and
rows TP1 and TP2 came with the OTA's third pass. TP4 and TP5 come with the slices and the
top cell, whose items are in signoff/pending. Row OT1 was found while the third pass was
built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TP1
     - An ideal nulling resistor that tracks 1/gm of XM5 exactly (K = 3.77, 2464 Ohm at tt)
       gives pm_unity 53.0 deg at tt, 46.4 deg at fast_cold, 49.2 deg at rcmin_hot and
       51.1 deg at ss_cold, and no K reaches 55 deg at fast_cold without pm_int1 falling
       to 35 deg. The landed cell read 49.3 deg at fast_cold, where gbw_int1 was 49.3 MHz
       against 36.2 MHz at tt: the weak-inversion pair on a fixed tail and Cc at its low
       MIM corner raise the gain-bandwidth, while the output pole follows gm of XM5 alone.
     - serious
     - The third pass holds the ratio of gain-bandwidth to output pole with more
       first-stage current and a larger Miller capacitor (46 uA and 30 um, against 32 uA
       and 26 um), the current taken from the second stage, and XM5 at L = 0.35 um; it was
       sized at fast_cold, ss_cold and rcmin_hot as well as tt (miller_ota design note,
       sections "Compensation" and "Variants").
     - ota_loop on the schematic and extracted at all six corners, with pm_unity, pm_int1
       and pm_int3 read together (rows ota_pm_unity, ota_pm_int1, ota_pm_int3 and their
       _bias twins). Extracted at ``make`` of the third pass: pm_unity 55.3 deg at
       fast_cold, pm_int1 94.2 deg, pm_int3 64.2 deg; ota_pm_unity_bias 54.1 deg at
       rcmin_hot stays in signoff/pending.
   * - TP2
     - A pfet_01v8 nulling device with its source at the first-stage output (0.44 V at ss,
       -40 C, 1.62 V, to 0.83 V at ff, -40 C, 1.98 V) stays below threshold even with its
       gate at VSS: 1.55 MOhm at tt. A PMOS replica stack needs more than 1.8 V and
       carried 0.26 uA of 14 uA at tt.
     - serious
     - The nulling devices XMZA and XMZB are nfet_01v8, with their gate one level shift
       (XML) above a replica of one XM5 finger (XMR) at 2 uA, scaled down from 22 uA. The
       level shift's current source XMLQ keeps 63 mV above saturation at ff, 85 C and
       1.62 V, and 75 mV at slow_hot.
     - Bench ota_op at every corner and at ff, 85 C and 1.62 V: rows ota_zero_headroom and
       ota_zero_headroom_ff_hot (at least 50 mV) and ota_zero_tracking and
       ota_zero_tracking_ff_hot (Rz gm5 within 15% of the schematic's tt value,
       3.73 to 4.35 read). test_ota_op.py compares the bench with the cell's own devices
       at tt. Mismatch is not held by any row (row OT1).
   * - TP3
     - The extracted miller_ota holds 287 transistors, one a finger, against 32 schematic
       lines, and its loop bench went from about 2 s to 42 s. With the three OTAs
       extracted, the filter's noise, tran and start-up benches ran 2.2, 1.55 and 1.88
       times slower at tt. CI took 40 to 54 minutes on 2 cores with the filter on its
       schematic, so the extracted block would not fit in 60 minutes.
     - serious
     - Room is made first. The rail check reads the plot that ngspice writes, the
       start-up bench bounds its step to 50 ns in place of 10 ns, the miller_ota loop
       and DC benches go straight to source stepping, the resistor twins evaluate the
       kit's values once for each unit size, and make test runs the trim-code sweep in
       eight runs that go together, runs one bench for each core in place of three at a
       time, and runs the plain vg_cm deck once. The slices' extracted
       bench times are measured before the top cell, and the top cell's issue holds
       .ci/run to 60 minutes on 2 cores.
     - The timed .ci/run of commit d68e636 below, 32 min 12 s on 2 cores against
       51 min 20 s at commit a937aae. It misses the 30 minutes set for this step (see
       below). The top cell's timed run remains (maeladdertile:top_layout).
   * - OT1
     - The second pass's res_xhigh_po nulling resistor spread about 1.8 to 1 over the res
       corners and its temperature coefficient. On the schematic of a937aae it cost about
       5 deg of unity-feedback margin at rcmin_hot (42.2 deg, against 46.9 deg with an
       ideal resistor of its tt value) and let the first integrator's loop cross 0 dB a
       second time at rcmax_cold (pm_int1 26.4 deg, against 99.6 deg ideal); the extracted
       cell met pm_int1 there only through its parasitics. Its replacement runs near
       threshold, where mismatch moves Rz gm5 from 2.87 to 6.42 at tt over 20 samples of
       the schematic, and pm_int1 falls below 55 deg in 2 of 20 samples at tt and 4 of 20
       at fast_cold.
     - serious
     - The nulling devices track 1/gm of XM5 over the corners (row TP2). The mismatch
       spread is open: for the nulling devices to sit 100 mV above threshold, XM5 would
       need about 110 mV more source-gate voltage at ff, 85 C and 1.62 V (24 mV below
       threshold there, with 13 mV of headroom to spare).
     - The rcmin_hot and rcmax_cold cases: rows ota_pm_unity and ota_pm_int1 on the
       schematic and extracted at every corner (miller_ota design note, section
       "Results"). The mismatch spread: the probe of the miller_ota design note, section
       "Compensation", outside CI, and maeladdertile:ota_zero_mismatch.

The two timed runs of row TP3 were made on a clean clone with an empty HOME, pinned to cores 0 and 1 with
``taskset -c 0,1`` while the machine's other six cores ran nothing. The phases are the
times that .ci/run and signoff print. The run of a937aae had the phase-time lines of the
new .ci/run added and nothing else changed.

.. list-table::
   :header-rows: 1

   * - Phase
     - a937aae (before)
     - d68e636 (after)
   * - make test (cargo build and test, pytest)
     - 547 s (pytest 456 s)
     - 466 s (pytest 371 s)
   * - make synth netlist layout
     - 8 s
     - 8 s
   * - drc, lvs, pex
     - 36 s, 4 s, 4 s
     - 31 s, 4 s, 4 s
   * - spec
     - 2273 s
     - 1281 s
   * - faults
     - 248 s
     - 170 s
   * - whole run
     - 3080 s (51 min 20 s)
     - 1932 s (32 min 12 s)

The figures that CI prints on the schematic are the same in both runs to every digit,
except startup_diff, which is numerical noise below 3e-8 mV in both. The start-up rows
themselves read the same to the five digits printed. The extracted miller_ota figures
moved by at most 1.3e-5 of their value, except ota_cm_error at ss_cold and the offsets
(miller_ota design note, section "Results").

The time of a run spreads widely on this machine. A run of commit d059410, whose spec and
faults benches are those of d68e636, took 41 min 13 s the same way (spec 1669 s, faults
210 s). Summed over its runs, the spec group of d68e636 spent 2549 s in the benches
(4534 s at a937aae), and the filter's benches took 2102 s of it. The filter solves 185
operating points in a run (one in each dc, tran and start-up run, two in each ac and
noise run, three in each psrr and trim run and five in the bits run), most of them by
source stepping in about 600 Newton iterations. ngspice spends most of each iteration
evaluating the devices and loading the matrix (6.1 s of 6.9 s at tt in the dc bench,
with 5125 equations), so a point costs 7 s to 10 s on one core.

The ac, psrr and trim runs and the bits run solve their first operating point twice,
once for the rail check and once inside the first analysis. Solving it once (ngspice's
``keepopinfo`` keeps the analysis's own point for the rail check) would save about
3 minutes, but it moves f3db_vs_tool at tt from 1.06589% to 1.06571% and vg_cm at tt
from -241.7 dB to -240.1 dB (the signoff deck of the ac bench at tt, run in ngspice outside signoff), because the analysis then
starts from another iterate. It is not done, since the figures that CI prints must not
move.

Random fault draw
-----------------

A random draw of ten faults on the bw3_lpf schematic (seed 20261225), five edits of the
unit-count table and five of the built top cell, each run through ``signoff run
--only spec`` with the filter's benches, was caught six times. The four survivors passed
every row then. Each is now a patch in tests/cases/draw/ that
checks/tests/test_draw_cases.py applies to a copy of the committed cells (the netlist is
made again from a patched table) and runs through the bench of the row that catches it,
at tt with the kit's typical models. The same test runs the committed filter through
both benches, and it meets the three rows. The figures below are from ``make test`` of
this revision.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Case
     - Edit
     - Row that catches it
     - Figure at tt
   * - one_switch_wrong_bit
     - XS2N3_11 driven by TRIM0 in place of TRIM3, so the N side of C5 gains its 16-unit
       group at code 7
     - f3db_vs_tool (1% allowed)
     - -13.55%
   * - r6_plus_two
     - R6 with 40 units in place of 38 in the table
     - f3db_vs_tool (1% allowed)
     - -1.32%
   * - c4_output_swapped
     - the ports OUTN and SP3 of XC1 exchanged in the top cell
     - vg_cm (-10 dB allowed)
     - +9.7 dB at 2.95 MHz
   * - c5_groups_swapped
     - the groups of 2 and 4 units of C5 exchanged in the table
     - f3db_bits_vs_tool (1% allowed)
     - +6.25% at code 2

one_switch_wrong_bit also lifts vg_cm to -11.8 dB at tt, just inside its limit, and
c4_output_swapped moves f3db by only +0.58% against the tool, so each case is caught by
one row alone.

The second calculations of the new figures are in the same tests. test_tool_rows.py
compares the ac bench's error on an ideal leapfrog of the table with the f3db of the
default code from the tool's response module (``maeladdertile f3db``), and holds the
figures of both rows just either side of their limits, with the largest error of the
bits bench taken in both orders. test_draw_cases.py runs c4_output_swapped once more
in a plain ngspice deck that prints the common mode of each integrator's virtual grounds
at the frequency the bench reported, and the two agree within 0.01 dB.

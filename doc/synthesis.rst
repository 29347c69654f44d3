Synthesis and unit counts of bw3_lpf
====================================

``maeladdertile synth filters/bw3_lpf.toml`` (the target ``make synth``) turns the
normalized Butterworth ladder (1, 2, 1 between equal terminations) into the fully
differential leapfrog of the plan, scales it for equal peak swing, rounds every resistor
and capacitor to whole units and writes the unit-count table build/bw3_lpf/units.json with
a short report beside it. The netlister and the tiler will read only that table. Every
figure in this note is from that report, as the command gives it on this commit.

Wiring
------

Every integrator is inverting. With the states a = -V1, b = -R0 I2 and c = V3 the couplings
into the first and third integrators are direct and those into the middle one are crossed,
exactly as in the plan's table. The output is c, so OUTP and OUTN are not crossed. The same
rule holds for any order: the state signs repeat as (-, -, +, +), the inputs of integrators
that simulate a shunt capacitor are direct and those that simulate a series inductor are
crossed. Where the last state carries a minus sign (orders 1, 2, 5, 6 and so on) the
output is crossed.

The input resistor is half of R0 before scaling, so that the DC gain is 0 dB and not the
0.5 of the doubly terminated ladder. In general the input's weight is divided by the
ladder's DC gain, load / (source + load).

Scaling
-------

Before scaling the three integrator outputs peak at +3.99 dB, +1.25 dB and 0 dB (ideal
amplifiers). Each state x_i is multiplied by k_i, chosen so that every output peaks at the
filter output's 0 dB. A resistor from x_j into integrator i then becomes R k_j / k_i, so
every loop product f_i t_(i-1) t_i and the overall response stay as they were. The output's
own factor is 1.

Units
-----

The resistor unit is one res_xhigh_po body of 5.73 um by 5 um. With its temperature and
noise twins, as every bench places it, it measures 1785.0 Ohm at tt and 27 C and has
4.28 fF of capacitance to substrate (the bench tests/cases/synth/res_unit.sp, run through
checks.bench). checks/tests/test_res_unit.py holds the filter file's values to that bench
within 0.5% and 10%. The capacitor unit is a 10 um by 10 um cap_mim_m3_1, 206.0 fF at tt,
which spice.rs: capacitor_unit_matches_the_kit checks against the kit on every run.

The tool models each resistor as its chain of units. Every unit is a pi section with half
of its capacitance to substrate at either end, and the parallel pair of a half unit is one
section of half the resistance with one unit's capacitance at either end. The current
into the virtual ground follows from the chain's ABCD matrix (response.rs:
input_admittances). The capacitance at the driven end is left out, because an ideal source
or an amplifier output drives it. At 1 MHz a resistor of 21.5 units lags by 0.21 degrees.

The unit is wide and short on purpose. R0 near 50 kOhm is then about 28 units, fine enough
that the ratios of the scaled design can be met. A 1.41 um wide unit of the same length
(7.4 kOhm) would give R0 only 7 units. Each resistor is a number of units in series plus,
where needed, one pair of units in parallel (half a unit). The tool tries R0 in half-unit
steps outward from the filter file's 50 kOhm, within 5%, rounds every resistor to the half
unit below and above its value, and takes the first R0 at which the trim codes cover their
span and a combination passes the rounding guard. The search tries 2^(2n+1) combinations at each R0 for n integrators, so the
filter file may have at most seven arms.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Into
     - From
     - Wiring
     - Units (per side)
     - Value
   * - R4
     - int1
     - input
     - direct
     - 22
     - 39.27 kOhm
   * - R5
     - int1
     - int1
     - direct
     - 27.5
     - 49.09 kOhm
   * - R6
     - int1
     - int2
     - direct
     - 38
     - 67.83 kOhm
   * - R7
     - int2
     - int1
     - crossed
     - 20
     - 35.70 kOhm
   * - R8
     - int2
     - int3
     - crossed
     - 32
     - 57.12 kOhm
   * - R9
     - int3
     - int2
     - direct
     - 24
     - 42.84 kOhm
   * - R10
     - int3
     - int3
     - direct
     - 27.5
     - 49.09 kOhm

R0 landed at 27.5 units (49.09 kOhm). Every other resistor is a whole number of units:
with the units' capacitance in the model, the search takes R4 and R6 to R9 at the half
unit above their values. Without that capacitance (c_farad left out of a copy of the
filter file) the same R0 takes them at the half unit below, 21.5, 37.5, 20.5, 31.5 and
23.5 units. The integrating capacitors C4, C5 and C6 are in the
ratio 1 : 2 : 1, so the LSB is one unit in the first and third integrators and two in the
middle one. Each is a fixed part of 10 LSB and four binary groups of 1, 2, 4 and 8 LSB,
switched by TRIM[3:0]. The default code is the one whose nominal is closest to the filter
file's 0.93 MHz, the nominal that DR9 asks for so that doubled R6 falls below 0.7 MHz at
slow_hot. That is code 7, with 17 units (3.50 pF) in C4 and C6, 34 units in C5, and a
nominal of 0.926 MHz (fc times 15.74/17). fc itself would need 15.74 LSB, close to the
15.7 that TR4 asks for.
The tool stops when the wanted nominal lies outside what the codes give, which catches a
wrong capacitor unit. The trim plan below is worked out on the same table.

Where the capacitor ratios of a ladder are not whole numbers (bw5 has 1 : 2.618 : 3.236 :
2.618 : 1), each integrator's capacitor is rounded to whole LSBs and its input resistors
take the ratio of the unrounded to the rounded capacitor, so that every R C stays as
designed.

Rounding guard
--------------

The guard compares the rounded filter at the default code with the unrounded design at
the same R0 and the same nominal frequency. It fails when the peaks of the integrator
outputs differ by more than 0.5 dB, or when the response moves by more than 0.05 dB
anywhere from a hundredth of the nominal to three times the nominal (121 points). The
search applies the guard to every candidate, and the tool applies it once more to the
design read back from the finished table before anything is written. A failure stops the
tool with one line and leaves the build folder as it was.

For bw3_lpf the peaks lie at +0.010, +0.050 and -0.039 dB (a spread of 0.089 dB) and the
response moves by -0.046 dB at 9.26 kHz, near the limit of 0.05 dB. The two loop products
moved by -0.49% and -1.53%, which a doubly terminated ladder largely absorbs. The response
at the default code is -0.046 dB at DC, -4.14 dB at 1 MHz and -30.7 dB at 3 MHz, with
f3db at 0.929 MHz (switches left out).

Because the guard runs before the table is written, a planted fault that edits the table
(half of C4, R6 doubled) goes through to the netlist and the layout without stopping the
build (DR5). The test ``table_edits_pass_through_without_the_guard`` builds both faults
from the table: half C4 moves f3db up by a few percent and doubled R6 raises the DC gain
by 2.5 dB.

Trim plan
---------

The filter file's trim table gives the number of bits (1 to 8), the fixed part in LSBs, the
LSB of the smallest integrator in capacitor units, the span and the on-resistance of one
unit's switch at its worst corner (switch_ohm, 12.1 kOhm at ss_cold) and at tt
(switch_ohm_typical, 3.79 kOhm), both from the switch_ron bench of trim_switch. The span of 0.650 to 1.557 is the capacitance, relative to the one that
gives fc exactly, that the lowest and the highest code must reach. It stands for the R C of
the two passive crossings with the resistor twins, 1.539 and 0.642. The R0 search takes an
R0 only when the codes, rounded to whole units, cover the span in the smallest integrator.
When no R0 in the window does, the tool stops with one line that names trim.span, the span
wanted and the closest span covered.

A group of n units is switched by n unit switches in parallel, so it is modelled as its
capacitance in series with Ron/n and every group has the time constant of one unit and its
switch (2.49 ns at 12.1 kOhm, 0.78 ns at 3.79 kOhm). The fixed part has no switch.

The oscillator sees only R C, so the code map selects codes by capacitance alone. The
threshold between two adjacent codes is the geometric mean of the R C that each code
corrects exactly. At every threshold inside the span, for both codes, and at both ends of
the span, the tool scales every filter resistor by the part's R C, leaves the switches as
they are, takes each at its worst corner and computes f3db with ideal amplifiers. The error is that f3db over the f3db of
the unrounded design (fc for bw3_lpf), less one. The TRIM section of the report and
build/bw3_lpf/trim.json hold these figures, the f3db of every code at nominal R C with the
switches at tt, with the worst switches and without them, and the R C range that selects
each code. The sweep of the sixteen codes at tt holds the first of these (bw3_lpf design
note, section "Trim codes at tt"). The trim bench will take
its code from that map.

.. list-table::
   :header-rows: 1

   * - Figure
     - bw3_lpf, 4 bits
     - Test case, 3 bits
   * - Fixed part and LSB of the smallest integrator
     - 10 units and 1 unit
     - 8 units and 2 units
   * - R0
     - 49.09 kOhm (27.5 units)
     - 58.32 kOhm (32.5 units)
   * - Units for fc in the smallest integrator
     - 15.74
     - 13.24
   * - Covered span
     - 0.635 to 1.589
     - 0.604 to 1.661
   * - Step, and largest step between adjacent codes
     - 0.0635, 10.0%
     - 0.151, 25.0%
   * - Worst error midway, worst switches included
     - +6.01% at code 0, R C 1.500
     - +11.9% at code 0, R C 1.481
   * - Largest error below fc, with and without switches
     - -3.99% and -3.78% at code 1
     - -10.9% and -10.5% at code 1
   * - Codes used within the span
     - 0 to 15
     - 0 to 6
   * - Default code and its nominal f3db with the switches at tt
     - 7, 0.926 MHz (0.920 MHz with the worst switches, 0.929 MHz without)
     - 3, 0.937 MHz (the same with the worst switches, 0.947 MHz without)

The three-bit test case keeps the earlier resistor unit (1794.6 Ohm, no capacitance to
substrate) and gives one switch value for both corners.

The worst error is 6.01% and not the 4.8% of the architecture's section "Centre frequency".
Code 1 is 10% above code 0, where that section assumed 9.6%, and code 0 gives 1.591 MHz at
nominal R C, 1.1% above its ideal 15.74/10 MHz. The same R0 without the units'
capacitance in the model gives +5.07%, with code 0 at 1.576 MHz: the whole resistor
counts that the search takes with the capacitance lift the codes far above fc, while the
guard holds the response near the nominal. On the netlist code 0 measures 1.597 MHz at tt
(bw3_lpf design note, section "Trim codes at tt").

The switches lower the f3db of every code that switches a group. At nominal R C the worst
switches take 0.33% at code 1 and about 1.0% from code 7 up, and the switches at tt
about a third of that. At the lower crossing code 15 loses 1.5%, about 1.6 times the
phase lead of its switched share (0.0094 rad). The error below fc therefore grows toward
the high codes (-3.5% at code 15, against -2.0% without switches), while the worst error
stays at code 0, which switches nothing. Code 15 is selected below R C 0.642, which holds
the lower crossing.

With three bits, a fixed part of 10 units and an LSB of 2 units, no R0 in half-unit steps
covers the span. The nearest, 50.25 kOhm, gives 0.651 to 1.561. The test case therefore has
a fixed part of 8 units and R0 near 58 kOhm, which raises the resistor noise by about 9%
against bw3_lpf.

Amplifier bandwidth
-------------------

The tool solves the filter with one-pole amplifiers, A(s) = 2 pi GBW / s, on each side's
half circuit. Each integrator's noise gain, ``|1 + sum(G) / (s C)|``, is therefore part of
the model (DR11). At fc the scaled integrators have noise gains of 3.15, 1.50 and 2.38.
The review's 4.1 is the first integrator before scaling, where its three input resistors
are R0/2, R0 and R0.

The minimum GBW is the smallest common GBW for which the rise of the largest gain above
the DC gain, less the same figure of the ideal filter, stays within 0.15 dB. 20 fc gave
0.19 dB of peaking in the review, so the limit sits below that. The result is 23.4 MHz
(23.4 fc), with excess phases of 7.7, 3.7 and 5.8 degrees at fc. The miller_ota rows ask
for at least 25 MHz.

The model has an infinite DC gain and no output resistance. The OTA's finite DC gain (at
least 60 dB) adds a gain error that this figure does not include.

Tests
-----

``make test`` runs the Rust tests with ``cargo test --release`` and the Python tests of checks/.

.. list-table::
   :header-rows: 1

   * - Test
     - What it checks
   * - invariants: worked_example_of_the_course_notes
     - equal 30 nF capacitors give R4 = R5 = R10 = 1.21 kOhm, R6 to R9 = 1.71 kOhm and
       R = 1.41 kOhm, as in the worked example of the course notes
   * - invariants: lowpass_to_bandpass_mapping_of_the_book_example
     - the synthesized blocks t1 = -1/(s + 1) and t2 = 1/(2s) map to
       T1 = -0.1 s/(s^2 + 0.1 s + 1) and T2 = s/(20 (s^2 + 1)), as in section 6.7.2 of
       the book chapter
   * - invariants: ideal_filter_matches_the_plan_probe
     - -3.01 dB at 1 MHz, -28.6 dB at 3 MHz and peaks of 4.0, 1.25 and 0 dB at R0 = 20 kOhm,
       and every loop negative
   * - invariants: scaling_equalises_peaks_and_keeps_loops_and_response
     - peaks within 0.001 dB after scaling, loop products and response unchanged
   * - invariants: unit_table_passes_its_guard_and_reads_back
     - the table passes its guard, survives JSON, and its resistors lie within half a unit
       of the unrounded values
   * - invariants: table_edits_pass_through_without_the_guard
     - half C4 and doubled R6 edited into the table give a design (DR5)
   * - invariants: default_code_is_the_one_nearest_the_wanted_nominal
     - the default code and the nominal against 1/(2 pi fc R0) counted in capacitor units
   * - invariants: ladders_whose_capacitors_are_not_whole_ratios_are_realised
     - bw4 and bw5 pass the rounding guard, and so do the 0.5 dB Chebyshev ladders of
       orders 3 and 4 without the resistor unit's capacitance
   * - invariants: chebyshev_ladders_with_the_unit_capacitance_miss_the_guard
     - listed miss (maeladdertile:chebyshev_unit_capacitance): with that capacitance the
       search finds no rounding of the two Chebyshev ladders that passes the guard
   * - invariants: noise_gains_and_loop_products_against_hand_figures
     - noise gains of sqrt(17), sqrt(2) and sqrt(5) and loop products of -w0^2/(g_i g_j)
       before scaling
   * - spice: active_filter_matches_the_passive_ladder
     - gain within 0.1 dB and phase within 0.01 rad of an ngspice run of the LC prototype
       up to 3 fc, once the 6.02 dB of the halved R4 is taken out
   * - spice: predictions_match_ngspice_on_the_scaled_netlist and
       predictions_match_ngspice_on_the_unit_table_netlist
     - the tool's gain at every integrator output within 0.05 dB (phase within 0.005 rad)
       of ngspice .ac on the ideal netlist, up to 3 fc
   * - spice: other_ladders_match_their_passive_prototypes
     - bw2, bw4, bw5, 0.5 dB Chebyshev of orders 3 and 4, and bw3 between 2 and 0.7 of
       the source resistance, scaled, with both normalisations and both DC gains: gain
       within 0.1 dB and phase within 0.01 rad of the passive ladder in ngspice. For unity
       gain the offset is read off the passive run at 100 Hz.
   * - spice: even_chebyshev_ladder_has_its_ripple
     - the fourth-order 0.5 dB Chebyshev ladder in ngspice has 0.5 dB of ripple up to fc
       and sits at its bottom at fc, which fixes the load of an even order
   * - spice: minimum_gbw_agrees_with_finite_gbw_runs
     - ngspice with one-pole amplifiers at 0.9 and 1.1 times the minimum GBW brackets the
       predicted f3db and the predicted peaking (DR11)
   * - spice: capacitor_unit_matches_the_kit
     - the capacitor unit of the filter file within 0.5% of the kit at tt
   * - test_res_unit.py: test_filter_file_has_the_measured_unit
     - the resistor unit of the filter file within 0.5%, and its capacitance to substrate
       within 10%, of the bench tests/cases/synth/res_unit.sp with the twins at tt
   * - invariants: unit_sections_give_their_pi_admittances
     - one unit and one parallel pair against 1/R + s C/2 and 2/R + s C written out in
       the test, and a lag of 0.211 degrees for 21.5 units at 1 MHz
   * - invariants: units_without_capacitance_change_no_number
     - chains with no capacitance give exactly the states of plain resistors, with ideal
       and one-pole amplifiers, with and without switches
   * - spice: unit_chains_match_ngspice
     - with thirty times the unit capacitance, which moves the response by more than
       0.5 dB, the tool's gain at every integrator output within 0.05 dB (phase within
       0.005 rad) of ngspice .ac on the chained netlist
   * - response: f3db_reads_against_the_dc_gain
     - f3db of a Butterworth response with +2.5 dB and -2.5 dB of gain is still fc (DR9)
   * - units: guard_fails_just_past_the_peak_limit_in_both_orders and
       guard_fails_just_past_the_moved_limit_in_both_senses
     - 0.51 dB of peak spread and 0.051 dB of movement fail, with the worst peak first
       and last
   * - invariants: four_bit_plan_of_bw3_lpf_covers_the_crossings
     - the covered span of 0.635 to 1.589, a step of 1/15.74, codes 10% apart, a worst
       midway error between 5.5% and 6.5% near code 0, and a code map whose thresholds
       are the geometric means of adjacent codes
   * - invariants: span_at_the_edges_of_what_the_codes_reach
     - with R0 held at 27.5 units and the earlier resistor unit, spans of 0.639 to 1.597
       and 0.650 to 1.557 are taken, and 0.638 or 1.598 stops the tool with the closest
       covered span
   * - invariants: three_bit_plan_builds_with_its_larger_error
     - the three-bit test case covers the span, with codes 25% apart and a worst midway
       error between 10% and 13% near code 0
   * - invariants: a_lone_switched_capacitor_leads_by_omega_r_c
     - one capacitor unit behind its switch leads by atan(w R C), 0.0157 rad at 1 MHz,
       and one unit of four by a quarter of that
   * - invariants: switch_resistance_lowers_f3db_and_deepens_the_error_below
     - a switch of 0 Ohm changes nothing, 12.1 kOhm lowers the f3db of every code but
       code 0, the switch at tt takes 3.79/12.1 of that loss within 5%, and code 15 at
       the lower crossing loses one to two times its phase lead
   * - spice: switched_groups_match_ngspice
     - the top code with every group behind ten times the switch resistance, within
       0.05 dB and 0.005 rad of ngspice
   * - cli: four_bit_plan_is_printed and three_bit_plan_builds
     - the TRIM section of the report and trim.json for both plans
   * - cli: one test for each bad input
     - a missing file, garbled TOML, a zero or negative element, an unknown arm type, a
       value or source that is not the named family's, more than seven arms, a missing
       limits file, the kit nokit, 0 or 9 trim bits, no lsb_units, a negative unit
       capacitance or typical switch, counts too large to
       realise, a nominal outside the trim codes, a span that the codes miss by a little
       at either end and a guard failure each give one line naming the file and the field, a non-zero
       exit and no build output

The ideal test netlists (VCVS or one-pole amplifiers, real inductors) exist only inside
these tests. No signed-off cell contains them.

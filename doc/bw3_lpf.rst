bw3_lpf
=======

bw3_lpf is a third-order Butterworth low-pass filter with fc = 1 MHz, built as a fully
differential leapfrog of three active-RC integrators. Each integrator is one miller_ota
with a resistor array in its input paths and a capacitor array with four trim groups in
its feedback paths. gm_bias gives the three OTAs their bias currents and VCM. The same
4-bit trim code drives all three capacitor arrays through trim_switch cells.

The netlist cells/bw3_lpf.spice is written by ``maeladdertile netlist`` from the
unit-count table cells/bw3_lpf.units.json alone, which ``maeladdertile synth
filters/bw3_lpf.toml`` writes after its rounding guard. Until the layout exists, every
row of bw3_lpf is held on this schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, with VSS the only substrate tie
   * - INP, INN
     - input
     - differential input, common mode VDD/2, from a low-impedance driver
   * - OUTP, OUTN
     - output
     - differential output, 1 Vpp differential full scale, 5 pF per side
   * - TRIM[3:0]
     - input
     - capacitor trim code, static CMOS levels (TRIM0 to TRIM3 in the netlist). Code 7
       is the default. The rows atten_3meg and f3db_trimmed hold only with the code that
       the tool's map selects for the part's R C at the temperature where the filter
       runs, so the code must be selected again after the temperature moves (section
       "Trim bench").

Circuit
-------

Every integrator inverts. Its OTA has INN on the virtual ground gp and INP on gn, so that
OUTP falls when gp rises, and each capacitor array connects gp to OUTP and gn to OUTN.
A sign inversion between integrators is made by crossing the two wires of a pair, so the
filter has no inverting buffer. The top plate of every MIM unit faces the virtual ground
or a switch node, and the bottom plate faces the OTA output.

The unit-count table gives each resistor as a number of res_xhigh_po units of 5.73 um by
5 um (1785.0 Ohm at tt and 27 C with their twins) in series, with one more pair in
parallel where the value ends in a half unit. R0 is 27.5 units (49.09 kOhm), so R5 and R10
end in the pair, and every other resistor is a whole number of units. The counts below
are per side.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Into
     - From
     - Wiring
     - Units
   * - R4
     - integrator 1
     - input
     - direct
     - 22
   * - R5
     - integrator 1
     - integrator 1
     - direct
     - 27.5
   * - R6
     - integrator 1
     - integrator 2
     - direct
     - 38
   * - R7
     - integrator 2
     - integrator 1
     - crossed
     - 20
   * - R8
     - integrator 2
     - integrator 3
     - crossed
     - 32
   * - R9
     - integrator 3
     - integrator 2
     - direct
     - 24
   * - R10
     - integrator 3
     - integrator 3
     - direct
     - 27.5

Each capacitor is a fixed part and four binary groups of MIM units of 10 um by 10 um
(206 fF at tt). C4 and C6 have 10 fixed units and groups of 1, 2, 4 and 8 units, and C5
twice as many of each. Every group sits between the OTA output and its own switch node,
and one trim_switch for each unit of the group connects that node to the virtual ground,
so every group has the R C of one unit and its switch. The block holds 120 trim switches
and 388 resistor units.

The resistor array of integrator k is the subcircuit bw3_lpf_rarrayk, with one pair of
ports for each input resistor, the two virtual grounds and VSS. The capacitor array is
bw3_lpf_carrayk, with the virtual grounds, the outputs, the eight switch nodes and VSS, which
only the layout's dummy ring uses. Both are written unit by unit, and the tiler draws them
from the same table (doc/rarray.rst, doc/carray.rst).

Trim
----

The trim plan is the tool's (synthesis design note, section "Trim plan"). At R0 = 27.5
units the capacitance that gives fc exactly is 15.74 units in the smallest integrator, so
the sixteen codes span 0.635 to 1.589 of it and cover both passive crossings (0.650 and
1.557). Adjacent codes are at most 10.0% apart. The worst error midway between two codes,
with 12.1 kOhm for the switch of one unit (its worst corner), is +6.01% at code 0.

The default code 7 gives 17 units and, with ideal amplifiers, a nominal f3db of 926 kHz
with the switches at tt (3.79 kOhm), 920 kHz with the worst switches and 929 kHz without.
We keep the nominal below 0.95 MHz because the R6-doubled fault must still take f3db
below 0.7 MHz at slow_hot (DR9). With the real OTAs it measures 0.935 MHz at tt
(``signoff run signoff/bw3_lpf.toml`` of this revision).

Benches
-------

Every bench is a command bench through checks/bench.py, so every res_xhigh_po instance
has its temperature and noise twins. The decks read the default code from the unit-count
table (``* trim:`` line), and drive the filter from ideal sources with 5 pF on each
output.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - benches/ac.sp
     - f3db_mhz, -3 dB against the gain at 10 Hz; dc_gain_db; f3db_tool_err_pct, f3db
       against the tool's prediction for the default code; vg_cm_db, the largest common
       mode at an integrator's virtual grounds per volt of differential output from
       10 kHz to 3 MHz, with its frequency vg_cm_hz and integrator vg_cm_int
     - f3db, f3db_crossing, f3db_mc, dc_gain; f3db_vs_tool, f3db_vs_tool_mc, vg_cm,
       vg_cm_mc (our own)
   * - benches/dc.sp
     - idd_ma, the current from VDD; vos_out_mv, the differential output with both inputs
       at VDD/2
     - idd, offset_mc
   * - benches/startup.sp
     - startup_cm_err_mv, the worst output common-mode error of the three integrators
       from 50 us to 60 us after a 10 us supply ramp from every node at VSS;
       startup_diff_mv, the differential output against its operating-point value over
       the same window
     - startup, startup_diff (our own)
   * - benches/tran.sp
     - thd_db, from a coherent FFT of the differential output (harmonics 2 to 9) at
       1 Vpp differential and 100 kHz
     - thd
   * - benches/noise.sp
     - vn_out_uvrms, the differential output noise integrated from 10 kHz to 1 MHz
     - noise
   * - benches/psrr.sp
     - psrr_100k_db, the differential gain at 100 kHz over the differential output per
       volt of VDD ripple at 100 kHz
     - psrr (20 samples)
   * - benches/trim.sp
     - atten_3meg_db, the gain at 10 Hz less the gain at 3 MHz, and f3db_trim_err_pct,
       f3db against 1 MHz, both at the code selected for the corner; trim_code and
       rc_ratio, the code and the R C that selected it
     - atten_3meg, f3db_trimmed
   * - benches/bits.sp
     - f3db_bits_tool_err_pct, the largest error against the tool's prediction at the
       codes 1, 2, 4 and 8, with its code bits_worst_code and the error of each code
     - f3db_bits_vs_tool (our own)
   * - benches/codes.sp
     - f3db_mhz_0 to f3db_mhz_15, one for each trim code
     - none; run at tt by checks/tests/test_trim_codes.py

The start-up bench solves the operating point first, then runs the transient with
``uic`` from every node at 0 V, with the inputs at half the ramping supply. Its step is
bounded to 50 ns, and its rail check fails the run when any of the filter's 1013 inner
nets (twins included) leaves the rails by more than 0.2 V, because the kit's
res_xhigh_po can settle on false solutions far outside them (miller_ota design note).

The step bound sets the bench's time. ngspice takes the bound as its step all through the
60 us, because the truncation error never asks for a shorter one, so the time per run
follows the number of steps. With a bound of 10 ns a run took about 217 s in CI (1303 s for
the six corners). ngspice alone, run on the signoff deck of tt outside signoff, spent
185 s of analysis time on it, nearly all of it in the 6000 steps of the transient. With
50 ns (1200 steps) the same deck took 45 s, and the six corners (``signoff sim``) read
the same common-mode errors as with 10 ns to the digits printed (3.9924 mV at tt, 22.672 mV at rcmin_hot). A bound of 25 ns gave the
same figures again. A bound of 200 ns let the transient settle on a false solution at
tt, with on2 and the nets around it outside the rails, 289 mV of common-mode error and
1773 mV of differential output, and the rail check stopped it. The bound of 50 ns keeps
a factor of four from that.

The short form leaves out what a 10 ns bound resolved by itself: a ringing between about
4 MHz and 20 MHz now gets fewer than five points per period from the bound, and only the
truncation-error control of ngspice would shorten the step for it. The supply ramp
(10 us), the length of the transient and the window from 50 us to 60 us are unchanged,
and so are both rows and the rail check. startup_diff_mv is numerical noise in both
forms (below 3e-8 mV).

The kit's model settles on such a false solution in small-signal benches too. A first
version of the noise bench, with one differential source between the inputs in place of
the two sources of the ac bench, found an operating point at rcmax_cold with both outputs
at -0.59 V and 45 mA from VDD, and printed 1.9 uVrms. The noise, psrr and trim benches
therefore solve the operating point with the ac bench's sources and run the same rail
check on it before their small-signal analyses, and the tran bench runs it on the
whole transient.

With the second pass of miller_ota, gmin stepping settled mismatch sample 16 of the dc
and ac benches on a false operating point, with nodes outside the rails where the kit's
res_xhigh_po body turns negative. The filter benches (ac, dc, bits, noise, psrr, tran and
trim) therefore set ``.option noopiter gminsteps=0``, so that ngspice finds the operating
point by source stepping, and the ac, dc and bits benches now run the rail check too
(``* rail check: xdut bw3_lpf vdd``), so that a false operating point stops the bench.
The bits bench checks the operating point of the default code only. The ac analysis of
each other code solves its own operating point, which no rail check reads.
checks/tests/test_operating_point.py holds sample 16's header as a fixture. With gmin
stepping the dc bench stops at the rail check, and with source stepping it finds the
powered state.

The rail check line of a deck becomes an ngspice ``write`` of the whole current plot in
ngspice's binary format, and checks/bench.py reads every inner net of the instance from
that file after the run (checks/rawfile.py) and deletes it. A net whose peak lies more
than 0.2 V above the supply's peak, or whose least value lies more than 0.2 V below
ground, or whose value is not finite, fails the run, and so do a net missing from the
plot (a failed analysis leaves no plot of the circuit to write), a missing or damaged
file and a check that did not run. The first version looked up each net by name in
ngspice's control language, which took about a millisecond a lookup and 3.9 s for the
operating point of the start-up deck at tt, timed in ngspice outside signoff. Writing and
reading the plot takes about 0.02 s for an operating point and 0.6 s for the transient
of the tran bench (48 MB).

The tran bench drives the inputs with an ideal sine of 0.25 V peak on each side, starting
from the operating point. The filter has settled after the first period, so
checks/thd.py (a ``* post:`` line of the deck, run by checks/bench.py after ngspice)
takes the two periods from 10 us to 30 us on the 10 ns grid of ngspice's ``linearize``
and reads the harmonics 2 to 9 from the bins of a rectangular-window FFT. The script
fails on a record that is not a whole number of periods, is not uniformly sampled or
holds fewer than 20 samples per period. The deck also runs ngspice's own ``fourier`` on
the last period of the same run, which the tests compare with the script. On the
schematic the period from 20 us to 30 us alone gives the same THD as the two periods
within 0.01 dB at tt and slow_hot, so the first period is enough to settle.

The noise bench integrates ``onoise_total`` over 50 points per decade. Every resistor
unit carries its noise twin, so its thermal noise is present (DR2).

The supply rejection of the balanced schematic has no limit without mismatch (242 dB
at tt), so the row psrr is held under mismatch alone, over 20 samples at tt.

Trim bench
----------

The oscillator that selects the trim code is not built yet. Until it is, the trim bench
takes the count from the corner's R C in the same run: it measures one resistor unit
(5.73 um by 5 um, with its twins, biased at VDD/2 with 10 mV across it) and one capacitor
unit (10 um by 10 um) in an ac run at 1 MHz, and divides their product by the
product of the table's unit values (1784.98 Ohm and 206.045 fF). The deck's ``* code
map:`` line gives it the tool's map from build/bw3_lpf/trim.json, the R C threshold
below each code, and the deck selects the code as the tool's TrimPlan::select does:
the count of thresholds at or above the part's R C. The bench then sets the code, solves
the operating point again and measures the filter. The row osc_ratio has no figure until
the oscillator exists (maeladdertile:oscillator in signoff/pending).

The units in the deck get their twins like the filter's, so the measured R follows the
kit's tc1 and tc2. Under mismatch the two units draw their own samples, as an oscillator
of its own units would.

The map aims the trimmed f3db at 1 MHz, while the default code aims the untrimmed one
near 0.93 MHz (section "Trim"). At tt the unit R C is the nominal, and the map selects
code 6 rather than the default code 7.

A code is right for the part's R C at one temperature only. res_xhigh_po falls as it
warms, so the unit R C that the trim bench measures with low R and C is 0.867 of tt at
fast_cold (-40 C) and 0.649 at rcmin_hot (85 C), as section "Results" gives. atten_3meg
and f3db_trimmed therefore hold only with the code that the map selects for the part's
R C at the temperature where the filter runs, and the code must be selected again after
the temperature moves. The oscillator that would do this is not built, so
in this release the user drives TRIM[3:0] and selects the code. A code selected at
-40 C and held at 85 C fails atten_3meg, and the default code 7 fails it at 85 C with
low R and C. In the table below, the rows with a held code are from copies of
benches/trim.sp with the code set in the deck, and the rows selected where the filter
runs are from benches/trim.sp itself. All were run with ``signoff sim --schematic
--samples 0`` on the design of commit a3aa80c, outside CI, on a copy of the
configuration with the crossings of the table added.

.. list-table::
   :header-rows: 1

   * - Code
     - Runs at
     - atten_3meg (dB)
     - f3db_trimmed (%)
   * - 0, selected with high R and C at -40 C (ss, 1.62 V)
     - slow_hot
     - 21.00 (fails)
     - +44.9 (fails)
   * - 8, selected with low R and C at -40 C (fast_cold)
     - rcmin_hot
     - 21.65 (fails)
     - +35.7 (fails)
   * - 8, selected with low R and C at -40 C (fast_cold)
     - ff, 85 C, 1.98 V, low R and C
     - 21.65 (fails)
     - +36.2 (fails)
   * - 7, the default
     - rcmin_hot
     - 20.19 (fails)
     - +43.9 (fails)
   * - 7, the default
     - ff, 85 C, 1.98 V, low R and C
     - 20.19 (fails)
     - +44.4 (fails)
   * - 14, selected where it runs
     - rcmin_hot
     - 28.99
     - +1.09
   * - 14, selected where it runs
     - ff, 85 C, 1.98 V, low R and C
     - 28.99
     - +1.54
   * - 0, selected where it runs
     - ss, -40 C, 1.62 V, high R and C
     - 29.20
     - +4.42

The tests of the new benches run each deck on small stand-ins whose figures are known in
closed form, with cases just either side of each row's limit, and on missing or garbled
inputs, which must fail: test_thd.py (the FFT alone), test_tran_bench.py,
test_noise_bench.py, test_psrr_bench.py and test_trim_bench.py. test_tran_bench.py also
compares the FFT with ngspice's ``fourier`` of the same run (within 1 dB; they agreed
within 0.01 dB), and test_trim_bench.py compares the selected code at slow_hot and
fast_cold with a calculation from the kit's corner values (sheet resistance,
temperature coefficients and MIM area and edge terms).

Against the tool
----------------

The rows f3db_vs_tool and f3db_bits_vs_tool compare the filter with the synthesis. The
deck's ``* tool f3db:`` line gives it the tool's f3db of every code from
build/bw3_lpf/trim.json, which ``maeladdertile synth`` makes from the filter file, with
the switch at tt and ideal amplifiers. The netlist under test is made from the committed
table, so a table or a top cell that no longer matches the synthesis shows as an error
against the prediction. The ac bench compares the default code 7, and benches/bits.sp
the four codes that set one bit alone. A swap of two trim groups of one capacitor leaves
every code that sets both bits unchanged. Code 7 sets bits 0, 1 and 2, so a swap with
bit 3 shows there, and a swap among bits 0, 1 and 2 shows at code 1 or code 2. Both rows
hold at tt, where the prediction applies, and f3db_vs_tool also under mismatch.

In the ``signoff run`` of this revision the OTAs lift f3db 0.98% above the prediction
at tt, and 0.87% to 1.31% over 19 mismatch samples, of which 9 lie outside 1% (sample 17
gives no value, section "Results"). Codes 1, 2, 4 and 8 read 1.77%, 1.58%, 1.28% and
0.89% above it. Both rows allow 1%, so f3db_vs_tool holds on the schematic by 0.02%, and
f3db_vs_tool_mc and f3db_bits_vs_tool are missed there. They stand in signoff/pending
(rows bw3_lpf:spec:f3db_vs_tool_mc/schematic and bw3_lpf:spec:f3db_bits_vs_tool/schematic)
until the tool's prediction includes the amplifiers' input capacitance
(maeladdertile:ota_input_capacitance). The third pass of miller_ota moved the figure at tt
from +1.07% to +0.98%; its input pair is the second pass's. In the ``signoff run`` of commit 260830c, before
the OTA's second pass, the same figures were +0.35% at tt, +0.22% to +0.55% under
mismatch and +0.33% to +0.44% at the single-bit codes.

The larger input pair's gate capacitance at each virtual ground lifts f3db above the
tool's ideal-amplifier prediction. Runs outside the repository with ``signoff sim
--schematic`` at tt separate it from the gain-bandwidth.

.. list-table::
   :header-rows: 1

   * - OTA in the filter
     - f3db against the tool (%)
   * - first pass (80 um2 of gate per side)
     - +0.354
   * - first pass, an ideal 1 pF from each input to the tail, or to VSS
     - +1.215
   * - first pass, a 22 um Miller capacitor instead of 26 um (higher gain-bandwidth)
     - +0.352
   * - second pass with the first pass's pair (80 um2)
     - +0.397
   * - second pass with a 160 um2 pair
     - +0.816
   * - second pass with a 192 um2 pair
     - +0.942
   * - second pass as committed (224 um2), ``signoff run`` of commit efd94ee
     - +1.066
   * - third pass as committed (the same pair), ``signoff run`` of this revision
     - +0.976

The shift follows the input capacitance, not the gain-bandwidth. It grows as the code's
capacitance falls, from +0.89% at code 8 to +1.77% at code 1 (the bits bench at tt in the
``signoff run`` of this revision).

Two more units on R6 (r6_plus_two in the design review, section "Random fault draw")
read -1.32% before the OTA's second pass (commit 260830c). With the committed filter now
at +0.98%, the case reads -0.73% (``make test`` of this revision) and no row catches it.
checks/tests/test_draw_cases.py lists it as a miss (maeladdertile:draw_r6_plus_two).

The row vg_cm reads the common mode of each integrator's virtual grounds (gp1 and gn1 to
gp3 and gn3, nets of the top cell that the layout must label) per volt of differential
output. Without mismatch the balanced schematic keeps it below -226 dB at every corner
(``signoff run`` of this revision).
Under mismatch part of the differential signal turns into common mode at the OTA
outputs, and the virtual grounds follow. In samples 1 and 14 (their decks from the
``signoff run`` of commit 260830c, run again with the virtual grounds written out) the
middle integrator's virtual grounds carry 4 mV to 5 mV per volt in the pass band. The
figure takes its largest value at the top of the window, where the differential output
is about 31 dB down, and reaches -23.7 dB over 19 samples at tt (``signoff run`` of
this revision). The limit of -10 dB leaves about 14 dB for the layout. A capacitor array
whose N side has lost its feedback capacitor reads +9.7 dB at 2.95 MHz
(c4_output_swapped, ``make test`` of commit 260830c), while its -45 dB at 100 kHz would
not stand out from the mismatch there.

checks/tests/test_tool_rows.py runs both benches on stand-ins with known figures: cases
just either side of each limit, the largest error of the bits bench and the worst
integrator each taken in both orders, a common mode that peaks at each end of the window,
and plans that are missing, garbled, for another filter or of another bit count, which
must fail. The ac bench's error on an ideal leapfrog of the table is compared there with
the tool's response module (``maeladdertile f3db``).

Results
-------

The figures below are from ``signoff run signoff/bw3_lpf.toml`` (``make``) of this
revision, on the schematic, at the five locked corners and ss_cold. f3db is held at tt,
slow_hot and fast_cold, and f3db_crossing at rcmin_hot and rcmax_cold.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
     - rcmin_hot
     - rcmax_cold
     - ss_cold
   * - f3db, f3db_crossing (MHz)
     - 0.7 to 1.3
     - 0.935
     - 0.835
     - 1.079
     - 1.439 (missed)
     - 0.603 (missed)
     - 0.790 (not held)
   * - dc_gain (dB)
     - -0.5 to 0.5
     - -0.058
     - -0.060
     - -0.056
     - -0.060
     - -0.056
     - -0.057
   * - idd (mA)
     - at most 1.5
     - 0.930
     - 0.938
     - 0.955
     - 1.301
     - 0.671
     - 0.797
   * - startup (mV)
     - at most 30
     - 1.52
     - 7.86
     - 2.56
     - 22.23
     - 2.48
     - 9.42
   * - startup_diff (mV)
     - at most 5
     - below 2e-8
     - below 2e-8
     - below 2e-8
     - below 2e-8
     - below 2e-8
     - below 2e-8
   * - thd (dB)
     - at most -60
     - -107.6
     - -103.6
     - -111.8
     - -107.1
     - -106.7
     - -107.5
   * - noise (uVrms)
     - at most 150
     - 88.8
     - 96.9
     - 76.9
     - 85.0
     - 80.8
     - 80.7
   * - trim code selected (R C against tt)
     - none
     - 6 (1.000)
     - 4 (1.116)
     - 8 (0.867)
     - 14 (0.649)
     - 0 (1.549)
     - 3 (1.177)
   * - atten_3meg (dB)
     - at least 25
     - 29.84
     - 29.52
     - 28.98
     - 28.99
     - 29.26
     - 28.66
   * - f3db_trimmed (%, stretch)
     - -5 to 5
     - -0.49
     - +2.00
     - +1.80
     - +1.09
     - +4.31
     - +4.34
   * - f3db_vs_tool (%)
     - -1 to 1
     - +0.98
     - not held
     - not held
     - not held
     - not held
     - not held
   * - f3db_bits_vs_tool (%)
     - -1 to 1
     - +1.77 (code 1, missed)
     - not held
     - not held
     - not held
     - not held
     - not held
   * - vg_cm (dB)
     - at most -10
     - -237.7
     - -236.1
     - -237.7
     - -250.9
     - -226.8
     - -233.4

Under mismatch at tt (20 samples), sample 17 gives no f3db: the ac bench's operating
point passes its rail check, but ngspice computes the ac analysis's own operating point
again and lands on a false solution with nets outside the rails, where the response has
no -3 dB point (rows f3db_mc/schematic and vg_cm_mc/schematic in signoff/pending,
maeladdertile:ac_own_operating_point). A transient of the same sample's deck from every
node at VSS starts normally. Over the other 19 samples f3db_mc lies between 0.934 MHz and
0.938 MHz, the error against the tool (f3db_vs_tool_mc) between +0.87% and +1.31% (9
samples outside the row's 1%, section "Against the tool"), and vg_cm_mc between -42.5 dB
and -23.7 dB. The differential output offset (offset_mc, no limit) is -17.3 mV to
+15.4 mV as mean and 3 sigma, and the single samples lie between -10.9 mV and +12.2 mV. The ss_cold figure of
f3db comes from the same run, because the ac bench runs at every corner for dc_gain.

The supply rejection at 100 kHz (psrr, a stretch row of at least 50 dB under mismatch)
lies between 57.2 dB and 79.4 dB over 19 samples at tt; sample 17 reads -107.5 dB on the
same false solution as the ac bench.

The trim bench selects a code at every corner that brings f3db within 4.4% of 1 MHz, and
the attenuation at 3 MHz stays 3.6 dB or more above its row. The largest errors, +4.31%
at rcmax_cold (code 0) and +4.34% at ss_cold (code 3), stay within the tool's worst error
midway between codes (+6.01%, section "Trim"). The codes are those of the ``signoff run``
of commit 260830c, but every trimmed error is 0.5% to 1.4% higher than there. The rise
is largest at the smallest codes, as at the single-bit codes in section "Against the
tool". At ss_cold the twins' temperature coefficient lifts R C to 1.177, so the trim
takes code 3 there although the corner has typical passives.

The output noise is highest at slow_hot (96.9 uVrms). With ideal amplifiers, an ideal
VCM and noiseless switches on the same resistor and capacitor arrays, the bench gives
73.4 uVrms at tt, and a numpy sum of every resistor's 4kT/R through its transfer to the
output gives 73.2 uVrms (checks/tests/test_noise_bench.py, ``make test`` of commit
260830c, with no miller_ota in the filter). The resistors are therefore about 73 uVrms
of the 88.8 uVrms at tt, and the OTAs and gm_bias about 50.0 uVrms in quadrature (the
square root of 88.8 squared less 73.4 squared). R4, the input resistor, is the largest
single term (10.3% of the power from each side).

The second pass of miller_ota has its larger input pair and longer loads to lower this
noise. The ``signoff run`` of commit 260830c, with the first pass, gave 100.2 uVrms at tt
and 108.9 uVrms at slow_hot, with about 68 uVrms from the OTAs and gm_bias at tt. Their
part was 55.0 uVrms at tt after the second pass and is 50.0 uVrms after the third, whose
larger tail lowers the loads' share, and the total has fallen by 11.4 uVrms at tt and by
12.0 uVrms at slow_hot since the first pass.

The DC gain is 0.049 dB below that of the previous table at tt (-0.009 dB, ``signoff
run`` of commit 27fea78), where R4 and R6 to R9 ended in half units. The tool's response at the default code gives -0.046 dB at DC with ideal
amplifiers (synthesis design note, section "Rounding guard"), so most of the -0.058 dB at
tt is the rounding of the resistors to whole units.

The supply current is highest at rcmin_hot, where gm_bias gives 1.43 times its tt
current. 1.301 mA stays within the specification's 1.5 mA but above our own target of
1.2 mA (row block_idd_target of the gm_bias design note).

The start-up error is highest at rcmin_hot (22.23 mV, against 0.41 mV in the ``signoff
run`` of commit 260830c). The row ota_startup_bias of miller_ota, with gm_bias and its
VCM starting too, reads 22.23 mV there on the extracted OTA in the ``signoff run`` of this
revision, and its DC bench gives 22.29 mV (row ota_cm_error_bias), so the figure is the
OTA's own common-mode error with the bias at 1.43 times its tt current. It leaves 7.8 mV
to the row.

Centre frequency
----------------

The untrimmed f3db follows the R C of the passives, which moves with the res and cap
corners and with temperature. At the three ordinary corners it stays within the window.
With low R and C at 85 C and with high R and C at -40 C it fails the row at every
transistor corner, not only at the two passive crossings rcmin_hot and rcmax_cold where
the configuration holds it (row f3db_crossing). Over tt, ss, ff, sf and fs it read
1.439 MHz to 1.444 MHz with low R and C at 85 C and 0.600 MHz to 0.603 MHz with high R
and C at -40 C, so the transistor corner moves it by at most 0.6%. These runs were the
ac bench with ``signoff sim --schematic --samples 0`` on the design of commit a3aa80c,
outside CI, on a copy of the configuration with those corners added (ss at 1.62 V, ff
at 1.98 V, tt, sf and fs at 1.8 V). The R C span of the two ends (0.642 to 1.539 of tt)
is wider than the window of 0.7 MHz to 1.3 MHz, so no default code meets both.
f3db_crossing is expected to miss, and it does.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Default code and nominal
     - rcmin_hot
     - rcmax_cold
     - Run
   * - 1
     - code 7, 0.935 MHz at tt
     - 1.439 MHz
     - 0.603 MHz
     - ``signoff run signoff/bw3_lpf.toml`` of this revision

The table before the resistor units' capacitance entered the tool (R4 and R6 to R9 in
half units, 0.937 MHz at tt) gave 1.440 MHz and 0.606 MHz with the same code (``signoff
run`` of commit 27fea78); it is the same attempt, with the same default code. A code chosen for rcmin_hot alone (1.30 MHz or
less there) would need a nominal of at most 0.85 MHz, which leaves rcmax_cold near
0.55 MHz, and the other way round. Two more recorded attempts are needed before the row
may stand at a release as out of reach. The trimmed filter is held by the rows atten_3meg
and f3db_trimmed, which come with the trim bench and hold at the code selected where the
filter runs (section "Trim bench").

Crossings outside CI
--------------------

The ac, dc, tran, noise, trim and start-up benches were run once on the schematic at
four crossings of the specification's range that are not corners of the configuration,
with ``make -j6 crossings`` on commit 260830c, before the OTA's second pass. It appends
the corners of signoff/bw3_lpf.crossings.toml to a copy of the configuration and runs
``signoff sim`` for each bench with ``--schematic --samples 0``. ss at -40 C and 1.62 V
with typical R and C is the corner ss_cold, held in CI. Every row of these benches holds
at all four, so no corner was added. The untrimmed f3db at ss, 27 C and 1.8 V with high
R and C is 1.6% above the row's lower limit. None of the four has low R and C at 85 C or
high R and C at -40 C, where the untrimmed f3db fails at every transistor corner
(section "Centre frequency"). These runs were not repeated with the OTA's second pass.

.. list-table::
   :header-rows: 1

   * - Row
     - ff, 85 C, 1.62 V
     - ss, -40 C, 1.62 V, low R C
     - ss, 27 C, 1.8 V, high R C
     - ff, 27 C, 1.8 V, low R C
   * - f3db (MHz, untrimmed)
     - 1.075
     - 1.065
     - 0.712
     - 1.251
   * - dc_gain (dB)
     - -0.071
     - -0.065
     - -0.064
     - -0.066
   * - idd (mA)
     - 1.035
     - 0.973
     - 0.814
     - 1.091
   * - thd (dB)
     - -104.4
     - -108.4
     - -107.8
     - -108.9
   * - noise (uVrms)
     - 105.4
     - 88.3
     - 101.7
     - 93.9
   * - trim code (R C against tt)
     - 8 (0.864)
     - 8 (0.867)
     - 2 (1.305)
     - 11 (0.743)
   * - atten_3meg (dB)
     - 29.21
     - 29.16
     - 29.63
     - 29.08
   * - f3db_trimmed (%)
     - +1.46
     - +0.47
     - +1.44
     - +0.97
   * - startup (mV)
     - 0.27
     - 0.32
     - 0.16
     - 0.16
   * - startup_diff (mV)
     - below 3e-8
     - below 3e-8
     - below 3e-8
     - below 3e-8

At ss, -40 C and 1.62 V with low passives (TR1) the trim selects code 8 and f3db lands
0.47% above 1 MHz. Switches of one size for every bit had moved it by -6.1% there
(design review, TR1). The layout's
crossings are run once the layout exists (maeladdertile:crossings).

Trim codes at tt
----------------

checks/tests/test_trim_codes.py runs benches/codes.sp at tt, 27 C and 1.8 V on the
committed netlist and compares every code with the tool's prediction in
build/bw3_lpf/trim.json (ideal amplifiers, the switch at tt). Its test
test_step_matches_prediction holds each step between adjacent codes within 1% of the
predicted step; the test prints this table (``make test`` of commit 260830c, before the
OTA's second pass).

.. list-table::
   :header-rows: 1

   * - Code
     - f3db (MHz)
     - Predicted (MHz)
     - Step (%)
     - Predicted step (%)
     - Difference (% of the step)
   * - 0
     - 1.59745
     - 1.59058
     - 10.277
     - 10.291
     - -0.14
   * - 1
     - 1.44858
     - 1.44216
     - 9.319
     - 9.314
     - +0.06
   * - 2
     - 1.32509
     - 1.31928
     - 8.521
     - 8.509
     - +0.14
   * - 3
     - 1.22105
     - 1.21583
     - 7.849
     - 7.833
     - +0.20
   * - 4
     - 1.13219
     - 1.12752
     - 7.277
     - 7.257
     - +0.27
   * - 5
     - 1.05539
     - 1.05123
     - 6.778
     - 6.761
     - +0.25
   * - 6
     - 0.98839
     - 0.98465
     - 6.352
     - 6.329
     - +0.35
   * - 7
     - 0.92936
     - 0.92604
     - 5.969
     - 5.949
     - +0.32
   * - 8
     - 0.87702
     - 0.87404
     - 5.630
     - 5.613
     - +0.30
   * - 9
     - 0.83028
     - 0.82759
     - 5.331
     - 5.313
     - +0.35
   * - 10
     - 0.78825
     - 0.78584
     - 5.057
     - 5.043
     - +0.28
   * - 11
     - 0.75031
     - 0.74811
     - 4.815
     - 4.800
     - +0.32
   * - 12
     - 0.71584
     - 0.71385
     - 4.594
     - 4.579
     - +0.32
   * - 13
     - 0.68440
     - 0.68259
     - 4.393
     - 4.377
     - +0.36
   * - 14
     - 0.65560
     - 0.65397
     - 4.205
     - 4.193
     - +0.29
   * - 15
     - 0.62914
     - 0.62765
     - none
     - none
     - none

Every code measures 0.24% to 0.43% above its prediction, which has ideal amplifiers, and
the steps agree within 0.36% of the predicted step.

With the second pass of miller_ota the input pairs' gate capacitance moves the small
codes most (section "Against the tool"), and the step from code 0 to code 1 is +2.73% of
the step away from the prediction (checks/tests/test_trim_codes.py on this revision).
test_step_matches_prediction therefore misses, and the test lists it as a miss
(maeladdertile:trim_code_steps).

The first sweep, on the previous table (``make test`` of commit 27fea78), missed this
test: the steps differed from the
prediction by -0.90% to +1.30% of the step. The tool then took the switch at ss_cold
(12.1 kOhm) for every code and left out the resistor units' capacitance to substrate,
4.28 fF per unit, and its unit value (1794.6 Ohm) was the kit's without the twins, where
the benches see 1785.0 Ohm. The tool now takes the switch at tt for the f3db of each code
and the worst switch for the midway error, and models each resistor as its chain of
units (synthesis design note, section "Units").

Planted faults
--------------

The fault r6_doubled.patch edits the committed unit-count table after the guard, so that
R6 has 76 units per side instead of 38. ``make netlist`` then rebuilds the schematic
that signoff simulates. Two entries use it, and the faults check of the run above caught
both.

.. list-table::
   :header-rows: 1

   * - Fault
     - Must fail
     - Caught with
   * - r6_doubled_gain
     - spec:dc_gain
     - +2.453 dB to +2.459 dB at every corner
   * - r6_doubled_f3db
     - spec:f3db
     - 0.685 MHz at slow_hot only (0.766 MHz at tt, 0.883 MHz at fast_cold)

The f3db catch is as thin as DR9 foresaw, 2.2% below the limit. dc_gain is the robust one.

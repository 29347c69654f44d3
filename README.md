# maeladdertile

maeladdertile is our sizing tool for fully differential leapfrog active-RC filters on the SKY130 1.8 V devices (nfet_01v8, pfet_01v8, res_xhigh_po, cap_mim_m3_1). It turns a doubly terminated LC ladder prototype into integrators built from two-stage Miller OTAs with CMFB, tiles the resistor and capacitor arrays, and writes the views of every cell.

The first block is bw3_lpf, a third-order Butterworth anti-alias low-pass filter with fc = 1 MHz. Its specification is the locked file signoff/bw3_lpf.limits.toml.

## Set-up on a fresh machine

```
make          # builds the unit-count table, the netlist and the layouts of bw3_lpf and signs them off
make test     # runs the project's own tests (cargo test, then pytest)
```

The tool is built with cargo, which fetches its crates from the Rust package registry on the first build. .ci/run installs what the project needs (apt and pip packages), runs `make test`, builds the unit-count table, the netlist and every layout and runs the sign-off, then prints signoff/pending.

## The tool

`maeladdertile synth filters/bw3_lpf.toml` reads the filter file (ladder prototype, fc, R0, swing, unit devices, trim plan and the path of the locked limits file) and writes build/bw3_lpf/units.json, the unit-count table, build/bw3_lpf/trim.json, the trim codes and the map from R C to code, and build/bw3_lpf/report.txt. A bad input stops it with one line that names the file and the field, and nothing is written. The design note is doc/synthesis.rst.

`maeladdertile f3db TABLE --code K --switch-ohms R` prints the -3 dB frequency of code K of the table with a unit switch of R ohms, worked out by the response module, and the bench tests use it as a second calculation of the tool's prediction.

`maeladdertile netlist cells/bw3_lpf.units.json --out build/bw3_lpf/bw3_lpf.spice` writes the whole filter as a SPICE netlist from the unit-count table alone: the top cell and the resistor and capacitor arrays of every integrator, unit by unit, with the trim groups and their switches. The table and the netlist are committed as cells/bw3_lpf.units.json and cells/bw3_lpf.spice. Both are generated files, and the sign-off checks that each equals a fresh build, so after a change to the filter file copy the two built files over the committed ones. The sign-off simulates the netlist built from the committed table, which a planted fault may edit.

`maeladdertile tile cells/bw3_lpf.units.json --out build/gds` draws the resistor and capacitor arrays of the table in gds21, one GDS each (bw3_lpf_rarray1 to 3 with the unit cell res_unit, bw3_lpf_carray1 to 3 with cap_unit), and prints each array's rows, units and dummies and the centres of every resistor's or group's two sides (`--rows` prints the rows too). `make rules` runs our own layout rule check on them (checks/layout_rules.py, KLayout's Python module). It fails when a resistor array lacks an end dummy or a dummy row or when its guard ring is not closed or not tied to VSS, and when a capacitor array's dummy ring is not closed or not tied to VSS or a group's centroid lies off the centre. The design notes are doc/rarray.rst and doc/carray.rst.

## Sign-off

The project needs the machine's `signoff` command, configured by signoff/bw3_lpf.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of what is not built or not met yet.

## What is built

| Part | Source | Output | Tests |
|---|---|---|---|
| synthesis, scaling, unit counts, trim plan | src/, filters/bw3_lpf.toml | build/bw3_lpf/units.json, trim.json | tests/*.rs, the unit tests in src/ |
| netlister | src/netlist.rs, cells/bw3_lpf.units.json | build/bw3_lpf/bw3_lpf.spice | tests/netlist.rs |
| tiler (resistor and capacitor arrays) | src/tile.rs, cells/bw3_lpf.units.json | build/gds/bw3_lpf_rarray1.gds to 3, bw3_lpf_carray1.gds to 3 | tests/tile.rs, checks/tests/test_array_layout.py |
| layout rule check, extracted-units and extracted-capacitance checks | checks/layout_rules.py, checks/rarray_units.py, checks/carray_caps.py, with checks/extracted.py (table, subcircuit and command shared by the two extracted checks) and checks/spice_text.py (SPICE statements, also read by checks/twins.py) | | checks/tests/test_layout_rules.py, test_rarray_units.py, test_carray_caps.py |

| Cell | Schematic | Layout | Benches |
|---|---|---|---|
| miller_ota | cells/miller_ota.spice | magic/miller_ota.tcl | benches/ota_loop.sp, ota_dc.sp, ota_startup.sp, ota_noise.sp, ota_psrr.sp, ota_op.sp |
| gm_bias | cells/gm_bias.spice | magic/gm_bias.tcl | benches/bias_dc.sp, bias_startup.sp, and the OTA benches again as ota_loop_bias.sp, ota_dc_bias.sp, ota_startup_bias.sp |
| trim_switch | cells/trim_switch.spice | magic/trim_switch.tcl | benches/switch_ron.sp, switch_leak.sp |
| bw3_lpf_rarray1 to 3, bw3_lpf_carray1 to 3 | cells/bw3_lpf.spice (generated) | src/tile.rs (generated GDS) | drc, lvs and pex only; our extracted-units or extracted-capacitance check and the layout rule check |
| bw3_lpf | cells/bw3_lpf.spice (generated) | not built yet | benches/ac.sp, dc.sp, startup.sp, tran.sp, noise.sp, psrr.sp, trim.sp, bits.sp; benches/codes.sp (all trim codes, run by checks/tests/test_trim_codes.py) |

The planted faults are patches in tests/faults/, each applied by the sign-off to a copy of the project. The cases in tests/cases/draw/ are the survivors of a random fault draw, each a patch that checks/tests/test_draw_cases.py applies to a copy of the cells and runs through the bench of the row that catches it.

Every bench runs through `python3 -m checks.bench DECK`. It gives each res_xhigh_po instance of the netlist under test its temperature and noise twins (checks/twins.py), because ngspice drops the body's thermal noise and temperature coefficient, and then runs ngspice. A deck line `* trim: TABLE` gives the deck the default trim code of a unit-count table as parameters, and a line `* rail check: INSTANCE CELL SUPPLY` in its control block has ngspice write the current plot to a file, from which checks/bench.py reads every inner net of that instance after the run (checks/rawfile.py). The run fails when any of them leaves the rails or is missing. The filter's benches find their operating point by source stepping (`.option noopiter gminsteps=0`), because gmin stepping can settle the filter on a false solution outside the rails, and each has a rail check. A line `* code map: PLAN` in the control block gives the deck the tool's map from a part's R C to its trim code (build/bw3_lpf/trim.json), which the trim bench uses until the oscillator exists, a line `* tool f3db: PLAN` gives it the tool's predicted -3 dB frequency of every code and the table's default code, which the ac and bits benches compare with the measured one, and a line `* post: MODULE ARGS` runs `python3 -m MODULE ARGS` in the run folder after ngspice and reads its figures too (the tran bench's FFT, checks/thd.py). The deck's own res_xhigh_po units get their twins like the netlist's.

`make -j6 crossings` runs the filter's benches once on the schematic at the crossings of signoff/bw3_lpf.crossings.toml, outside CI; its figures are in the bw3_lpf design note, section "Crossings outside CI".

## Layout of the repository

| Folder | Contents |
|---|---|
| src/ | the Rust tool, one module for each step |
| filters/ | filter files |
| cells/ | schematics (SPICE) |
| magic/ | Magic Tcl layout scripts |
| benches/ | ngspice decks of the sign-off benches |
| checks/ | our own checks in Python, with tests in checks/tests/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design notes and the review table |
| tests/ | Rust integration tests, test inputs (tests/cases/) and planted faults (tests/faults/) |

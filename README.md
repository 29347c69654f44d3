# maeladdertile

maeladdertile is our sizing tool for fully differential leapfrog active-RC filters on the SKY130 1.8 V devices (nfet_01v8, pfet_01v8, res_xhigh_po, cap_mim_m3_1). It turns a doubly terminated LC ladder prototype into integrators built from two-stage Miller OTAs with CMFB, tiles the resistor and capacitor arrays, and writes the views of every cell.

The first block is bw3_lpf, a third-order Butterworth anti-alias low-pass filter with fc = 1 MHz. Its specification is the locked file signoff/bw3_lpf.limits.toml.

## Set-up on a fresh machine

```
make          # builds the layouts of bw3_lpf and signs them off
make test     # runs the project's own tests
```

.ci/run installs what the project needs (apt and pip packages), runs `make test`, builds every layout and runs the sign-off, then prints signoff/pending.

## Sign-off

The project needs the machine's `signoff` command, configured by signoff/bw3_lpf.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of what is not built or not met yet.

## What is built

| Cell | Schematic | Layout | Benches |
|---|---|---|---|
| miller_ota | cells/miller_ota.spice | magic/miller_ota.tcl | benches/ota_loop.sp, ota_dc.sp, ota_startup.sp |
| bw3_lpf | not built yet | not built yet | not built yet |

The planted faults are patches in tests/faults/, each applied by the sign-off to a copy of the project.

Every bench runs through `python3 -m checks.bench DECK`. It gives each res_xhigh_po instance of the netlist under test its temperature and noise twins (checks/twins.py), because ngspice drops the body's thermal noise and temperature coefficient, and then runs ngspice.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | schematics (SPICE) |
| magic/ | Magic Tcl layout scripts |
| benches/ | ngspice decks of the sign-off benches |
| checks/ | our own checks in Python, with tests in checks/tests/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design notes and the review table |
| tests/ | test inputs (tests/cases/) and planted faults (tests/faults/) |

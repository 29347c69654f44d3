Capacitor arrays
================

Each integrator of bw3_lpf takes its feedback capacitors from one array, bw3_lpf_carray1 to
bw3_lpf_carray3. An array holds every cap_mim_m3_1 unit of its capacitor, both sides, the
fixed part and the four trim groups, in a common-centroid pattern inside one ring of dummy
units. ``maeladdertile tile`` draws the arrays in gds21 from the unit-count table alone, in
the same Rust module as the resistor arrays (doc/rarray.rst), and the schematics are the
netlister's subcircuits in cells/bw3_lpf.spice.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Description
   * - VGP, VGN
     - met4, top edge, left for P and right for N
     - the virtual grounds, top plates of the fixed part
   * - SP0 to SP3, SN0 to SN3
     - met4, beside VGP and VGN
     - the trim switches' nodes, top plates of each trim group
   * - OUTP, OUTN
     - met3 and met2, bottom edge
     - the integrator's outputs, every bottom plate of the side
   * - VSS
     - met4, on the dummy ring
     - both plates of every dummy

The bottom plates (met3) face the OTA's output and the top plates the virtual ground or a
switch node, as in the netlist. The netlister gives the carray subcircuits a VSS port for the
dummies; no unit of the schematic touches it.

Unit
----

cap_unit is one MIM of the table's size, 10 um by 10 um of capm, on a met3 bottom plate
0.14 um larger on every side (capm.3), with an 8 by 8 grid of via3 to a met4 plate over it,
0.5 um inside capm (capm.4 asks for 0.14 um). Magic extracts it as
``sky130_fd_pr__cap_mim_m3_1 l=10 w=10``, top plate first.

Placement
---------

The N side is the mirror image of the P side about the vertical centre line. Units go in
fours: P at (i, j) and at its point reflection about the centre, N at the mirror images of
both. Every group of two or more units therefore has its centroid on the array's centre on
each side, and a linear gradient in either axis cancels within each group. Bit 0 of C4 and
C6 is one unit a side and cannot sit on the centre. Its two units are on the centre row
beside the centre line, P on the right and N on the left, one pitch apart and symmetric
about the centre (review row LR3). The places of the upper right quarter nearest the centre
go to the smallest groups first, so the fixed part takes the outer places. The tool picks
the number of columns that gives the smallest array whose sides are within 2 to 1. The
places left over are dummies tied to VSS, like the ring.

bw3_lpf_carray1 and bw3_lpf_carray3, as ``maeladdertile tile --rows`` prints them (top row
first, D a dummy):

.. code-block:: text

   D D   D   D   D   D   D   D   D   D
   D VGN VGN VGN VGN VGP VGP VGP VGP D
   D VGN SN3 SN3 SN3 SP3 SP3 SP3 VGP D
   D SN3 SN2 SN2 SN1 SP1 SP2 SP2 SP3 D
   D D   D   D   SN0 SP0 D   D   D   D
   D SP3 SP2 SP2 SP1 SN1 SN2 SN2 SN3 D
   D VGP SP3 SP3 SP3 SN3 SN3 SN3 VGN D
   D VGP VGP VGP VGP VGN VGN VGN VGN D
   D D   D   D   D   D   D   D   D   D

bw3_lpf_carray2 holds 20 fixed units and groups of 2, 4, 8 and 16 a side, all in fours, in 10
by 10 places inside the ring, with no dummy inside.

.. list-table::
   :header-rows: 1

   * - Array
     - Places (with the ring)
     - Units
     - Dummies
     - Size, um
   * - bw3_lpf_carray1, bw3_lpf_carray3
     - 9 rows of 10
     - 50
     - 40 (6 inside)
     - 139.9 by 150.3
   * - bw3_lpf_carray2
     - 12 rows of 12
     - 100
     - 44
     - 164.9 by 219.5

The sizes are signoff's area figures, 21033 um2 and 36202 um2 (``signoff run --only
drc,lvs,pex`` at aab79a4).

Wiring
------

- Bottom plates. Each unit's met3 plate has a tab into the column gap, P units on their left
  and N units on their right, with a via2 0.24 um from capm (Magic's capm.8 asks for 0.1 um)
  to a met2 wire down the gap. The wires run to an OUTP bus on met3 and an OUTN bus on met2
  under the bottom row of the ring. The buses are the one place where the two sides differ
  in layer.
- Top plates. A met4 stub from each unit's centre reaches a met3 track in the channel above
  its row, through a via3. The tracks of the P side run to the left and those of the N side
  to the right, past the ring, to one met4 wire for each net. A P track and its N twin share
  a track where they do not overlap, so that the two are mirror images. Where they overlap
  they take neighbouring tracks, the P wire below in every other channel. Every channel is
  as tall as the fullest, so that the rows stay on one pitch and the centroids hold in um.
- Clearances. Tracks and buses stay 1.4 um from capm (Magic's rule is 1.34 um from capm to
  unrelated met3), and the column gap of 2.5 um keeps each tab 1.97 um from the neighbour's
  capm and the bottom plates 2.22 um apart (capm.2b asks for 1.2 um).
- Dummies. Each dummy's tab carries a via3 to its own top plate, which shorts its plates.
  The ring's units are joined by met4 through their centres, and each inner dummy by its own
  track to the ring. LVS drops the dummies as shorted devices.

What each part is for, and its figure
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - What it is for
     - Figure
   * - fours about the centre, N mirrored
     - each group's two sides share the array's centre, so gradients cancel
     - every group of two or more at (0.00, 0.00) pitches and bit 0 at (+0.50, 0.00) and
       (-0.50, 0.00), as ``maeladdertile tile`` prints them at aab79a4; the layout rule
       check passes on all three arrays
   * - dummy ring
     - every unit has a unit on each side, so the etch at the edge falls on dummies
     - the layout rule check
   * - mirrored wiring
     - the two sides see the same parasitics
     - the side-by-side parasitics, below

Extracted figures
-----------------

Our extracted-capacitance check (``python3 -m checks.carray_caps``) reads each array's
netlist from ``signoff extract`` and finds, for every group and side, the MIM units between
the group's net and its OUT net. All 150 units of the table sit where the table puts them
and nowhere else, and the dummies have both plates on VSS. The check also sums the wiring
capacitance that Magic extracts and prints the two sides side by side. These figures are from
``signoff extract`` at aab79a4 (``untied_substrate`` is the substrate, which signoff ties to
ground because the cell has no tap).

.. list-table::
   :header-rows: 1

   * - Pair, P | N
     - bw3_lpf_carray1 and 3, fF
     - bw3_lpf_carray2, fF
   * - VG to OUT
     - 93.85 | 93.79 (+0.07%)
     - 187.49 | 185.39 (+1.13%)
   * - OUT to substrate
     - 99.29 | 101.75 (-2.45%)
     - 195.49 | 198.60 (-1.58%)
   * - VG to substrate
     - 20.14 | 18.19 (+10.2%)
     - 39.79 | 41.45 (-4.08%)
   * - OUT to VSS (the dummies)
     - 16.69 | 13.78 (+19.1%)
     - 16.80 | 13.08 (+24.9%)
   * - bit 3 node to OUT
     - 74.37 | 76.71 (-3.10%)
     - 152.26 | 152.78 (-0.34%)

The wiring across each integrator's capacitor, VG to OUT, is 4.6% of the fixed part and
matches between the sides within 1.1%. The larger differences are on small values: OUT to the
dummies differs by about 3 fF, because the OUTP bus on met3 lies nearer the ring than the OUTN
bus on met2. Both are small next to the 2.06 pF to 4.12 pF of the fixed parts, and the filter's
benches will see them once the slices are extracted.

Checks and faults
-----------------

- signoff lists the three arrays as cells. drc, lvs and pex passed for each (``signoff run
  --only drc,lvs,pex`` at aab79a4).
- The layout rule check (``make rules``) fails when the dummy ring is not closed or not tied
  to VSS, when a group of two or more units has its centroid more than half a pitch from the
  centre in either axis, or when a one-unit group is off the centre row, more than half a pitch
  (and 10 nm) from the centre in x, or not the point reflection of its twin. Its tests are in
  checks/tests/test_layout_rules.py.
- checks/tests/test_array_layout.py runs the rule check and the extracted-capacitance check on
  the built arrays in ``make test``.
- Planted faults: carray_ring_removed draws bw3_lpf_carray2 without its ring, and ``make
  rules`` must fail. half_c4 tiles C4 with 13 of its 25 units a side. spec:atten_3meg must
  fail (23.85 dB to 24.68 dB over the corners, 25 dB needed, ``signoff sim`` of the patched
  copy at aab79a4). spec:f3db misses it as expected (0.996 MHz at tt, review row DR4), and
  spec:f3db_vs_tool reads +7.55% at tt but cannot count while the committed filter misses
  that row. Both stand in signoff/pending.

Not done yet
------------

- The slices and the top cell, which will place these arrays beside the switches and the OTA.
- cap_unit is not signed off as a cell of its own. It is checked as a part of each array.
- The two OUT buses lie on different metals.

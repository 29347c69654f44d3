Resistor arrays
===============

Each integrator of bw3_lpf takes its input resistors from one array, bw3_lpf_rarray1 to
bw3_lpf_rarray3. An array holds every unit of every input resistor of its integrator, both
sides, interleaved in rows, with a dummy unit at each end of every row, a dummy row above
and below, and a P+ guard ring around all of it. ``maeladdertile tile`` draws the arrays in
gds21 from the unit-count table alone (``make layout`` runs it on cells/bw3_lpf.units.json),
so a change of the table moves the schematic and the layout together. The schematics are
the netlister's subcircuits in cells/bw3_lpf.spice.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Description
   * - R4P, R4N, ... (two for each input resistor)
     - met2, left edge
     - the source end of the resistor's P or N side
   * - VGP, VGN
     - met2, right edge
     - the integrator's virtual grounds, where every P side and every N side ends
   * - VSS
     - met1, on the guard ring
     - substrate tie of the array and both ends of every dummy

Unit
----

res_unit is one res_xhigh_po body of the table's size, 5.73 um wide and 5 um long, drawn
with its current in y. The kit's rules set the rest.

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn
     - Rule
   * - poly head beyond the body marker (66/13)
     - 2.08 um each end, so that the head with its 0.08 um inside the body is 2.16 um
     - Magic's rule for a contacted poly resistor head (licon.1c with li.5)
   * - licon slots in each head
     - ten of 0.19 um by 2.0 um, ending at the body marker
     - licon.1b and licon.1c
   * - li, mcon and met1 over each head
     - li over the whole head, a grid of 15 by 5 mcon, met1 0.05 um inside the li
     - m1.4 and m1.5 on the mcon enclosure
   * - urpm, npc
     - 0.2 um and 0.095 um around the poly, and one rectangle over the whole array
     - urpm.2 asks for 0.84 um between urpm shapes, so the array's urpm is one piece

Magic extracts each unit as ``sky130_fd_pr__res_xhigh_po_5p73 l=5``, the size that the
table gives.

Placement
---------

A resistor of n units in series and h pairs in parallel takes n + h places in its chain, and
a pair takes one place. The tool chooses the number of rows that makes the array about as
tall as it is wide, and no more than the shortest chain has places. The chain passes from
one row to the next only from a top head to a bottom head, and it turns at every unit. So
every row after the first holds an odd number of each resistor's places, and the first row
takes whatever count is left. Each resistor's share of a row follows its even share by error
diffusion, and the row's total is kept within one place of the sum of the even shares.

Within a row the places are interleaved by their fractional position (j + 0.5)/k, where k
is the resistor's count in that row. Every place puts the P and the N unit side by side,
with their order alternating from place to place and from row to row. Every other row is
mirrored, so that ties in the order do not pull one resistor to one side. The pair of R5 and
R10 is the chain's last place, at the virtual-ground end, as in the schematic. A row shorter
than the longest is filled up with dummies at both ends, beside the end dummies.

.. list-table::
   :header-rows: 1

   * - Array
     - Rows (with the two dummy rows)
     - Places a row (with the end dummies)
     - Units
     - Dummies
     - Size, um
   * - bw3_lpf_rarray1
     - 11
     - 24
     - 178
     - 86 (20 fill a short row)
     - 166.7 by 163.2
   * - bw3_lpf_rarray2
     - 9
     - 18
     - 104
     - 58 (8)
     - 126.3 by 122.3
   * - bw3_lpf_rarray3
     - 9
     - 18
     - 106
     - 56 (6)
     - 126.3 by 122.3

The sizes include the port wires, which reach 1 um beyond the guard ring on the left and
the right (``make`` at f4ebbdc, signoff's area figure, 27212 um2 and 15446 um2).
``maeladdertile tile --rows`` prints the rows.

Wiring
------

Between two rows runs a channel of met2 tracks at a pitch of 0.6 um. Each head that is
wired reaches its track with a met1 stub and one via. Stubs of the row below sit 1.2 um
from the left edge of their unit and stubs of the row above 1.2 um from its right edge, so
the two never meet. The tracks are assigned by the left-edge rule, one channel at a time,
and the channel is as tall as its tracks need. The input ports run on their own tracks to
the left edge, past the guard ring, and VGP and VGN run along the top channel to the right
edge.

Dummies and guard ring
----------------------

Both heads of every dummy are strapped on met1 to the guard ring: the end dummies and the
fill of each row by short straps, and the dummy rows by one strap along each row of heads.
LVS drops them as shorted devices. The guard ring is P+ tap, 0.6 um wide, 1.5 um from the
nearest poly (poly.9 asks for 0.48 um), with licon, li, mcon and met1 along it.

What each part is for, and its figure
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - What it is for
     - Figure
   * - interleaved places
     - the two sides of a resistor see the same gradient
     - centres of the P and N units, below
   * - dummies and dummy rows
     - every unit of a resistor has a unit on each side, so the etch at the array's edge
       falls on dummies
     - the layout rule check passes on all three arrays (``make rules``)
   * - guard ring
     - ties the substrate under the bodies to VSS
     - the layout rule check, and every unit's third terminal on VSS in the extracted
       netlist (the extracted-units check)
   * - chains and channels
     - the resistors of the table and nothing else
     - the extracted-units check, and LVS

Centres of each resistor's P and N units, as ``maeladdertile tile`` prints them at f4ebbdc:

.. list-table::
   :header-rows: 1

   * - Resistor
     - P and N centres apart, um
   * - R4, R5, R6 (bw3_lpf_rarray1)
     - 1.22, 1.16, 0.35
   * - R7, R8 (bw3_lpf_rarray2)
     - 1.35, 0.84
   * - R9, R10 (bw3_lpf_rarray3)
     - 1.68, 2.09

A linear gradient of 1% per 100 um in the sheet resistance therefore moves the two sides of
a resistor apart by at most 0.021%. The random mismatch of one unit is 0.87%, or 0.19% for the
22 units of R4, so the gradient is not what limits the sides' match. The centres of the
different resistors of one array lie further apart: 2.9 um in bw3_lpf_rarray1, 9.2 um in
bw3_lpf_rarray2 and 6.3 um in bw3_lpf_rarray3 (the same run). R7 sits 6 um low, because the
first row takes its larger count. The same gradient then moves the ratio R7/R8 by 0.09%,
which shifts the filter's response far less than the 1% of the f3db_vs_tool row.

Checks
------

- signoff lists the three arrays as cells. drc, lvs and pex passed for each (``make`` at
  f4ebbdc). LVS merges the series units and does not compare resistor bodies.
- Our extracted-units check (``python3 -m checks.rarray_units``) reads each array's
  netlist from ``signoff extract`` and finds, for every input resistor, one network from RxP
  to VGP and one from RxN to VGN. It counts the units and solves the network for its
  resistance in units, and checks every unit's model, width, length and substrate terminal
  against the table. Its tests are in checks/tests/test_rarray_units.py, and
  checks/tests/test_array_layout.py runs it on the built arrays in ``make test``.
- Our layout rule check (``python3 -m checks.layout_rules``, ``make rules``) reads each GDS
  with KLayout's Python module. It fails when the guard ring is not closed around every unit,
  when the ring's net is not labelled VSS, when a row lacks a dummy at either end, or when
  the bottom or top row holds a unit that is not a dummy. A dummy is a unit whose two heads
  are both on the ring's net. Its tests are in checks/tests/test_layout_rules.py.
- Two planted faults guard the arrays. rarray_ring_removed draws bw3_lpf_rarray2 without
  its guard ring, and ``make rules`` must fail. rarray_unit_spacing places one unit of each
  array 0.1 um from its neighbour, and drc must fail.

Not done yet
------------

- The slices and the top cell, which will place these arrays (the capacitor arrays are in doc/carray.rst).
- res_unit is not signed off as a cell of its own. It is checked as a part of each array.
- The rule that every row after the first holds an odd count of each resistor costs short
  rows, which are filled with dummies (20 of the 86 in bw3_lpf_rarray1).

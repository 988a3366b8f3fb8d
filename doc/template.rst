The amber_a8t template
======================

Every row cell of the library is drawn on one template. This document fixes its numbers and gives
the rule of the kit's rule file that each one rests on. The numbers began as the plan's proposal.
Their proof is the kit's DRC on every cell and on every abutment, which the ``drc`` and ``abutment``
checks of ``signoff run signoff/amber.toml`` run on each landing. ``amber-arbiter template`` prints the
derived numbers from the rule file that the kit under ``$PDK_ROOT`` holds.

Site and rows
-------------

The site is ``amber_a8t``, 0.48 um wide and 3.36 um high, ``CLASS CORE`` and ``SYMMETRY Y``. A row
holds eight Metal1 tracks of 0.42 um. Cell widths are whole sites. Rows are flipped in turn, so
that two rows share each rail and each NWell. Every cell carries its outline, from the origin to its
width and the row's height, as one box on the kit's boundary layer (189/4).

.. list-table::
   :header-rows: 1

   * - item
     - value
     - rests on
   * - VSS rail
     - Metal1, y = -0.15 to 0.15 um
     - M1.b, M1.e
   * - VDD rail
     - Metal1, y = 3.21 to 3.51 um
     - M1.b, M1.e
   * - free Metal1
     - y = 0.33 to 3.03 um
     - rail edge and M1.b (0.18 um)
   * - pin tracks
     - Metal1 tracks 2 to 6, y = 0.84 to 2.52 um
     - V1.a, V1.c, V1.c1, M1.b
   * - Metal2 tracks
     - x = 0.24 + 0.48 k um, through the site centres
     - plan
   * - n device band
     - active from y = 0.30 um, at most 0.66 um wide
     - plan
   * - p device band
     - active up to y = 3.06 um, at most 1.00 um wide
     - plan
   * - NWell
     - y = 1.62 to 3.37 um, 0.135 um past each side
     - NW.c, NW.d, NW.a, NW.e
   * - pSD band
     - y = 1.62 to 3.36 um, the cell's width, in every cell but the tap
     - pSD.i, pSD.j, pSD.b
   * - device active
     - at least 0.18 um from a cell side
     - pSD.c, pSD.d, Act.b
   * - gates
     - at least 0.30 um from a cell side
     - pSD.i, pSD.j
   * - tap
     - two sites, taps at most 38.08 um apart
     - LU.a, LU.b
   * - tap pSD
     - y = 0.27 to 0.63 um over the p tie, and y = 3.05 to 3.36 um along the upper edge, the tap's width
     - pSD.a, pSD.b, pSD.c1, pSD.d1

Rails
-----

The rails are 0.30 um wide and centred on the cell's lower and upper edge. A Metal1 line that is
wider than 0.30 um needs M1.e, 0.22 um, to any line beside it over more than 1.0 um, where M1.b
asks only 0.18 um. The kit's deck finds wide lines by shrinking Metal1 by half of 0.30 um, so a
0.30 um rail is not wide, and the design review's finding R10 showed a 0.32 um rail failing next to
a long wire on track 1. A rail of 0.30 um carries 0.30 mA at 1 mA/um between straps. No Metal1 of a
cell other than the rails and the wires that join them may come below y = 0.33 um or above
y = 3.03 um. No other Metal1 line in a cell is wider than 0.30 um.

Pin tracks
----------

Metal1 and Metal3 tracks run horizontally at y = 0.42 j from the row's lower edge. A Via1 landing
on Metal1 is the 0.19 um cut with 0.01 um on two sides (V1.c) and 0.05 um on the other two (V1.c1),
so 0.21 um by 0.29 um. On track 1 or track 7 such a landing comes within M1.b of the rail, so pins
use tracks 2 to 6. Metal2 and Metal4 tracks run vertically through the middle of each site, at
x = 0.24 + 0.48 k, so that no access via sits on a cell boundary. Each signal pin has a Metal1 bar
on a Metal2 track that holds a landing on at least two pin tracks.

Devices
-------

Transistors are ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with one finger and l = 0.13 um. The n active
starts at y = 0.30 um and the p active ends at y = 3.06 um. Between the two bands lies the gate
band, which holds the gate contacts. Contacts keep Cnt.e (0.14 um) from active there, and the poly
pads keep Gat.d (0.07 um). Gates end Gat.c (0.18 um) past the active, at y = 0.12 um and 3.24 um,
so gates of flipped neighbours lie 0.24 um apart, more than Gat.b. A drain contact column starts at
y = 0.38 um or ends at y = 2.98 um at most, so that its Metal1 endcap (M1.c1) keeps M1.b from the
rail.

Device active keeps 0.18 um from the cell's sides. A tap has no pSD over its p band, so a
neighbour's p active needs pSD.c (0.18 um) inside its own pSD, and the tap's p tie carries pSD to
its sides, so a neighbour's n active needs pSD.d (0.18 um) from it. Gates keep 0.30 um from the
sides for pSD.i, since the pSD band ends at the cell's side, and for pSD.j against the tap's pSD.

Wells and implants
------------------

The NWell runs from y = 1.62 um to 3.37 um, which is the p active's top plus NW.c (0.31 um). Its
lower edge lies 0.66 um above the highest n active, more than NW.d. The well of the flipped row
above overlaps it, so the two rows form one well. It reaches 0.135 um past each side: a one-site
cell then meets NW.a (0.62 um), and the tap's n tie, 0.105 um from the tap's side, is enclosed by
NW.e (0.24 um).

The pSD band covers the p band from y = 1.62 um to the row's upper edge. It encloses each p gate
by pSD.i (0.30 um) at the top, where it meets the flipped row's band, and it lies 0.66 um from the
nearest n gate, more than pSD.j (0.30 um). fill1 has no device but still carries the band, so that
the band runs on along a row. The tap carries no band over its p band, only a strip along its upper
edge, which the section on taps explains.

Taps
----

Cells are tapless: no cell but ``tap`` ties a well. ``tap`` is two sites wide. Its n tie lies in
the p band, in NWell and without pSD, and its p tie lies in the n band, under pSD that spans the
tap. Each tie has a row of contacts joined to its rail by Metal1.

The tap also carries a pSD strip of pSD.a (0.31 um) along its upper edge, across its whole width,
and its n tie ends pSD.d1 (0.03 um) below that strip, at y = 3.02 um. Without the strip, two taps
in flipped rows that are offset by exactly their own width, as a staggered tap placement puts
them, leave two pSD holes that meet only at a corner on the shared VDD rail, which breaks pSD.a and
pSD.b. With the strip, the pSD of the two rows stays joined along an edge above each tap, and the
holes lie 0.62 um apart. Taps may therefore be placed in aligned columns or staggered, and no
placement rule beyond the tap distance is needed. The ties stay inside the cell
because a flipped neighbour's pSD reaches the row's edge, where an n tie across the rail would
break pSD.d1, and its n gates lie near the edge, where a p tie's pSD across the rail would break
pSD.j. Taps side by side share their pSD.

LU.a and LU.b allow 20 um from any active to a tie of its well. A tap serves the cells on both of
its sides, so taps stand at most 2 x 20 um less the tap's width and one site on each side apart,
which is 38.08 um. ``amber-arbiter template`` derives this figure from the rule file. The routed
block places its taps by the same figure, with a tap at each end of every row, and the kit's
latch-up rules LU.a and LU.b find no violation in it (see the block document). The harness test
``test_block_taps.py`` checks that the figure in ``flow/platform/tapcell.tcl`` and in this document
is the one the tool derives, and that no two taps of a row in the routed block lie further apart.

Staggered taps
~~~~~~~~~~~~~~

``scripts/tap_stagger.py`` places the drawn cells in four rows of 32 sites, flipped in turn so that
rows share their rails, with two taps in each row. It writes one arrangement with the taps in
aligned columns and one in which each row's taps are offset by the tap's width from those of the row
below, one tap to the right and the other to the left, so that the corner on each shared VDD rail is
drawn four times. Each arrangement was checked with the kit's DRC runner, leaving out the density
deck, whose limits are meant for a whole chip:

.. code-block:: sh

   build/venv/bin/python scripts/tap_stagger.py --cells build/gds --out /tmp/tapstudy/new
   build/venv/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path /tmp/tapstudy/new/staggered.gds --topcell tap_staggered \
       --run_dir /tmp/tapstudy/drc-new-staggered --no_density

The tap as drawn before the upper strip (commit 4443a86, given to the script with ``--tap``) breaks
pSD.a and pSD.b of the kit's maximal rule deck at every corner, at x = 2.88 um and 11.52 um on the
VDD rail at y = 3.36 um and at x = 4.80 um and 9.60 um on the one at y = 10.08 um.

.. list-table::
   :header-rows: 1

   * - arrangement
     - tap
     - DRC result
   * - staggered
     - with the upper strip
     - clean
   * - aligned
     - with the upper strip
     - clean
   * - staggered
     - without the upper strip
     - pSD.a 8, pSD.b 8, two of each at each corner
   * - aligned
     - without the upper strip
     - clean

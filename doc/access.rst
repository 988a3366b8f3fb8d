Pin access
==========

A router reaches a Metal1 pin of a row cell from Metal2 through a Via1. ``amber-arbiter access``
counts, for each pin, the places where it can do so on the template's tracks, and the
specification row ``pin_access`` asks for at least two on every signal pin. The count reads the
cell's LEF, which is what a router sees, and which the ``lef`` check of
``signoff run signoff/amber.toml`` holds true to the layout.

Access points
-------------

A candidate lies where a Metal2 track, x = 0.24 + 0.48 k um, crosses a pin track, Metal1 tracks 2
to 6 at y = 0.84 to 2.52 um. Only Metal2 tracks whose centre lies inside the cell are taken. A
candidate is an access point of a pin when all of the following hold.

* A Via1 cut centred on it, with its Metal1 landing, lies inside the pin's Metal1. The landing
  encloses the cut by V1.c on two opposite sides and by V1.c1 on the other two, and it may lie
  upright or flat.
* A Metal2 stub of the track's width, centred on the cut and long enough for M2.d, keeps M2.b
  from every Metal2 shape of the cell, those of pins included.
* The cut keeps V1.b from every Via1 shape of the cell.

Spacing is measured corner to corner, as the kit's deck measures it, and shapes that touch never
clear. No cell drawn today has Via1 or Metal2, so the last two conditions only bite in the test
cases, which exercise both. Power and ground pins are listed with their count but not judged.

The numbers come from the kit's rule file through the rule table, by the deck's rule names. The
file has no ``M2_`` keys, since Metal2 to Metal5 share the ``Mn_`` keys (finding R8 of the design
review), so M2.a reads ``Mn_a``, for example.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - rests on
   * - Via1 cut
     - 0.19 um square
     - V1.a
   * - Metal1 landing
     - 0.21 um by 0.29 um, upright or flat
     - V1.c (0.01 um), V1.c1 (0.05 um)
   * - stub width
     - 0.20 um, the Metal2 track width
     - M2.a
   * - stub side enclosure of the cut
     - 0.005 um
     - M2.c
   * - stub length
     - 0.72 um, each half rounded up to the 5 nm grid
     - M2.d (0.144 um2)
   * - stub to other Metal2
     - at least 0.21 um
     - M2.b
   * - cut to other Via1
     - at least 0.22 um
     - V1.b
   * - access points of a signal pin
     - at least 2
     - specification row ``pin_access``

The stub's endcap over the cut is 0.265 um, far more than the 0.05 um that M2.c1 of the kit's
maximal deck asks for. The rule file has no key for M2.c1, so the tool does not read it. A rule
file in which M2.a cannot enclose V1.a by M2.c on both sides stops the count with an error.

The command
-----------

.. code-block:: sh

   build/bin/amber-arbiter access [--figures] [--lef DIR] [--cells DIR] [CELL...]
   build/bin/amber-arbiter access [--figures] [--lef DIR] --netlist FILE

The tool reads ``DIR/CELL.lef`` (by default ``build/lef``) for each cell named, or for every cell of
the recipe list when none is named. It prints one line a pin, the cell, the pin, the number of
access points and their coordinates in um, as in ``inv_x1 A 2 0.240,1.260 0.240,1.680``.

Before it counts, the tool holds the macro's pins to the cell's ports, so that a pin lost from the
LEF cannot pass unseen. The ports come from the cell's schematic ``CELL.spice`` in the folder of
``--cells`` (by default ``cells``, as for ``draw``) when cells are named or none is given, and from
the cell's ``.subckt`` line in the netlist when ``--netlist`` is given. The two options exclude each other. The
LEF must have one pin for each port and no other, VDD must be ``USE POWER``, VSS ``USE GROUND`` and
every other port ``USE SIGNAL``. Otherwise the tool stops with a message that names the cell, the
pins and both files.

With ``--figures`` it prints a comment line naming each signal pin and then ``points = N``, the form
that signoff reads from a bench. The ``access`` bench in ``signoff/amber.toml`` runs it with
``--netlist "$SIGNOFF_NETLIST"``, which takes the cells from the subcircuits of the netlist that
signoff hands to the bench. signoff requires a command bench to read that netlist, so the figures
belong to the cells that the bench names. The bench has ``no_corners``, since no corner changes the
LEF geometry.

.. list-table::
   :header-rows: 1

   * - case
     - plain
     - ``--figures``
   * - every signal pin has two points or more
     - exit 0
     - exit 0
   * - a signal pin has fewer than two
     - exit 1, each such pin named on standard error
     - exit 0, the low figure printed for ``pin_access`` to judge
   * - a LEF file is missing or garbled, or a cell has no macro
     - exit 1 with the file and line
     - exit 1 with the file and line
   * - a pin is missing from the LEF, is not a port of the cell, or has another use
     - exit 1, the pins and both files named
     - exit 1, the pins and both files named
   * - the schematic or netlist is missing or garbled
     - exit 1 with the file and line
     - exit 1 with the file and line
   * - the macro is not one row of the template tall, or names another site
     - exit 1, both heights and sites named
     - exit 1, both heights and sites named

The LEF reader in ``src/lef/lef_reader.cpp`` reads what our writer emits and the kit's cell LEF:
the header, ``UNITS``, ``PROPERTYDEFINITIONS``, ``SITE``, and macros with ``SIZE``, ``SITE``,
``PROPERTY``, pins (``DIRECTION``, ``USE``, ``SHAPE``, ``NETEXPR``, the kit's antenna statements,
``PORT`` with ``LAYER`` and ``RECT``) and ``OBS``. Each statement must stand on one line with its
closing ``;``. An unknown statement, a bad or off-grid number, or a missing ``END`` is an error that
names the file and line, and the statement where it is unknown.

The kit's cells are read but not counted. They stand on the kit's ``CoreSite``, 3.78 um tall, and
their pins follow the kit's tracks, not the pin tracks of our 3.36 um rows, so a count on the
template's tracks would not describe them. A macro whose height is not the template's row height, or
whose ``SITE`` is not ``amber_a8t``, stops the tool with a message that names both heights and
sites. The test
case ``access_kit_form`` carries the kit's statements on our template and is counted.

Counts of the drawn cells
-------------------------

``build/bin/amber-arbiter access --lef lef`` on the committed LEF printed the following, and the
same for ``build/lef`` after ``make cells``. The VDD and VSS pins of every cell have no point on a
pin track and are left out of the table. tap and fill1 have no signal pin.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - points
     - coordinates (um)
   * - inv_x1
     - A
     - 2
     - 0.240,1.260 0.240,1.680
   * - inv_x1
     - Y
     - 5
     - 1.200,0.840 1.200,1.260 1.200,1.680 1.200,2.100 1.200,2.520
   * - nand2_x1
     - A
     - 2
     - 0.240,1.260 0.240,1.680
   * - nand2_x1
     - B
     - 2
     - 1.200,1.260 1.200,1.680
   * - nand2_x1
     - Y
     - 4
     - 0.720,0.840 0.720,1.260 0.720,1.680 0.720,2.100
   * - buf_x2
     - A
     - 2
     - 0.240,1.260 0.240,1.680
   * - buf_x2
     - X
     - 4
     - 1.680,0.840 1.680,1.260 1.680,1.680 1.680,2.100
   * - tiehi
     - L_HI
     - 3
     - 1.200,1.680 1.200,2.100 1.200,2.520
   * - tielo
     - L_LO
     - 3
     - 1.200,0.840 1.200,1.260 1.200,1.680
   * - mutex2_fc
     - R0
     - 2
     - 3.120,0.840 3.120,1.260
   * - mutex2_fc
     - R1
     - 2
     - 4.560,0.840 4.560,1.260
   * - mutex2_fc
     - G0
     - 5
     - 7.440,0.840 7.440,1.260 7.440,1.680 7.440,2.100 7.440,2.520
   * - mutex2_fc
     - G1
     - 5
     - 0.240,0.840 0.240,1.260 0.240,1.680 0.240,2.100 0.240,2.520

inv_x1 Y, mutex2_fc G0 and G1 take all five pin tracks of the one Metal2 track that meets each,
which is the most that a single track offers. The landings of the inputs meet the ends of their
bars exactly, so an input bar that lost 5 nm at either end would keep only one point. The test case
``access_one_point`` is such a bar.

A planted fault shows that the row can fail. ``tests/faults/mutex2_fc_pin_off_track.patch`` moves
mutex2_fc's request bars 0.10 um off their Metal2 track, and the ``faults`` check of
``signoff run signoff/amber.toml`` applies it to a copy of the project, redraws the cells there and
requires ``pin_access`` to fail. R0 and R1 then have no access point. In the same way
``tests/faults/dft_pin_off_track.patch`` moves mutex2_dft's R0 bar alone 0.10 um off its track, and
R0 then keeps one access point, where its tab crosses the track.

Against OpenROAD's pin access
-----------------------------

OpenROAD's detailed router finds its own access points before it routes, and the log of the routed
block gives only their totals over all pins. ``flow/access/pin_access.tcl`` asks the router for the
points of one pin at a time. It reads the technology and cell LEF that ``make platform`` puts in
``build/block/platform``, places one instance of the cell in N orientation at the origin of a row of
``amber_a8t`` sites, makes the platform's tracks, sets the routing layers to Metal2 to Metal5 as the
block flow does, and runs ``pin_access``. Only the pin asked for has a net, since the router passes
over pins without one. The script reads the points that the router stored back from the database and
prints them as ``amber-arbiter access`` does.

.. code-block:: sh

   AMBER_PLATFORM=build/block/platform ACCESS_CELL=mutex2_fc ACCESS_PIN=R0 ACCESS_VIA_IN_PIN=1 \
       openroad -no_init -no_splash -exit flow/access/pin_access.tcl

The router generates candidates kind by kind, first the crossings of a Metal2 track with a Metal1
track, then half-track, centred and enclosure-aligned points, and it stops after the first kind that
leaves the pin with the number that ``-min_access_points`` asks for. The script asks for one, so a pin
that has a crossing gets crossings only. The router takes every Metal1 track that crosses the pin, not
only tracks 2 to 6, but no pin of mutex2_fc reaches another. A crossing counts when one of the kit's
Via1 definitions that the router tries there, with a short Metal2 wire leaving it, lies inside the
cell and passes the router's own rule checks against the cell's shapes, minimum area left out. The
count printed is the router's ``#stdCellValidViaAp``, which must equal the number of points listed,
with ``#stdCellPinCnt`` at 1.

By default the Via1's Metal1 may overhang the pin, since the router draws that metal as part of its
route, and the block flow keeps the default. With ``ACCESS_VIA_IN_PIN=1`` the script passes
``-via_in_pin_bottom_layer Metal1 -via_in_pin_top_layer Metal1``, and the router then rejects such a
via, as our landing rule does. Within 0.48 um of the cell's left or right side, three Metal1 widths,
the router measures the overhang only across the track, however. On the test case
``access_one_point`` it keeps 0.240,1.680, where the upright landing overhangs the bar's end by 5 nm
and ours has no point. The same bar in the middle of a cell five sites wide,
``access_one_point_inner``, keeps the one point that ours keeps.

The counts for mutex2_fc follow. With via in pin the router finds the same points as our tool, those
listed under the counts of the drawn cells above. With the block flow's setting it also takes one
point on the horizontal arm of each request bar. The arm is 0.16 um tall and either landing at least
0.21 um, so the Via1's Metal1 overhangs it above and below.

.. list-table::
   :header-rows: 1

   * - pin
     - ``amber-arbiter access``
     - OpenROAD, via in pin
     - OpenROAD, flow setting
     - points found by the flow setting only (um)
   * - R0
     - 2
     - 2
     - 3
     - 2.640,1.260
   * - R1
     - 2
     - 2
     - 3
     - 5.040,1.260
   * - G0
     - 5
     - 5
     - 5
     - none
   * - G1
     - 5
     - 5
     - 5
     - none

The figures come from the command above, run for each pin in both settings with OpenROAD 26Q2 on the
LEF that ``make platform`` built from commit 8925507, and from ``build/bin/amber-arbiter access
mutex2_fc`` on the same build. ``tests/harness/test_access_openroad.py`` repeats both. It requires
equal points with via in pin, and with the flow setting it requires our points to be among the
router's and every further point to lie on both tracks where the pin's Metal1 is less tall than a
landing. It also holds the two ``access_one_point`` cases to the behaviour above, and it fails when
``openroad`` is missing, when the script fails or prints no line for the pin, and when a count is
missing or disagrees with the points listed.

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

   build/bin/amber-arbiter access [--lef DIR] [CELL...]
   build/bin/amber-arbiter access --figures [--lef DIR] [--netlist FILE | CELL...]

The tool reads ``DIR/CELL.lef`` (by default ``build/lef``) for each cell named, or for every cell of
the recipe list when none is named. It prints one line a pin, the cell, the pin, the number of
access points and their coordinates in um, as in ``inv_x1 A 2 0.240,1.260 0.240,1.680``.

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

The LEF reader in ``src/lef/lef_reader.cpp`` reads what our writer emits: the header, ``UNITS``,
and macros with ``SIZE``, pins (``DIRECTION``, ``USE``, ``SHAPE``, ``PORT`` with ``LAYER`` and
``RECT``) and ``OBS``. Each statement must stand on one line with its closing ``;``. An unknown
statement, a bad or off-grid number, or a missing ``END`` is an error that names the file and line.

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
requires ``pin_access`` to fail. R0 and R1 then have no access point.

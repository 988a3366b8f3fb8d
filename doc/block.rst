The routed block arbiter_bank
=============================

A cell library is only worth what routes. ``arbiter_bank`` is a small block of the kind that our
users build: eight two-way MUTEX channels with their request buffers, a test-mode decode and a
constant identification word. OpenROAD-flow-scripts places and routes it on the ``amber_a8t``
template with every row cell drawn so far, and the ``routed`` check of
``signoff run signoff/amber.toml`` runs the kit's DRC and LVS on the result. The block shows that the
cells abut, tap and route in a real placement, which is the main risk of a template 0.42 um lower
than the kit's.

Design
------

Each channel ``lane[i]`` takes its two requests through a ``buf_x2`` each into a MUTEX, whose
grants leave the block. Channels 0 to 3 hold a ``mutex2_fc`` and channels 4 to 7 a ``mutex2_dft``.
The decode drives the four M lines, which are low (test mode) for the group that ``test_select``
names while ``test_enable`` is high. M line i goes to the M input of channel 4 + i, and the lines
also leave the block at ports, so that a tester can watch them. ``bank_id`` is a constant word by
which a test controller tells banks apart. It is the block's only constant, and synthesis drives it
from ``tiehi`` and ``tielo``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``r0``, ``r1``
     - input
     - 8
     - requests of each channel
   * - ``g0``, ``g1``
     - output
     - 8
     - grants of each channel
   * - ``test_enable``
     - input
     - 1
     - test mode for the selected group
   * - ``test_select``
     - input
     - 2
     - testable channel under test
   * - ``m``
     - output
     - 4
     - M of each group, low in test mode
   * - ``bank_id``
     - output
     - 4
     - constant 1001
   * - ``VDD``, ``VSS``
     - supply
     - 1
     - TopMetal1 straps

The RTL is ``flow/arbiter_bank/arbiter_bank.v``. It instantiates the MUTEXes and the buffers by
name and leaves the decode and the constant to synthesis, which maps only to our Liberty. The
request buffers are marked dont_touch, so that the resizer cannot remove or resize one request's
path without the other's. The block has no clock. The constraints bound every path from an input to
an output by 2 ns, and the flow meets that bound with no repair.

Platform
--------

``flow/platform`` is a platform of OpenROAD-flow-scripts that lies outside ``$FLOW_HOME``. Nothing
in it is copied from the kit's platform. ``make block`` puts the kit files that the tools read into
``build/block/platform``: the kit's technology LEF with the ``amber_a8t`` site added, our cell LEF
files merged into one library, and the kit's KLayout technology and layer map, which the GDS merge
reads. The Liberty files are the committed ones in ``lib/``, and the GDS files are the cells as
drawn in ``build/gds``.

.. list-table::
   :header-rows: 1

   * - item
     - setting
     - file
   * - tracks
     - Metal1, Metal3 and Metal5 along the rows every 0.42 um from the row origin; Metal2 and
       Metal4 across them every 0.48 um through the site centres
     - ``make_tracks.tcl``
   * - taps
     - ``tap`` at both ends of every row and within each row at most 38.08 um apart
     - ``tapcell.tcl``
   * - power grid
     - Metal1 follow-pins 0.30 um wide on the cell rails, and TopMetal1 straps 1.64 um wide every
       19.68 um, joined to them by via stacks
     - ``pdn.tcl``
   * - fill
     - ``fill1``
     - ``config.mk``
   * - wires
     - resistance and capacitance of Metal3 (signals) and Metal4 from the technology LEF
     - ``setRC.tcl``
   * - routing
     - signals on Metal2 to Metal5
     - ``config.mk``
   * - route guard
     - the flow stops unless detailed routing leaves no violation
     - ``route_clean.tcl``

``tapcell`` puts the taps of an inner row twice its ``-distance`` apart, offset by half that
spacing from the rows above and below, so ``tapcell.tcl`` gives it half of the template's tap
distance. The end taps (``-endcap_master tap``) tie each row's ends, so no point of a row lies more than
half the tap distance from a tap of its own row. The route guard reads the detailed router's
violation report, which lists every violation that remains, and stops the flow when the report is
missing or not empty.

Normal operation
----------------

``make block`` draws the cells, prepares ``build/block/platform``, runs the flow from synthesis to
the final GDS in ``build/block/run``, and copies ``6_final.odb``, ``6_final.gds`` and
``6_final.def`` to ``build/block``. ``[routed]`` in ``signoff/amber.toml`` points at the first two.
``make test`` and ``make signoff`` build the block first, and CI prints the stage's time.

Results
-------

The figures below come from ``make block`` on two cores on commit f56514b,
and from ``signoff run signoff/amber.toml --only routed`` on its result.

.. list-table::
   :header-rows: 1

   * - item
     - result
   * - die
     - 84.46 um by 23.29 um, core 75.84 um by 10.08 um in three rows
   * - instances
     - 4 ``mutex2_fc``, 4 ``mutex2_dft``, 16 ``buf_x2``, 6 ``nand2_x1``, 4 ``inv_x1``, 2 ``tiehi``,
       2 ``tielo``, 15 ``tap`` and 168 ``fill1``
   * - cell area
     - 494 um2, 65 % of the core with the taps
   * - detailed routing
     - no violation after the last iteration
   * - kit DRC
     - no violation, latch-up rules LU.a and LU.b included
   * - LVS
     - 320 devices match
   * - stage time
     - 65 s

The block holds two instances each of ``tiehi`` and ``tielo``, because ``bank_id`` has two ones and
two zeros and the flow gives every load of a constant its own tie cell.

Planted faults
--------------

Two planted faults of ``signoff/amber.toml`` route the block again in a copy of the project with
``make block``. A tap whose p tie has lost its contacts leaves the substrate tied nowhere, and the
``routed`` check's LVS fails (review case L03). The second fault,
``tests/faults/tap_distance_doubled.patch``, sets the tap distance in ``tapcell.tcl`` to 76.16 um,
twice the template's figure. The kit's DRC does not catch it, and only our own tap test does.

The figures of this section come from the block as it stood before half its channels took
mutex2_dft, with eight mutex2_fc. With the doubled distance, ROW_0 and ROW_2 kept a tap at 41.76 um
between their end taps, and the inner row ROW_1 kept only its end taps, 72.48 um apart. ``signoff run
signoff/amber.toml --only routed`` on that block passed, with the following results from its logs in
``build/signoff``.

.. list-table::
   :header-rows: 1

   * - check
     - result on the block with the doubled tap distance
   * - LU.a (the kit's maximal deck)
     - 0 errors
   * - LU.b (the kit's main deck)
     - 0 items, as for every other rule of the deck
   * - LVS
     - 296 devices, circuits match

Both rules measure from an active to any tie of its well. ROW_1 shares its NWell with ROW_0 and
its substrate side with ROW_2, and the taps of those rows at 41.76 um lie within 20 um of every
active of ROW_1. A wider block does not change this. The faulty block was routed once more in a
copy with a core utilisation of 8 % and an aspect ratio of 0.5, which gave 14 rows of 103.68 um,
and LU.a and LU.b again reported nothing. tapcell offsets the taps of each inner row from those of
its neighbours by half their spacing, so the shared wells still have a tie about every 38 um. Note
that the template asks each row to be tied by its own taps, which is stricter than the kit's rules
for staggered taps.

The block tap test ``test_block_taps_keep_the_tap_distance`` finds the fault and named ROW_1 at
72.48 um. On the present block, in the ``faults`` check of ``signoff run signoff/amber.toml`` on
commit f56514b, it named ROW_1 at 74.88 um. The ``[[fault]]`` entry therefore runs that test on the faulty copy and expects its
message, rather than a failing item of ``routed``. The DEF case
``tests/cases/tap_rows/doubled_distance.def`` holds the rows and taps of the faulty block, so that
the harness also tests the measurement on them without a routing run.

Cells not yet in the block
--------------------------

``spare``, ``antenna``, ``decap_x4``, ``fill2`` and ``fill4`` are not drawn yet. Once they are,
``spare``, ``antenna`` and ``decap_x4`` are instantiated and marked dont_touch, since the flow inserts antenna
diodes only on a violation and its filler takes one master of each width (finding R6 of the design
review). Until then ``release:block:arbiter_bank`` stays in ``signoff/pending``.

Cells
=====

Each cell is drawn by its recipe in ``src/cells`` from its hand-written schematic in ``cells/``. The
recipe reads every device size from the schematic, so a changed size is drawn by the same code.
The template document gives the rows, rails, bands and tracks that all cells share.

Drawn cells
-----------

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - sites
     - area (um2)
     - devices (w in um, l = 0.13 um)
   * - inv_x1
     - Y = !A
     - 3
     - 4.84
     - n 0.65, p 1.00
   * - nand2_x1
     - Y = !(A & B)
     - 4
     - 6.45
     - n 0.65 in series, p 1.00 in parallel
   * - tiehi
     - L_HI = 1
     - 3
     - 4.84
     - n 0.40 diode-connected, p 0.60
   * - tielo
     - L_LO = 0
     - 3
     - 4.84
     - p 0.40 diode-connected, n 0.40
   * - tap
     - n tie to VDD, p tie to VSS
     - 2
     - 3.23
     - none
   * - fill1
     - rails, NWell and pSD only
     - 1
     - 1.61
     - none

The areas are the LEF sizes, which the ``lvs`` check of ``signoff run signoff/amber.toml`` reports
as ``CELL.area_um2``. inv_x1 and nand2_x1 meet the specification's area goals, which follow the
kit's sg13g2_inv_1 and sg13g2_nand2_1.

Pins
----

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - direction
     - Metal1 bar
   * - inv_x1
     - A
     - input
     - Metal2 track 0, pin tracks 3 and 4
   * - inv_x1
     - Y
     - output
     - Metal2 track 2, pin tracks 2 to 6
   * - nand2_x1
     - A
     - input
     - Metal2 track 0, pin tracks 3 and 4
   * - nand2_x1
     - B
     - input
     - Metal2 track 2, pin tracks 3 and 4
   * - nand2_x1
     - Y
     - output
     - Metal2 track 1, pin tracks 2 to 5
   * - tiehi
     - L_HI
     - output
     - Metal2 track 2, pin tracks 4 to 6
   * - tielo
     - L_LO
     - output
     - Metal2 track 2, pin tracks 2 to 4

Every cell has VDD and VSS on its rails. Ports are labelled on Metal1 in the top cell, and the LEF
lists the pins in the schematic's port order.

inv_x1 puts its drain column as far right as the side clearance allows, under the Y bar, and its
gate contact on the leftmost Metal2 track. nand2_x1 has the columns contact, A, contact, B,
contact. Its n stack runs from Y at the left through A and B to VSS at the right, and its p devices
join Y in the middle to VDD at both ends, so one Y bar on Metal2 track 1 reaches both drains. The Y
bar overlaps the p drain strip over one landing's width only, which keeps every part of Y within
M1.e's width.

tiehi and tielo hold their output device's gate through a diode-connected device on an inner net,
NET_LOW or NET_HIGH, so that no gate lies on a rail. Their columns stand where inv_x1 has them, and
the gate contact sits on a pad that abuts the gate on its drain side, with its centre 0.15 um from
the gate, beside the diode-connected device, whose drain it joins by one short Metal1 piece. The output bar on
Metal2 track 2 spans the pin tracks that keep M1.b from that piece. No drain column of a one-finger
device can be centred on a Metal2 track in three sites, because its source column or its active
would then come within the side clearance, so the bar covers the right part of the drain column.

Rules for cells not yet drawn
-----------------------------

mutex2_dft must keep the switching level of its inverters U5 and U6 below the latch's metastable
level by more than their mismatch, at tt and at ss. Otherwise, with M high and the latch
metastable, a mismatch between U5 and U6 can drive one filter input high and the other low, and a
grant rises before the latch has decided. A bench with M high, mismatch on, holds the latch
metastable and bounds both grants. This is case S1 of the design review.

The Verilog model of each MUTEX must answer requests that rise in the same time step from rest
with exactly one grant, and the winner is selectable. The Liberty statetable states the same
entry. The cell's logic vectors raise both requests together and hand over afterwards. This is
case S2 of the design review.

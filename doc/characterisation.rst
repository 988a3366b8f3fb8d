Characterisation
================

Verilog view
------------

The Verilog view ``verilog/amber_a8t.v`` holds the functional model of every cell except tap and
fill1, which have no function. Each model is the hand-written one from ``cells/`` with a
``specify`` block of path delays taken from the typical Liberty file. ``amber-arbiter verilog``
writes the view, and its first line names the command and the files it was written from. The tie
cells have no timing arcs and therefore no ``specify`` block.

Each path delay is the entry of the arc's ``cell_rise`` or ``cell_fall`` table at the second input
transition and the second output load, that is at ``index_1[1]`` and ``index_2[1]`` counted from
zero. An arc with both tables is written as ``(A => Y) = (rise, fall)``.

The hand-over arcs of mutex2_fc, R1 to G0 and R0 to G1, have a ``cell_rise`` table only, since the
grant rises when the other request falls. They are written as edge-sensitive paths, for example
``(negedge R1 => (G0 : 1'b1)) = rise``, so that a rising R1 takes no delay from them. A plain path
would apply the hand-over delay to G0 when both requests rise in the same time step, because a
simulator takes the shortest of the paths whose inputs changed last.

The ``liberty`` check of signoff asks only that each delay lies within the range of its arc's
tables, over both edges and both corners. Which entry is taken is therefore checked by the unit
tests of the Verilog writer. Icarus Verilog applies the delays only when it is run with
``-gspecify``, and the harness test ``test_verilog_view.py`` runs the view both ways.

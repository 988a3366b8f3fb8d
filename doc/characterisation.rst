Characterisation
================

``amber-arbiter characterise --corner NAME`` measures every drawn cell in ngspice and writes the
Liberty file of that corner. It simulates the netlist that ``signoff extract`` writes to
``build/extracted``, which is the netlist that signoff's own checks simulate, so the tables and
signoff's fresh runs differ only by solver settings. ``make characterise`` runs both locked corners,
typ_1p20V_25C (tt, 1.20 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C), side by side, and leaves
``build/lib/amber_a8t_CORNER.lib``. The committed copies in ``lib/`` are compared with these by
signoff's ``rebuilt`` check.

Sessions
--------

Each corner is one ngspice session with one thread, run in its own folder
(``build/characterise/CORNER``). The tool writes a small fixture for each event and each static
state of each cell: the kit's MOS models of that corner, the extracted subcircuit, the supply, one
PWL source on each input and a capacitor on each output. The session deck loads the fixtures one
after the other with ``source``. For each point of the grid it sets the input slew, the load and
the settling time with ``alterparam``, re-reads the fixture with ``reset``, runs a transient and
prints its ``meas`` results on one line. The tool reads every such line. A measurement that failed,
a value that is not a number, a missing line, or an output that has not settled at the end of the
window stops the run with an error that names the cell, the event and the grid point.

An event starts from a settled state and changes one input. The state is reached by set-up steps,
each a 50 ps edge followed by the settling time, so that a MUTEX can be brought to a held grant
with the other request waiting. The measured edge is a straight ramp, as signoff's fresh runs use,
lasting the table's input transition divided by 0.6.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - definition
   * - propagation delay
     - 50 % of the input to 50 % of the output
   * - transition
     - 20 % to 80 % of the output, rising or falling
   * - internal energy
     - VDD times the charge drawn from VDD from the start of the edge to the end of the window,
       less the end state's standing current over the window, less each rising output's load
       times VDD times its swing
   * - pin capacitance
     - charge through the input's source over the window, divided by VDD, averaged over the
       pin's rising and falling events at every grid point
   * - leakage
     - power from every source (VDD and each input held high) in each static state, read as the
       mean current over the last nanosecond of a 2 ns hold, with ``abstol=1e-16`` and
       ``gmin=1e-15``
   * - mean energy per transition
     - internal energy averaged over the cell's timing events, that is the input changes that
       change an output, at one grid point
   * - mean leakage
     - leakage averaged over the cell's static states

The mean figures follow the definitions of the paper on testable mutual exclusion elements
(section IV.B). The tool prints them at the grid point of 96.6 ps input transition and 23.4 fF
load, and writes them to ``summary.csv`` in the session's folder, with each event's energy and
delays at that point in ``events.csv``.

Tables
------

Tables are 7 x 7, over input transition and output load, with the kit's own indices, so that our
tables sit beside those of ``sg13g2_inv_1``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - index
     - values
   * - input transition (ns)
     - 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
   * - output load (pF)
     - 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3

A combinational cell's events are found from its Liberty function: each input change, in each
state of the other inputs, that changes an output. Where several side states give the same arc,
the table holds at each point the side state with the longest delay, and the transition of that
same side state, which is how signoff's ``arcs`` check judges a table. Every static state has its
own ``leakage_power`` with its ``when``, and ``cell_leakage_power`` is their mean.

The MUTEX
---------

mutex2_fc is a statetable cell. Its state is the latch, the internal nodes W0 and W1, and each
grant is its node's ``state_function``. Requests that rise together from rest go to R0 in the
statetable, as in the functional Verilog model by default. Its six events are:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - event
     - set-up steps
     - output changes
   * - R0 rise (R1 low)
     - none
     - G0 rises
   * - R0 fall (R1 low)
     - R0 rises
     - G0 falls
   * - R0 fall (R1 waiting)
     - R0 rises, then R1
     - G0 falls and G1 rises
   * - R1 rise (R0 low)
     - none
     - G1 rises
   * - R1 fall (R0 low)
     - R1 rises
     - G1 falls
   * - R1 fall (R0 waiting)
     - R1 rises, then R0
     - G1 falls and G0 rises

Each grant therefore has two timing groups. G0 from R0 is positive unate: its rise table comes from
R0 rising with R1 low, and its fall table holds the slower of R0 falling with R1 low and with R1
waiting, at each point. G0 from R1 is negative unate and has only a rise table, the hand-over. G1 is
the mirror. The hand-over's energy moves two grants, so each of its two output changes carries
half of it and a power tool that adds both counts it once. The static states are both requests
low, one request high, and both high with either grant, the last two told apart in their ``when``
by the grants.

The set-up steps never raise both requests together, and neither do signoff's logic vectors for
mutex2_fc, since the extracted cell's balance offset and not its function decides the winner then.

Windows and solver settings
---------------------------

The settling time after each edge grows with the load, 0.4 ns plus 16 ps per fF, and is 1.8 times
longer at ss. The window of a measured edge is the ramp plus one settling time. The largest time
step is a two-hundredth of that window, so a point at 18.6 ps and 1 fF is simulated in steps of
about 2 ps and a point at 2.5 ns and 300 fF in steps of about 50 ps, for the same number of steps.
The kit's tied-NOR4 MUTEX and sg13g2_nor4_1 rise through four pMOS in series and get three times
the settling time. Every output that changes must end within 2 % of its rail, or the run fails.

The fixtures use the gear method with ``reltol=1e-4`` and ``trtol=0.15``. The default truncation
tolerance let the time step grow across the hand-over's sharp output edge: the 20 % to 80 % time of
G0 rising, with R1 falling in 640.8 ps into 1 fF at tt, was 19.7 ps with it, against 17.9 ps with
``trtol=0.15`` and the same with ``reltol=1e-5``, where signoff's ``arcs`` check allows 2 ps. We
ran the whole tt session once more with ``reltol=1e-5``, ``trtol=0.05`` and a quarter of the time
step, which took 243 s against 91 s. No delay or transition of inv_x1, nand2_x1 or mutex2_fc moved
by more than 1.7 %, the largest being a 17.8 ps transition at the smallest load.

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

Results
-------

``make characterise`` on this machine gave the following means at 96.6 ps and 23.4 fF. Each corner
took 91 s on one core, with both corners running side by side.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - cell
     - corner
     - delay (ps)
     - transition (ps)
     - energy per transition (fJ)
     - leakage (pW)
     - events, states
   * - inv_x1
     - tt
     - 117.1
     - 99.8
     - 1.620
     - 51.2
     - 2, 2
   * - nand2_x1
     - tt
     - 147.3
     - 138.7
     - 2.378
     - 64.8
     - 4, 4
   * - tiehi
     - tt
     -
     -
     -
     - 7.6
     - 0, 1
   * - tielo
     - tt
     -
     -
     -
     - 8.6
     - 0, 1
   * - mutex2_fc
     - tt
     - 295.6
     - 120.1
     - 19.49
     - 331.6
     - 6, 5
   * - inv_x1
     - ss
     - 164.4
     - 158.4
     - 1.372
     - 267.7
     - 2, 2
   * - nand2_x1
     - ss
     - 216.7
     - 223.2
     - 1.982
     - 274.9
     - 4, 4
   * - tiehi
     - ss
     -
     -
     -
     - 2.5
     - 0, 1
   * - tielo
     - ss
     -
     -
     -
     - 1.7
     - 0, 1
   * - mutex2_fc
     - ss
     - 457.0
     - 193.1
     - 15.75
     - 1667.3
     - 6, 5

An input change that charges no output can give a small negative internal energy. When inv_x1's
input rises, charge coupled through the pMOS gate to its source flows back into VDD, and at the
point above A rising gives -0.29 fJ while A falling gives 3.53 fJ.

What is checked
---------------

signoff's ``arcs`` check simulates again, at one grid point of each table and at sharp bends, the
delays and transitions (within 5 % or 2 ps), and within a factor of 1.35 the pin capacitances, three
leakage states and each pin's rise plus fall energy. It passes at both corners for every cell drawn
so far. The mean energy per transition and the mean leakage are the project's own figures and are
compared with a second calculation by the harness. The unit tests feed the log reader a garbled
line, a failed measurement, a missing line and an unsettled output, each of which must stop the
run, and give the side-state choice two events with unequal delays in both orders.

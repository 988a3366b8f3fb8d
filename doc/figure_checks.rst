Checks of the figures
---------------------

Sign-off holds the Liberty's per-pin energies and three of its leakage states to its own simulation
within a factor of 1.35, but it does not simulate the mean energy per transition or the mean
leakage that ``summary.csv`` gives. Two harness tests compare these means, at one point each, with
a calculation that does not use the characteriser's transients.

Both tests take their reference from the operating points of the cells' static states, one ngspice
session per cell and corner on ``build/extracted/CELL.spice``. Each static state has its own deck
in ``tests/cases/static_states``, with the inputs held by DC sources. The two states of
mutex2_fc with both requests high start the latch nodes R0N and R1N by ``.nodeset`` in the state
that the deck names. Before a state is used, the test checks every pin, and for those two states
R0N and R1N as well, to be within 0.1 VDD of its logic level. The sessions use the tolerances of
the characteriser's leakage transients (abstol 1e-16 A, gmin 1e-15 S, reltol 1e-4).

Energy per transition
~~~~~~~~~~~~~~~~~~~~~

``tests/harness/test_energy_figure.py`` compares the mean energy per transition of inv_x1 and
mutex2_fc at tt, 96.6 ps input transition and 23.4 fF load, with the charge of the nodes that each
timing event switches. The switched nodes are the nets of the schematic in ``cells/`` other than
the inputs and supplies. The test finds each of them by name in the extracted netlist and fails if
the extraction renamed a net or added a node. A node rises in an event when the operating point of
the event's end state puts it more than 0.1 VDD above that of its start state.

A node's capacitance is the sum of the extracted wiring capacitors on it and of the device
capacitances that the PSP model reports at the operating point, averaged over the event's two
states. PSP gives the intrinsic capacitance matrix (``cdd``, ``cgg``, ``cdg`` and the rest)
without the overlap capacitances ``cgsol`` and ``cgdol`` and the junction capacitances ``cjs``
and ``cjd``, which it reports on their own. A third test holds this reading to a small-signal
analysis of inv_x1 with A low (deck ``tests/cases/inv_x1_small_signal.cir``). The summed figures
must match the AC capacitance of A and of Y within 1 %, so no part is counted twice or left out.

Two figures are formed for each event, both without the output load, and each is averaged over the
cell's events as the characteriser averages them, the sum over events divided by their number.

.. list-table::
   :header-rows: 1

   * - figure
     - charge from VDD counted in an event
   * - self
     - each rising node's own capacitance times its swing, couplings between nodes counted once
   * - coupled
     - the change of charge on the rising nodes' plates, every coupling at the difference of the
       two swings, plus the change of charge on every plate tied to VDD

The characterised figure must lie between 0.9 times the self figure and 1.15 times the coupled
figure.

The self figure is a floor. Each rising node takes the charge of its own capacitance from VDD
through its pull-up network, and a coupling to a node that moves the other way only adds to that. A
capacitor to VDD takes its charge from VDD when its node falls rather than when it rises, but over
the events of inv_x1 and of mutex2_fc every switched node rises as often as it falls, so the mean
counts it the right number of times. A coupling between two nodes that rise together, such as R0N
and N1 when R0 falls with R1 waiting, is counted on both, but it is small beside the nodes' own
capacitance. The margin of 0.9 allows for the capacitances' curvature between the two operating
points, which the average of the two end points does not follow. Between the two states of one
event, a node's capacitance changes by at most 7 % on the nodes that carry most of the charge, and
by up to 42 % on the stack nodes U1S and U2S, which hold about 1 fF each.

The coupled figure counts a coupling to a node that moves the other way at the full difference of
the swings, as if the pull-up gave all of it. In the transient, part of that charge comes from the
other rail during the dip or overshoot at the start of the edge, which takes the characterised
figure below the coupled one. The coupled figure also keeps the charge on plates tied to VDD, which
a node returns when it rises and draws again when it falls, as the characteriser's account of the
VDD current does. Apart from the curvature above, the only charge that the characterised figure
holds and the coupled figure lacks is short-circuit current. The margin of 1.15 allows short-circuit
energy of 15 % of the coupled figure even if VDD gave all of the coupled charge.

The test fails any bracket whose ceiling is not below twice its floor, so that neither a doubled
nor a halved figure can fit, wherever in the bracket the true figure lies. A further test feeds
the check the characterised figure doubled, halved, with the loads' C V\ :sup:`2` left in, and
with it taken twice, and each must fail. The loads' share is 23.4 fF times VDD\ :sup:`2` for
each rising output, averaged over the events, which is 16.85 fJ for inv_x1 and 22.46 fJ for
mutex2_fc.

Note that in the single-request fall events of mutex2_fc, the other NAND's stack node (U2S after R0
alone, U1S after R1 alone) floats, since both of its devices are off. The operating point puts it
near VSS, where only leakage sets it, while in the characteriser's transient it keeps part of the
charge it had at rest, as only leakage moves it. The self and coupled figures count its recharge,
1.1 fJ when R0 falls and 0.9 fJ when R1 falls, of which the characterised figure holds only a part.
This raises the floor by at most 0.3 fJ, or 2 %.

The run below gave these figures, in fJ.

.. list-table::
   :header-rows: 1

   * - cell
     - characterised
     - self
     - coupled
     - bracket
     - over self
     - over coupled
   * - inv_x1
     - 1.620
     - 1.289
     - 1.885
     - 1.160 to 2.167
     - 1.26
     - 0.86
   * - mutex2_fc
     - 19.492
     - 14.497
     - 21.076
     - 13.047 to 24.238
     - 1.34
     - 0.92

The doubled figures (3.24 and 38.98 fJ) lie above the ceilings and the halved ones (0.81 and 9.75
fJ) below the floors.

Leakage
~~~~~~~

``tests/harness/test_leakage_figure.py`` compares the mean leakage of mutex2_fc and nand2_x1 at
both corners with the operating points. A state's power is taken from every source, VDD and each
input held high, and the mean is over the static states, as the characteriser takes it. The mean
in ``summary.csv`` must agree with the operating points' mean within 5 %. In the Liberty of each
corner, the value of each ``leakage_power`` group must agree with its state's operating point
within 5 %, and ``cell_leakage_power`` with the mean. The test also fails if the Liberty's states
are not the decks' states.

The characteriser averages each state's current over the last nanosecond of a 2 ns hold in a
transient, with the same models and tolerances. The two figures should therefore differ only where
a node has not reached its DC level by then. A figure off by a factor of 2 lies far outside 5 %,
and so does a state read in place of another for nand2_x1, whose states span 36 pW to 849 pW at
ss. The states of mutex2_fc lie closer. Its states with one request lie 5 % to 6 % above its state
at rest, so that an exchange of the two just fails at both corners, and its two states with both
requests high are equal by symmetry.

The run below gave these figures, in pW.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - characterised
     - operating points
     - difference
     - largest state difference
   * - mutex2_fc
     - typ_1p20V_25C
     - 331.59
     - 332.67
     - -0.32 %
     - -0.82 % (R0&!R1 and !R0&R1)
   * - mutex2_fc
     - slow_1p08V_125C
     - 1667.34
     - 1675.72
     - -0.50 %
     - -1.26 % (R0&!R1 and !R0&R1)
   * - nand2_x1
     - typ_1p20V_25C
     - 64.81
     - 64.81
     - 0.00 %
     - below 0.01 %
   * - nand2_x1
     - slow_1p08V_125C
     - 274.92
     - 274.92
     - 0.00 %
     - below 0.01 %

The differences of mutex2_fc's single-request states come from the same floating stack node as
above. In the transient it still holds part of its charge from rest, so the lower device of the
stack draws part of its leakage from that charge rather than from VDD.

The run
~~~~~~~

The figures above come from ``make harness JOBS=2`` in a worktree of branch ``figures``, whose
cells and tool are those of main at commit ee04bb6. That command runs ``make characterise`` first
and then the harness, in 6 s for all 233 harness tests, of which the figure checks take about
5 s. The figures are printed by

.. code-block:: sh

   AMBER_BUILD=$PWD/build build/venv/bin/python -m pytest -p no:cacheprovider -rP \
       tests/harness/test_energy_figure.py tests/harness/test_leakage_figure.py

The operating-point sessions and their logs stay in ``build/figure_checks/CELL/CORNER``.

Both tests fail, and do not skip, when the extracted netlist, ``summary.csv``, ``events.csv``,
the Liberty, a state's deck or ngspice is missing, or when ngspice prints no value for a node,
source or device that they need.

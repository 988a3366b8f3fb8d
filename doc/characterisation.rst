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
a value that is not a number, a missing line, an output that has not settled at the end of the
window, or an output that has not settled before the measured edge stops the run with an error
that names the cell, the event and the grid point.

Before the session starts, the tool checks its inputs, so that a wrong folder or a damaged
netlist fails at once and leaves neither the run folder nor the Liberty file behind. Each cell
named must have an entry in the catalogue and be named once. tap and fill1 have no logic, and
naming one stops the tool with a message that says so. A run over the whole library, with no cell
named, gives them their Liberty entries with the area alone. Each netlist that the session
includes, ``CELL.spice`` or each part's for a cell built of parts such as kit_mutex2, must be
printable text, since ngspice drops a line that it cannot read and the run then fails on a
measurement far from the cause. It must hold the cell's ``.subckt``, closed by ``.ends``, with
the ports of the cell's entry (its inputs, its outputs, VDD and VSS) in any order and no other.
With ``--lib`` the tool reads the LEF of every cell for its area before the session, not after it.
Each error names the file, and the line where one line is at fault.
``tests/harness/test_characterise_inputs.py`` runs each case with an ngspice on ``PATH`` that
only records that it was started, and requires that it was not.

An event starts from a settled state and changes one input. The state is reached by set-up steps,
each a 50 ps edge followed by the settling time, so that a MUTEX can be brought to a held grant
with the other request waiting. The measured edge is a straight ramp, as signoff's fresh runs use,
lasting the table's input transition divided by 0.6. Each event names the static state that its
set-up reaches, and the run of that state reads each output's level as well as its current. An
output that stands away from that level as the measured edge starts crosses 50 % early or late, by
about the offset over its 20 % to 80 % slope. That shift may be at most 1 % of the delay, or 0.4 ps
where the delay is below 40 ps, a fifth of the 5 % or 2 ps of signoff's ``arcs`` check. A larger
shift for any output that the event changes stops the run.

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
   * - state leakage
     - power from every source (VDD and each input held high) in one static state, read as the
       mean current over the last 5 us of a 50 us hold, with ``abstol=1e-16`` and ``gmin=1e-15``
   * - mean energy per transition
     - internal energy averaged over the cell's timing events, that is the input changes that
       change an output, at one grid point
   * - mean leakage
     - VDD times the current drawn from VDD, read over the same hold, averaged over the cell's
       static states in normal mode (for mutex2_dft, those with M high)

The mean figures follow the definitions of the paper on testable mutual exclusion elements
(section IV.B). The tool prints them at the grid point of 96.6 ps input transition and 23.4 fF
load, and writes them to ``summary.csv`` in the session's folder, with each event's energy and
delays at that point in ``events.csv``.

The tool thus gives two leakage figures, which count different sources.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - where
     - figure
     - sources counted
   * - printed means, ``supply_leakage_pw`` in ``summary.csv``, the Results document
     - mean leakage, as the paper defines it
     - VDD only
   * - Liberty ``leakage_power`` of each state, and ``cell_leakage_power``, the mean of those in
       normal mode
     - state leakage
     - VDD and each input held high
   * - signoff's ``arcs`` check, on three of the Liberty's states
     - its own run of each state
     - VDD and each input held high

The mean leakage leaves out the current that an input held high drives into the cell, which is the
gate current of the devices on that input. A power tool needs it in the Liberty, since the input's
driver draws it from its own supply. The inputs' share depends on the state. In the run of
``test_leakage_figure.py`` given at the end of this document, at tt, nand2_x1 draws 20.0 pW through
B held high with A low and 41.4 pW through both inputs held high, but nothing measurable through A
held high with B low, since N1 then rises towards VDD and A's nMOS has little voltage across its
oxide. Over the static states the two means at tt differ by 15.4 pW for nand2_x1 (64.8 pW against
49.4 pW) and by 19.5 pW for mutex2_fc. At ss the gate current is smaller and the subthreshold
current far larger, so the difference falls to 2.7 pW and 3.4 pW, 1.0 % and 0.2 % of the mean. Note
that the gate current of a pMOS whose input is held low flows from VDD out through that input, so
the mean leakage does include it.

``signoff run signoff/amber.toml --only arcs`` passed its 106 items after this change. For
nand2_x1 with both inputs high at tt it reported 140.1 pW both in the Liberty and from all sources
in its own run. From VDD alone that state draws 98.7 pW, so signoff's figure counts the inputs.

The column was named ``leakage_pw`` while it held the Liberty's mean. It was renamed so that
``amber-arbiter results`` refuses a summary written before the change.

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

The testable MUTEX
------------------

mutex2_dft is the same statetable cell with a third input, the mode pin M. Its statetable reads R0
and R1 alone, with mutex2_fc's rows, since the latch does not depend on M. Each grant's
``state_function`` is its latch node gated by M, ``W0&M`` and ``W1&M``. M low (test mode) therefore
lowers both grants while the latch keeps its winner, and M high gives the grant back to the request
that held it, as the transistors do (design review case T2). Its events are mutex2_fc's six with M
held high, and eight from M:

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - event
     - set-up steps
     - output changes
   * - M fall (R0 granted with R1 low)
     - R0 rises
     - G0 falls
   * - M rise (R0 granted with R1 low)
     - R0 rises, then M falls
     - G0 rises
   * - M fall (R0 granted with R1 waiting)
     - R0 rises, then R1
     - G0 falls
   * - M rise (R0 granted with R1 waiting)
     - R0 rises, then R1, then M falls
     - G0 rises

The same four with R1 and G1 make up the eight. With M low no request change moves a grant, so test
mode adds no arc from a request. As for mutex2_fc, no timing group carries a ``when``. The group of
G0 from M thus covers both side states, R1 low and R1 waiting, and its delay tables hold the slower
of the two at each point, as signoff's ``arcs`` check asks of a group without a ``when``. The fall
of G0 from R0 likewise covers R1 low and R1 waiting (design review case R5). The transition tables
hold the transition of the side state with the slower delay, as for a combinational cell. For G0
falling from R0 (and G1 from R1) that is R1 (R0) waiting at 1 fF, and at 23.4 fF for every input
transition at tt and for the three slowest at ss. At 23.4 fF the grant then falls with the other
request low on an edge about 1.7 times slower than the table gives, in the sessions of
``make characterise`` for commit f5d08ab. The paper's means of delay, transition and energy take
every event, those from M included, since the paper counts every input change that moves an
output.

The static states are mutex2_fc's five with M high and the same five with M low. With M low both
grants are low, so the two states with both requests high name the winner by its latch node, for
example ``R0&R1&!M&W0&!W1``, where the states with M high name it by its grant.

In test mode the filter input of the side without the grant is pulled towards mid-rail by MP5 or
MP6 against the weak pull-down of U5 or U6, and with both requests low both are. The current of
these dividers is several orders of magnitude above the cell's leakage (design review case R3). It
is the test-mode supply current, which has its own specification row, ``midrail_test_current``,
and is not leakage. The mean leakage in ``summary.csv`` and the Liberty's ``cell_leakage_power`` are
therefore taken over the five states with M high, and the ``states`` column counts those five
(design review case U5). Every state, M low included, keeps its own ``leakage_power`` group with
its ``when`` in the Liberty.

Note that the internal energy of an event that lowers M is negative at most grid points. Its end
state's standing current is the test-mode current, which is subtracted over the whole window
although it builds up only as M falls. The event that raises M holds the other part, since the
test-mode current of its start state flows into its window until M has risen. A tool that adds
M's ``rise_power`` and ``fall_power``, as signoff's ``arcs`` check does, sees the sum of both.

A grant that falls into test mode does not reach VSS. It rests at the ratio of its filter, MP1 with
its gate near mid-rail against MN1. An output change that ends in a test-mode state, which only such
a fall does, must therefore end within 0.10 VDD of its rail, the bound of the ``midrail_grant`` row,
in place of 2 %. The fall is slow, since MN1's gate is only near mid-rail. Into 300 fF at tt the
grant needs about 1.5 settling times to come within 1e-4 VDD of its rest level of 0.022 VDD. The
set-up step that lowers M before an event that raises it is therefore followed by two settling
times, and so is the step that lowers M before a test-mode static state. A grant that rises out of
test mode ends in normal mode and must reach VDD within 2 %, like any other. G0 rises through U5's
pMOS and MP1 in series, so mutex2_dft gets three times the settling time of an x1 output, as the
kit's tied-NOR4 MUTEX does.

The functional model ``cells/mutex2_dft.v`` holds the latch as W0 and W1, with mutex2_fc's rules
and its selectable winner ``AMBER_MUTEX_WINNER``, and drives each grant as its node and M. The
harness test ``test_mutex_verilog.py`` runs it and the library file written from it, once for each
winner. With M held high, requests that rise in the same time step from rest give exactly the
selected grant (case S2). A second bench lowers and raises M with both requests high under each
winner and with one request high, and requires both grants low while M is low and the same grant
back once M is high (case T2). It also raises both requests together while M is low, which gives
no grant until M rises and then the selected one.

mutex2_dft's logic vectors for signoff join ``signoff/amber.toml`` as its ``[[cell]]`` entry together
with its layout, since signoff extracts and judges every cell that has such an entry. They start in
normal mode, lower and raise M under each winner with the other request waiting and under each
request alone, and withdraw each request once as the winner and once as the loser. They raise both
requests together once, in a step marked ``?`` that signoff does not judge, since the extracted
cell's balance offset picks the winner (design review case T3). Every step lasts 20 ns. The next
step withdraws R0, which leaves G1 alone high whichever request won, so it is judged.

mutex2_dft's Liberty entry needs its area from ``lef/mutex2_dft.lef``. Until its layout exists,
``make characterise`` stops before ngspice starts, naming the missing LEF.

Windows and solver settings
---------------------------

The settling time after each edge grows with the load, 0.4 ns plus 16 ps per fF, and is 1.8 times
longer at ss. The window of a measured edge is the ramp plus one settling time. The largest time
step is a two-hundredth of that window, so a point at 18.6 ps and 1 fF is simulated in steps of
about 2 ps and a point at 2.5 ns and 300 fF in steps of about 50 ps, for the same number of steps.
The kit's tied-NOR4 MUTEX and sg13g2_nor4_1 rise through four pMOS in series and get three times
the settling time, and so does mutex2_dft. A set-up step gets one settling time, except the step
that lowers mutex2_dft's M, which gets two. Every output that changes must end within 2 % of its
rail, or the run fails, except a grant that falls into test mode (see the testable MUTEX above).

The fixtures use the gear method with ``reltol=1e-4`` and ``trtol=0.15``. The default truncation
tolerance let the time step grow across the hand-over's sharp output edge: the 20 % to 80 % time of
G0 rising, with R1 falling in 640.8 ps into 1 fF at tt, was 19.7 ps with it, against 17.9 ps with
``trtol=0.15`` and the same with ``reltol=1e-5``, where signoff's ``arcs`` check allows 2 ps. We ran
the whole tt session once more with ``reltol=1e-5``, ``trtol=0.05`` and a quarter of the time step,
which took 243 s against 91 s with the 2 ns hold of static states that the tool then used. No delay
or transition of inv_x1, nand2_x1 or mutex2_fc moved by more than 1.7 %, the largest being a 17.8 ps
transition at the smallest load.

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

The hand-over arcs of mutex2_fc and mutex2_dft, R1 to G0 and R0 to G1, have a ``cell_rise`` table
only, since the grant rises when the other request falls. They are written as edge-sensitive paths, for example
``(negedge R1 => (G0 : 1'b1)) = rise``, so that a rising R1 takes no delay from them. A plain path
would apply the hand-over delay to G0 when both requests rise in the same time step, because a
simulator takes the shortest of the paths whose inputs changed last. The arcs from M have both
tables and are plain paths, ``(M => G0) = (rise, fall)``.

The ``liberty`` check of signoff asks only that each delay lies within the range of its arc's
tables, over both edges and both corners. Which entry is taken is therefore checked by the unit
tests of the Verilog writer. Icarus Verilog applies the delays only when it is run with
``-gspecify``, and the harness test ``test_verilog_view.py`` runs the view both ways.

Results
-------

``make characterise`` on this machine gave the following means at 96.6 ps and 23.4 fF, with the
mean leakage from VDD alone. The tt session took 161 s and the ss session 154 s, each on one core,
with both corners running side by side while other work shared the machine. An earlier run of the
same sessions took 104 s a corner here. Before buf_x2 was added, the same figures of the other
cells took 88 s a corner here and 79 to 81 s in the last CI run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - cell
     - corner
     - delay (ps)
     - transition (ps)
     - energy per transition (fJ)
     - mean leakage (pW)
     - events, states
   * - inv_x1
     - tt
     - 117.1
     - 99.8
     - 1.620
     - 40.9
     - 2, 2
   * - nand2_x1
     - tt
     - 147.3
     - 138.7
     - 2.378
     - 49.4
     - 4, 4
   * - buf_x2
     - tt
     - 118.0
     - 55.7
     - 8.109
     - 143.3
     - 2, 2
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
     - 312.1
     - 6, 5
   * - inv_x1
     - ss
     - 164.4
     - 158.4
     - 1.372
     - 265.8
     - 2, 2
   * - nand2_x1
     - ss
     - 216.7
     - 223.2
     - 1.982
     - 272.3
     - 4, 4
   * - buf_x2
     - ss
     - 167.0
     - 88.6
     - 6.559
     - 801.0
     - 2, 2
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
     - 1672.4
     - 6, 5

tiehi and tielo are the only cells whose leakage falls from tt to ss. The Cells document gives the
reason.

An input change that charges no output can give a small negative internal energy. When inv_x1's
input rises, charge coupled through the pMOS gate to its source flows back into VDD, and at the
point above A rising gives -0.29 fJ while A falling gives 3.53 fJ.

What is checked
---------------

signoff's ``arcs`` check simulates again, at one grid point of each table and at sharp bends, the
delays and transitions (within 5 % or 2 ps), and within a factor of 1.35 the pin capacitances, three
leakage states and each pin's rise plus fall energy. It passes at both corners for every cell drawn
so far.

The mean energy per transition and the mean leakage are the project's own figures and are compared
with a second calculation by the harness, described below. The unit tests feed the log reader a
garbled line, a failed measurement, a missing line, an unsettled output and a static state's current
that still moves, each of which must stop the run, and give the side-state choice two events with
unequal delays in both orders. They also give a state an input current and check that the mean
leakage leaves it out while the Liberty's state and ``cell_leakage_power`` keep it. For mutex2_dft
they give the side-state choice of each M table and of a request's fall unequal delays in both
orders, give its test-mode states a current of about 90 uA against about 300 pA in normal mode and
check that neither mean counts it while every state keeps its ``leakage_power``, hold a grant
falling into test mode to 0.10 VDD and a request's falling grant to 2 % with a case on each side of
each bound, and feed the reader a failed and a garbled measurement of an M event, a garbled field
and a missing test-mode state. They start a grant rising out of test mode just within and just past
a 1 % shift of its delay on each side of its test-mode level, once with the delay negative, start
inv_x1's output just within and just past the 0.4 ps floor below VDD, and leave a test-mode state
without a grant's level, which must stop the run. They also check that every MUTEX event names the
static state that its set-up reaches, and that the fixture of an event that raises M holds the step
that lowers M for two settling times.

The grid points that signoff's ``arcs`` check leaves out include the heavy loads at which a grant
rises out of test mode most slowly. The harness test ``tests/harness/test_mode_rise.py`` simulates
six of them for the ``cell_rise`` tables of G0 and G1 related to M at both corners: 2.5074 ns with
180 fF and 300 fF, and 1.263, 0.6408, 0.3294 and 0.0186 ns with 300 fF. It drives the extracted cell
as the tables assume, with each side state, and holds M low for 100 ns before raising it. The grant
must move less than 0.0005 VDD over the second half of that hold and reach VDD within 2 % after M
rises. With a time step of at most 0.1 ns and ``reltol=1e-5``, the slower side state must agree with
the committed entry within 5 % or 2 ps.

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

``tests/harness/test_leakage_figure.py`` compares the mean leakage of mutex2_fc, nand2_x1, tiehi
and tielo at both corners with the operating points. There a state's leakage is VDD times the
current from VDD, and the mean is over the static states, as the characteriser takes it. The mean
in ``summary.csv`` must agree with the operating points' mean within 5 %. A tie cell has a single
state, so its mean is held to the operating point of that state alone. In the Liberty of each
corner, the value of each ``leakage_power`` group must agree with its state's operating point
within 5 %, now with the power from every source, and ``cell_leakage_power`` with the mean of
those. The tie cells have no ``leakage_power`` group, and their ``cell_leakage_power`` is held to
their one state. The test also fails if the Liberty's states are not the decks' states.

The characteriser averages each state's current over the last 5 us of a 50 us hold in a
transient, with the same models and tolerances. The two figures should therefore differ only where
a node has not reached its DC level by then. A figure off by a factor of 2 lies far outside 5 %,
and so does a state read in place of another for nand2_x1, whose Liberty states span 36 pW to
849 pW at ss. The states of mutex2_fc lie closer. In the Liberty its states with one request lie
5 % to 6 % above its state at rest, so that an exchange of the two just fails at both corners, and
its two states with both requests high are equal by symmetry.

A mean taken from every source in place of VDD alone fails at tt, where nand2_x1's would read
64.81 pW against 49.45 pW. A further test in the same file asserts that this case lies outside the
limit. At ss it would read 274.92 pW against 272.25 pW, which the 5 % limit cannot tell apart. For
that corner the unit test of the characteriser's sum, which gives a state an input current, is
what checks that the mean leaves the inputs out.

The run below gave these figures, in pW. The last column compares each Liberty state with its
operating point, and for the tie cells ``cell_leakage_power``.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - characterised mean
     - operating points
     - difference
     - largest Liberty difference
   * - mutex2_fc
     - typ_1p20V_25C
     - 312.12
     - 313.21
     - -0.35 %
     - -0.82 % (R0&!R1 and !R0&R1)
   * - mutex2_fc
     - slow_1p08V_125C
     - 1672.36
     - 1672.36
     - 0.00 %
     - below 0.01 %
   * - nand2_x1
     - typ_1p20V_25C
     - 49.45
     - 49.45
     - 0.00 %
     - below 0.01 %
   * - nand2_x1
     - slow_1p08V_125C
     - 272.25
     - 272.25
     - 0.00 %
     - below 0.01 %
   * - tiehi
     - typ_1p20V_25C
     - 7.62
     - 7.62
     - 0.00 %
     - below 0.01 %
   * - tiehi
     - slow_1p08V_125C
     - 2.54
     - 2.54
     - 0.00 %
     - below 0.01 %
   * - tielo
     - typ_1p20V_25C
     - 8.56
     - 8.56
     - 0.00 %
     - below 0.01 %
   * - tielo
     - slow_1p08V_125C
     - 1.68
     - 1.68
     - 0.00 %
     - below 0.01 %

The differences of mutex2_fc's single-request states at tt come from the same floating stack node
as above. At 25 C it still holds part of its charge from rest after 50 us, so the lower device of
the stack draws part of its leakage from that charge rather than from VDD. At 125 C it has settled.

The run
~~~~~~~

The figures above come from ``make characterise``, with static states held 50 us and the mean
leakage taken from VDD alone, followed by the command below, which took 8.0 s for the 60 tests of
the two files.

.. code-block:: sh

   AMBER_BUILD=$PWD/build build/venv/bin/python -m pytest -p no:cacheprovider -rP \
       tests/harness/test_energy_figure.py tests/harness/test_leakage_figure.py

The operating-point sessions and their logs stay in ``build/figure_checks/CELL/CORNER``.

Both tests fail, and do not skip, when the extracted netlist, ``summary.csv``, ``events.csv``,
the Liberty, a state's deck or ngspice is missing, or when ngspice prints no value for a node,
source or device that they need.

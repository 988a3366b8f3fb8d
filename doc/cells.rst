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
   * - buf_x2
     - X = A
     - 5
     - 8.06
     - first inverter n 0.65, p 1.00; output stage two of each in parallel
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
   * - mutex2_fc
     - G0, G1 = grants of R0, R1
     - 16
     - 25.80
     - NAND pair n 0.55 in series, p 0.60; filter n 0.55, p 0.60; output stage n 0.50, p 0.90
   * - mutex2_dft
     - G0, G1 = grants of R0, R1 while M is high
     - 21
     - 33.87
     - NAND pair n 0.66 in series, p 1.00; filter n 2 x 0.66, p 0.66; see its section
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
as ``CELL.area_um2``. inv_x1, nand2_x1 and buf_x2 meet the specification's area goals, which follow
the kit's sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_2. mutex2_fc meets its goal of 27.1 um2 and
mutex2_dft its goal of 36.3 um2.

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
   * - buf_x2
     - A
     - input
     - Metal2 track 0, pin tracks 3 and 4
   * - buf_x2
     - X
     - output
     - Metal2 track 3, pin tracks 2 to 5
   * - tiehi
     - L_HI
     - output
     - Metal2 track 2, pin tracks 4 to 6
   * - tielo
     - L_LO
     - output
     - Metal2 track 2, pin tracks 2 to 4
   * - mutex2_fc
     - R0, R1
     - input
     - Metal2 tracks 6 and 9, pin tracks 2 and 3
   * - mutex2_fc
     - G1, G0
     - output
     - Metal2 tracks 0 and 15, pin tracks 2 to 6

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
The deck ``tests/cases/tie_op.cir`` gives the operating point of both extracted cells at tt, with
the kit's models. On this landing's extraction it gave L_HI 10 nV below VDD with NET_LOW at
50.7 mV, and L_LO at 6.8 nV with NET_HIGH 25.8 mV below VDD. tiehi draws 6.4 pA and tielo
7.1 pA from VDD.

Leakage of tiehi and tielo
--------------------------

Every other cell leaks 5.4 to 6.5 times more at ss than at tt, but the tie cells leak less.
Their mean leakage is 7.62 pW at tt against 2.54 pW at ss for tiehi, and 8.56 pW against 1.68 pW
for tielo. The characterised figures agree with the operating points within 0.01 % at both
corners (see the Characterisation document), so the measurement stands, and the reason lies in
the cells.

A tie cell has no device that is off with the full supply across it. In tiehi the pMOS that drives
L_HI is on, with its source, drain and bulk at VDD, so it carries no channel current. The diode
nMOS carries only what flows into NET_LOW. The one path from VDD is therefore the gate current that
tunnels through the pMOS's oxide into NET_LOW and on through the diode to VSS. tielo is the mirror
image, with the current passing through the diode pMOS into the gate of the nMOS that holds L_LO
and through its oxide to VSS. Every other cell has, in each static state, an off device or an off
stack with the full supply across it, whose subthreshold current grows steeply with temperature. Gate tunnelling
depends mostly on the oxide's thickness and on the voltage across it.

``tests/harness/test_tie_leakage.py`` gave these operating points of the extracted cells, with the
kit's models and the characteriser's tolerances. Currents are in pA. The extracted devices are
named X0 (nMOS) and X1 (pMOS) in both cells.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - from VDD
     - output device's gate
     - inner net
   * - tiehi
     - typ_1p20V_25C
     - 6.352
     - 6.352 (X1)
     - NET_LOW at 50.7 mV
   * - tiehi
     - slow_1p08V_125C
     - 2.349
     - 2.349 (X1)
     - NET_LOW at 4.6 mV
   * - tielo
     - typ_1p20V_25C
     - 7.134
     - 7.134 (X0)
     - NET_HIGH 25.8 mV below VDD
   * - tielo
     - slow_1p08V_125C
     - 1.560
     - 1.560 (X0)
     - NET_HIGH 1.1 mV below VDD

The same test then takes each cell from tt to the slow corner one setting at a time. The ss section
of the kit's MOS corner file sets the oxide thickness factors ``sg13g2_lv_nmos_toxo``,
``sg13g2_lv_nmos_toxovo`` and their pMOS pair to 1.04, against 1.00 at tt. The model cards multiply
the oxide thickness of the channel and of the overlaps, 2.24 nm for the nMOS and 1.97 nm for the
pMOS, by these factors. The second step runs tt with those four factors set to the ss values by
``alterparam``, and the third step takes the rest of the ss corner.

.. list-table::
   :header-rows: 1

   * - step
     - tiehi (pA)
     - over the step before
     - tielo (pA)
     - over the step before
   * - tt, 1.20 V, 25 C
     - 6.352
     -
     - 7.134
     -
   * - tt with the ss oxide
     - 1.885
     - 0.30
     - 1.888
     - 0.26
   * - ss, 1.20 V, 25 C
     - 1.672
     - 0.89
     - 1.443
     - 0.76
   * - ss, 1.08 V, 25 C
     - 1.136
     - 0.68
     - 0.757
     - 0.52
   * - ss, 1.08 V, 125 C
     - 2.349
     - 2.07
     - 1.560
     - 2.06

The oxide that is 4 % thicker at ss removes 70 % to 74 % of the current on its own, and the lower
supply takes away a further third to a half of what remains. The heat of 125 C only doubles what is
left. The inputs' gate current of nand2_x1 falls in the same way, from 15.4 pW to 2.7 pW over its
mean, as the Characterisation document shows. The subthreshold current of the other cells rises far
more with the heat than gate current does, and that is why only the tie cells fall from tt to ss.

The test fails unless the output device's gate current is VDD's current within 2 % at both
corners and in every step, and unless the first and last steps give the corners' own operating
points within 0.1 %. The command below ran its 24 tests in 3.9 s, after ``make characterise``.
Its sessions and logs stay in ``build/figure_checks/CELL``.

.. code-block:: sh

   AMBER_BUILD=$PWD/build build/venv/bin/python -m pytest -p no:cacheprovider -rP \
       tests/harness/test_tie_leakage.py

buf_x2
------

buf_x2 is two inverters in series. The first, MNA and MPA, drives the inner net XN, and XN drives X
through two fingers of each channel in parallel, MN1 and MN2, MP1 and MP2. The first inverter has
the sizes of inv_x1 and the output stage twice those, so the first inverter drives a fan-out of two.
The kit's sg13g2_buf_2 has a first stage of nearly the same size (n 0.64 um, p 1.00 um) and an
output stage of n 1.48 um and p 2.24 um, on its 3.78 um row and 9.07 um2. A's capacitance in the
committed typical Liberty is 3.16 fF against inv_x1's 2.81 fF. Most of the difference is the
extracted 0.26 fF between A and XN, which counts twice, as XN swings against A. The delay, energy
and leakage of buf_x2 at both corners are given in the Characterisation document.

Each band holds one active with three gates. The columns from the left are XN, gate A, supply, the
first finger, X, the second finger and supply, so the first inverter shares its supply column with
the first finger, and the two fingers share the X column. At the contacted pitch of 0.51 um the
active is 1.83 um long and fits the five sites with 0.21 um to spare, and the last supply column
stands as far right as the side clearance allows. As each band is one active, every device of a
channel has one width, and the recipe refuses a schematic whose devices differ.

A's gate contact sits on Metal2 track 0 at pin track 3, as in inv_x1, and reaches gate A on a poly
line under XN's strap. The strap runs M1.b right of the A bar and joins XN's two drain columns. A
line on pin track 4 joins it to the contact of the output gates, whose pad keeps Gat.b from gate A
and meets the first finger, and a poly line joins the two finger gates under the X bar. The X column
lies 0.12 um left of Metal2 track 3, where the bar sits, so that bar and column side by side are
0.305 um wide, just over M1.e's width. The bar therefore overlaps the n drain column over 0.235 um
of its height and the p drain column over 0.21 um, as nand2_x1's Y bar does, and no part of X is a
wide line. That limit on the overlap keeps pin track 6 out of the bar.

mutex2_fc
---------

mutex2_fc is the classic full-custom MUTEX of the paper on testable mutual exclusion elements
(section II.B and its Figure 3). U1 = NAND(R0, R1N) drives R0N and U2 = NAND(R1, R0N) drives R1N.
The filter of G0 is MP2 (gate R0N, source R1N, drain N0) and MN1 (gate R0N, source VSS, drain N0),
and the filter of G1 mirrors it with MP1 and MN2. N0 and N1 each drive two inverters, whose inner
nets are G0N and G1N. In each NAND the feedback input sits at the top of the n stack, next to the
output. The schematic keeps the net names R0N, R1N, N0 and N1 and the paper's device names, and
the extracted netlist keeps the net names in lower case.

The sizes are a first choice, to be set by the sizing loop against post-layout delay, energy and
area. The NAND and filter pMOS may be at most 0.815 um wide, since the two lines of each half run
below them in the gate band, and the recipe refuses wider ones. The output stage's first gate is a
plain inverter of N0 or N1. A NAND of N0 and R0 there would be faster, but it would make the
request's branch into it untestable for stuck-at-1, since N0 high implies R0 high, which adds to the
two undetectable faults that the paper's first table allows. The cell's delay, energy and leakage
against the kit's MUTEX are given below. Its tau has not been simulated yet.

Floorplan
~~~~~~~~~

The cell is 16 sites wide and its two halves are mirror images about the centre line. Each half
holds one NAND, at the centre, and the filter and output stage of the other grant, at the outer
side. The left half therefore holds U1, MP1, MN2 and the G1 stage, and its pins are R0 and G1.
That grouping lets the filter's pMOS take its source from the NAND beside it: MP1's source is R0N,
the left half's own NAND output, and it shares that diffusion with U1's pMOS. The nets that cross
the centre are then only R0N and R1N, and each reaches gates alone on the far side.

A half takes five gate columns in two actives. The output stage shares its supply column, and the
filter shares its nMOS source and pMOS source with the NAND, so only one diffusion break falls
inside the half, between N1 and G1N, and one at the centre, between R0N and R1N. With the contacted
pitch of 0.51 um (Cnt.a, twice Cnt.f and the gate) and the extra room that the feedback gate's
contact needs beside the output strap (M1.b and M1.c1), a half fills 3.80 of its 3.84 um. Fifteen
sites would leave 3.60 um a half, 0.20 um short, and no column can give up that much, so the cell
takes 16 sites. That is 25.80 um2, 71 % of the kit's tied-NOR4 MUTEX of two sg13g2_nand2_1 and two
sg13g2_nor4_1 (36.29 um2 on its 3.78 um row), within the specification's goal of 27.1 um2.

Wiring and symmetry
~~~~~~~~~~~~~~~~~~~

Each NAND output has one strap through the gate band at the centre, and each half runs two lines
along the band, the feedback line (the other NAND's output, from the feedback gate to the filter
gate) and the own output's line (from the shared pMOS drain to the strap). The cross-coupling must
pass the centre, where two mirror images of a wire would meet, so each feedback gate reaches the
other half on poly, under its own half's output strap, to a contact whose Metal1 just meets the
other output strap. R1N crosses at the height of the feedback lines, y = 1.665 um, and R0N one poly
pad and Gat.b lower, at y = 1.185 um. These two crossings are the only shapes in which the halves
differ, and they have the same length. The unit test ``mutex2_fc: the halves mirror each other
except where R0N and R1N cross`` mirrors every layer about the centre line and finds no difference
outside the band between the two feedback gates.

The extracted netlist of ``signoff extract signoff/amber.toml`` gives each net its wiring
capacitance. On this landing R0N carries 2.213 fF and R1N 2.206 fF, N0 and N1 1.029 fF each, and
G0N and G1N 1.003 fF each. The harness test ``test_mutex_balance.py`` holds each pair within
0.02 fF, which by the plan's figure of a quarter of a picosecond for 0.1 fF keeps the balance
offset under 0.05 ps.

The review asked three things of the MUTEX recipe. The request, feedback and second output
gates have their contacts on the gate itself. The first output gate is reached over a poly line of
0.67 um from its contact beside N1's strap, because N1 must pass G1N's strap, which spans the gate
band. Each crossing line is 0.74 um long. These lines add tens of ohms, as the resistance
extraction below shows. The grant drains sit 0.09 um inside their Metal2 tracks, since a drain
column centred on the outermost track would put its active within the side clearance, so the bar
covers the column's outer part. The NAND pair, filter and output stages of the two halves are
mirror images to the nanometre.

Parasitics
~~~~~~~~~~

Cells are extracted with ``parasitics = "c"``, capacitance only. We tried ``parasitics = "rc"`` on
this landing, with the cells of the table above. signoff's resistance extraction took 2.6 s against
2.0 s for capacitance only, but it failed on every cell with a pMOS: Magic's resistance extraction
leaves the tapless cell's NWell as a net of its own, the pMOS bodies lose VDD, and the netlist no
longer matches. The resistances it found are small. In mutex2_fc the networks of R0N and R1N sum
to 99.3 ohm each, and the largest single piece in either is 30.7 ohm. Against the
2.2 fF of either net that is about 0.2 ps, far below the gate delays and the resolution time
constant, and equal on both sides, so it does not move the balance offset. Case X01 of the
review, one contact of two missing in the Y drain column of nand2_x1, stays unseen either way.
Case L07, one contact of two missing in a VSS source column of buf_x2, passes the drawn, routed,
model and rebuilt checks of ``signoff run signoff/amber.toml`` with capacitance-only extraction. The two cases are one
weakness of two cells, listed under ``release:cell:nand2_x1`` in ``signoff/pending``. The harness
test ``test_gds_readback.py`` finds such a contact only when it is lost from the written GDS,
because the intent file comes from the same recipe.

Against the kit MUTEX
~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/vs_kit_fc.sp`` runs mutex2_fc and the kit's tied-NOR4 MUTEX side by side in one
ngspice run for the rows fc_tpd_vs_kit, fc_ept_vs_kit and fc_leak_vs_kit. The kit MUTEX is two
sg13g2_nand2_1 and two sg13g2_nor4_1 with all four inputs tied. Each request comes from an
sg13g2_buf_2 driven by a straight ramp, each grant drives four sg13g2_inv_1, and each MUTEX has a
supply of its own, so that its energy is measured apart from the drivers and loads. Every cell is
signoff's extraction. The requests, drivers, loads, run length and the kit MUTEX with its measures are
kept in ``benches/vs_kit.inc``, which the benches of both MUTEXes include, so that both are compared
with the same kit run.

The requests take both MUTEXes through each request alone and through both hand-overs, one event a
step. That gives six arcs, the input events that move a grant, and eight delays, since a hand-over
moves both grants. A delay runs from 50 % of the request to 50 % of the grant, and each crossing must
fall within its own event's step or the run is void. The energy of an arc is VDD times the charge from
the MUTEX's supply over its step, less the standing current of the state it ends in, and it includes
the charge of the load. Leakage is VDD times the supply current in each of the five static states (both
requests low, one high, both high with either grant), averaged over the states. It is taken from
copies of each MUTEX held in one state from the start of the run, because after an event the inner
nodes of the NAND and NOR stacks take microseconds to settle. The copies carry the same loads, whose
gate current adds about 80 pA at tt to each state with a grant high, alike in both cells.

The harness test ``test_vs_kit.py`` simulates each MUTEX alone with the same drivers, loads and
requests and takes its delays and energies from the waveforms. It takes the leakage from an operating
point of each static state, each in a run of its own. All three must agree with the bench closely
enough to catch a factor of 2, a delay taken from the wrong edge or a state left out of the mean. It
also checks that signoff voids the bench when a measure finds no edge in its step or names a node
that does not exist.

``signoff run signoff/amber.toml --only spec`` on commit 60ef434 gave these means.

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - mutex2_fc
     - kit MUTEX
     - ratio
   * - typ_1p20V_25C
     - delay (ps)
     - 216.4
     - 228.7
     - 0.9460
   * - typ_1p20V_25C
     - energy of an arc (fJ)
     - 31.54
     - 35.05
     - 0.8999
   * - typ_1p20V_25C
     - leakage (pW)
     - 391.5
     - 481.2
     - 0.8136
   * - slow_1p08V_125C
     - delay (ps)
     - 348.1
     - 358.0
     - 0.9722
   * - slow_1p08V_125C
     - energy of an arc (fJ)
     - 25.06
     - 27.61
     - 0.9079
   * - slow_1p08V_125C
     - leakage (pW)
     - 1686
     - 1559
     - 1.0815

Delay and energy meet their rows at both corners, and leakage misses its row at slow_1p08V_125C. The
state with both requests low costs it. There mutex2_fc draws 1.46 nA against the kit's 0.63 nA, while
in the other four states it draws 3 to 4 % less than the kit. With both requests low every off device
of the kit MUTEX sits in a stack, the NAND's nMOS pair or the NOR4's chain of four pMOS. Each half of
mutex2_fc adds three single off devices across the full supply, the filter pMOS and the nMOS and pMOS
of its two output inverters. The grants of mutex2_fc rise faster than the kit's (220 ps against
335 ps at tt), and they fall slower (on average 172 ps against 87 ps), because the kit's grant falls through one
NOR4 stage of four parallel nMOS.

The bench ``benches/vs_kit_dft.sp`` runs mutex2_dft against the kit MUTEX in the same way for the rows
dft_tpd_vs_kit, dft_ept_vs_kit and dft_leak_vs_kit, with the same arcs, eight delays, six energies and
five static states. M is held high from the request buffers' supply, in the MUTEX under test and in
each static copy, so that every arc and every state of the leakage mean is of normal mode (design
review case R3). The harness test ``test_vs_kit.py`` checks each of its three ratios against
mutex2_dft and the kit MUTEX simulated apart, as it does for vs_kit_fc. Its figures come with
mutex2_dft's layout, since the bench runs on signoff's extraction of it.
mutex2_dft
----------

mutex2_dft is the testable MUTEX of the paper on testable mutual exclusion elements (section III.A and
its Figure 5). Its layout is drawn from the schematic ``cells/mutex2_dft.spice`` on 21 sites, 33.87 um2,
which is 93 % of the kit's tied-NOR4 MUTEX. The figures of the circuit and of its sizing rules come from
that schematic with the kit's models. Those of the layout and of the comparison with the kit come from
signoff's extraction.

Circuit
~~~~~~~

U1 = NAND(R0, R1N) drives R0N and U2 = NAND(R1, R0N) drives R1N, as in mutex2_fc. The inverter U5
makes the filter input X0 = !R0N and U6 makes X1 = !R1N, so both filter inputs are low at rest and a
vector can set them low. The filter of G0 is MP1 (gate X1, source X0, drain G0) and MN1 (gate X1, G0
to VSS), with MN4 (gate R0N) holding G0 low whenever R0N is high. The filter of G1 mirrors it with
MP2, MN2 and MN5. MP5 and MP6, gated by M, pull X0 and X1 up, so M low is test mode.

.. list-table::
   :header-rows: 1

   * - devices
     - function
     - w / l (um)
   * - XU1NA, XU1NB, XU2NA, XU2NB
     - NAND pull-down stacks, request below, feedback at the output
     - 0.66 / 0.13
   * - XU1PA, XU1PB, XU2PA, XU2PB
     - NAND pull-ups
     - 1.00 / 0.13
   * - XU5P, XU6P
     - U5 and U6 pull-ups
     - 0.66 / 0.13
   * - XU5N, XU6N
     - U5 and U6 weak pull-downs, always present
     - 0.30 / 0.26
   * - XU5NR over XU5NM, XU6NR over XU6NM
     - second pull-downs, gate R0N or R1N over gate M
     - 0.66 / 0.13 each
   * - XMP5, XMP6
     - test-mode pull-ups, gate M
     - 0.50 / 0.13
   * - XMP1, XMP2
     - filter pMOS
     - 0.66 / 0.13
   * - XMN1A, XMN1B, XMN2A, XMN2B
     - filter nMOS, two fingers a side
     - 0.66 / 0.13 each
   * - XMN4, XMN5
     - grant hold-down, gate R0N or R1N
     - 0.15 / 0.13

In normal mode (M high) G0 follows R0 and G1 follows R1 as in mutex2_fc. When R0 wins, R0N falls,
X0 rises to VDD and MP1 passes it to G0, while X1 stays low. In test mode (M low) with both requests
high the latch still holds one winner. The winner's filter input is at VDD, and the loser's is the
divider of its MP5 or MP6 against the weak pull-down of its U5 or U6, near mid-rail, since the second
pull-down is off. Both grants must then stay low. With M low and both requests low, both filter inputs
are such dividers, and MN4 and MN5 hold both grants low.

Departures from the paper's Figure 5
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MN4 is gated by the NAND output R0N in place of the inverter MP3 and MN3 of X0. R0N is already the
complement of X0 as a logic value, so the inverter adds nothing to the logic. Dropping it saves two
devices a side, and MN4 turns on as soon as R0N rises, two gates earlier than through U5 and the
inverter, so G0 falls sooner. In a schematic study with MP3 and MN3 restored, the mean delay against
the kit MUTEX rose from 0.94 to between 1.04 and 1.07, past the dft_tpd_vs_kit row.

The gate on R0N has a cost in testability, which sets MN4's width. With MP1's source stuck at VDD
(the stuck-at-1 on the filter's source input, f in the gate model), MP1 pulls G0 up at rest while MN4
pulls it down. In the paper MN4 is off then, because its inverter reads the same stuck wire. Here MN4
stays on, so a wide MN4 hides the fault. With MN4 at 0.66 um the grant sat at 0.16 VDD at both
corners, read as 0, and no sequence of three input changes showed the fault. MN4 is therefore of the
least width, 0.15 um, where the grant reaches 0.76 VDD at tt and 0.78 VDD at ss with the fault
present. That is above mid-rail, but not a clean logic level, and the transistor-level check of the
fault simulation lists it as a miss (see the Fault simulation document). A longer MN4 would lift the
grant further, but with L = 0.26 um the mean delay against the kit rose to 1.00. Those figures are
from schematic runs of the study that chose the sizes, which are not kept in the repository.

U5 and U6 each have a second pull-down, an nMOS on R0N (or R1N) in series with an nMOS on M. With M
high it lowers U5's switching level below the latch's metastable level, as case S1 of the design
review requires. With M high and the latch undecided, an inverter that switches above the latch's
level lifts one filter input and raises a grant before the latch has decided. A wider single
pull-down would do the same, but it is also the test-mode divider's lower half, so it would pull the
loser's level down and raise the test-mode current (review case T1). The second pull-down is off while
M is low, so the divider and the test-mode current see only the weak XU5N.

Unlike mutex2_fc, and as in Figure 5, the cell has no output stage, so the filter drives the grant.
The test mode exists to show the filter's output while its input is near mid-rail. An output stage
would square up a marginal filter node before the grant, so a weak filter would pass the test. Two
output inverters a side would also add eight devices to the cell.

Sizing rules
~~~~~~~~~~~~

The two harness tests below run the schematic at both corners, with 30 mismatch samples (seed 7) of
the kit's mismatch models where a spread is given. ``test_dft_sizing.py`` checks each rule below and
prints its figures, and ``test_metastable_screen.py`` runs the S1 screen. The command ran their 76
tests in 82 s on commit efe92dd, and every figure in this section is from that run. That commit had
MN4 and MN5 at 0.66 um. A run of the same command on commit f56514b, with them at 0.15 um, gave every
figure to within 0.2 mV and 0.001 VDD. The sessions stay in ``build/figure_checks/mutex2_dft_schematic``.

.. code-block:: sh

   AMBER_BUILD=$PWD/build build/venv/bin/python -m pytest -p no:cacheprovider -rP \
       tests/harness/test_dft_sizing.py tests/harness/test_metastable_screen.py

The bounds on the test-mode level, the grants and the test-mode current are the locked rows
midrail_filter_in, midrail_grant and midrail_test_current, which the test reads from
``signoff/amber.limits.toml``.

Filter nMOS against filter pMOS
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The filter nMOS is at least twice as wide as the filter pMOS. MN1 is two fingers of 0.66 um against
MP1's 0.66 um, a ratio of 2. In test mode with R0 the winner, X0 is at VDD and MN4 is off, so the G0
side is an inverter of X1 whose pMOS source is at VDD, with X1 near mid-rail. MN1 must hold G0 under
0.10 VDD against a half-on MP1 (review case R2).

With X1 at VDD/2, MP1 is saturated, and MN1, with 0.1 VDD across it, is deep in its linear region.
Each measured alone at those voltages, MP1 gives 10.04 uA at tt, or 15.2 uA per um, and MN1 takes
13.64 uA, or 10.3 uA per um. MN1 must therefore be at least 1.47 times as wide as MP1 to hold G0 at
0.1 VDD with X1 at VDD/2. At ss the figures are 6.89 and 4.24 uA per um, which gives 1.63. The ratio
of 2 keeps the grant low with X1 somewhat below VDD/2, as the sweep of X1 shows.

.. list-table::
   :header-rows: 1

   * - corner
     - X1 at which G0 reaches 0.10 VDD
     - the same with one nMOS finger
     - X1 in test mode
   * - typ_1p20V_25C
     - 0.481 VDD
     - 0.510 VDD
     - 0.527 VDD
   * - slow_1p08V_125C
     - 0.487 VDD
     - 0.515 VDD
     - 0.607 VDD

At nominal the grants in test mode are 0.022 VDD at tt and 0.003 VDD at ss. Under mismatch the test
mode is weak at tt. In 5 of the 30 samples a grant rose above 0.10 VDD, the highest to 0.340 VDD.
The loser's input spreads down to 0.459 VDD there (see the test-mode level below), below the nominal
hold level of 0.481 VDD. At ss no sample passed 0.019 VDD. The midrail_grant row is judged at nominal,
so the cell meets it, but a test at tt would reject some parts whose filter works.

Test-mode level
^^^^^^^^^^^^^^^

With M low and R0 the winner, X1 is the divider of MP6 (gate M, 0.50 um) against XU6N (0.30 /
0.26 um), and X0 likewise when R1 wins. Measured alone with the full supply across it, MP5 gives
106.2 uA at tt and XU5N 97.8 uA. Taken as two resistors of VDD over those currents, the divider sits
at 106.2 / (106.2 + 97.8) = 0.520 VDD. At ss the currents are 60.4 and 50.9 uA, which gives
0.543 VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - winner
     - nominal (VDD)
     - least
     - greatest
     - mean
     - sigma
   * - typ_1p20V_25C
     - R0
     - 0.5271
     - 0.4594
     - 0.5872
     - 0.5214
     - 0.0315
   * - typ_1p20V_25C
     - R1
     - 0.5271
     - 0.4588
     - 0.5910
     - 0.5271
     - 0.0313
   * - slow_1p08V_125C
     - R0
     - 0.6066
     - 0.5313
     - 0.6619
     - 0.5989
     - 0.0317
   * - slow_1p08V_125C
     - R1
     - 0.6066
     - 0.5358
     - 0.6702
     - 0.6053
     - 0.0314

The resistor picture holds at tt but misses most of the rise at ss. Both devices are close to
saturation at the divider, so the level moves until two nearly flat currents agree, and a small change
in their ratio moves it far. MP5's current over XU5N's rises from 1.09 at tt to 1.19 at ss. The same
sensitivity gives the spread over the samples and the steps of the width table below, where 0.05 um
on MP5 and MP6 moves the level by 0.06 to 0.08 VDD around the drawn width. Two resistors would move it
by about 0.025 VDD.

.. list-table::
   :header-rows: 1

   * - MP5 and MP6 (um)
     - level at tt (VDD)
     - level at ss (VDD)
     - current at tt, both requests low (uA)
     - current at ss (uA)
   * - 0.40
     - 0.3647
     - 0.4331
     - 152.7
     - 83.9
   * - 0.45
     - 0.4471
     - 0.5285
     - 164.2
     - 89.0
   * - 0.50 (drawn)
     - 0.5271
     - 0.6066
     - 172.2
     - 92.2
   * - 0.55
     - 0.5938
     - 0.6645
     - 177.3
     - 94.1
   * - 0.60
     - 0.6457
     - 0.7072
     - 180.6
     - 95.4

The plan aims the level at 0.55 to 0.60 VDD at both corners. The drawn sizes land at 0.527 VDD at tt,
below the aim, and at 0.607 VDD at ss, just above it and 0.013 VDD under the band's upper edge. The
sizes were not moved. The level rises by 0.08 VDD from tt to ss, more than the aim's width, so no
width of MP5 puts both corners inside the aim. The next width up, 0.55 um, would take ss past the band
to 0.665 VDD, and the next down, 0.45 um, would take tt below it. The band is judged at nominal, but
the spread of 0.13 VDD over the samples at each corner reaches above the band at ss, and at tt below
the filter's hold level. Wider and longer MP5 and XU5N would have a smaller threshold sigma. That
choice is left to the sizing loop.

Test-mode current
^^^^^^^^^^^^^^^^^

With M low and both requests low, both NAND outputs are high, and both dividers conduct. Each side
carries at most XU5N's saturated current with the full supply across it, 97.8 uA at tt and 50.9 uA at
ss, so the cell draws under 196 uA at tt and 102 uA at ss. The operating point gives less, because
XU5N has only the divider's level across it.

.. list-table::
   :header-rows: 1

   * - corner
     - both requests low (uA)
     - greatest of the samples (uA)
     - one winner (uA)
     - estimate (uA)
   * - typ_1p20V_25C
     - 172.2
     - 179.2
     - 92.9
     - 196
   * - slow_1p08V_125C
     - 92.2
     - 96.2
     - 47.1
     - 102

Every figure lies within the midrail_test_current row.

U5 and U6 against the latch's metastable level
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

U5's switching level is the input at which X0 equals R0N, from a DC sweep of R0N with M and both
requests high. The latch's metastable level is the level of R0N at which U1's own output equals it,
found as described under the S1 screen below. The kit gives each device a threshold sigma of
A / sqrt(W L), with W L in um2 and A = 0.0039 V um for the nMOS and 0.0022 V um for the pMOS in
``sg13g2_moslv_mismatch.lib``. The test moves one device's threshold by its sigma at a time and sweeps
U5 again. The root sum of squares of the shifts is the sigma of the switching level.

.. list-table::
   :header-rows: 1

   * - device
     - W L (um2)
     - threshold sigma (mV)
     - shift at tt (mV)
     - shift at ss (mV)
   * - XU5P
     - 0.0858
     - 7.51
     - -2.95
     - -3.08
   * - XU5N
     - 0.0780
     - 13.96
     - +2.99
     - +2.86
   * - XU5NR
     - 0.0858
     - 13.31
     - +3.19
     - +3.18
   * - XU5NM
     - 0.0858
     - 13.31
     - +0.03
     - +0.03

.. list-table::
   :header-rows: 1

   * - corner
     - metastable level (V)
     - U5 switches at (V)
     - margin (mV)
     - sigma (mV)
     - margin over sigma
   * - typ_1p20V_25C
     - 0.6133
     - 0.5467
     - 66.7
     - 5.27
     - 12.7
   * - slow_1p08V_125C
     - 0.5510
     - 0.4938
     - 57.3
     - 5.27
     - 10.9

The margin exceeds 3 sigma at both corners. XU5NM barely moves the level, since it is a switch fully on
in series. The margin to the switching level alone does not decide case S1, though. What counts is
whether X0 stays low with U5's input at the metastable level, and U5's gain sets how far above its
switching level that input may go. U5's output reaches the screen's limit of 0.25 VDD at an input of
0.567 V at tt and 0.513 V at ss, 46 mV and 38 mV below the metastable level. The latch's own mismatch
also moves the NAND outputs at the metastable point. Over the 30 samples of the screen, R0N and R1N
there range from 0.600 to 0.632 V at tt and from 0.536 to 0.570 V at ss, with a sigma of 7.7 and
7.6 mV. The screen takes all of this into account, and it is the pass filter.

The S1 screen
^^^^^^^^^^^^^

``tests/harness/metastable_screen.py`` holds the screen, which the sizing loop is to call on its
variants. With M, R0 and R1 high, a source holds R0N, since a nodeset alone lets the operating point
fall into a stable state under mismatch (review case T9). In each sample the source is swept from
0.1 VDD below ground to 0.1 VDD above VDD, and its current crosses zero at three levels where U1's
output equals the held one. The outer two are the stable states and the middle one is the metastable
point. An operating point with R0N held at the middle crossing gives X0 and X1. The screen passes when both
filter inputs lie below 0.25 VDD in every sample. It fails when a sweep has other than three crossings,
when the operating point is not at the middle one, when a sample's run fails, or when fewer samples
come back than were asked for.

.. list-table::
   :header-rows: 1

   * - corner
     - highest filter input
     - sample
     - samples at or above the limit
   * - typ_1p20V_25C
     - 0.078 VDD
     - 6
     - 0
   * - slow_1p08V_125C
     - 0.093 VDD
     - 6
     - 0

The planted test bug ``tests/faults/mutex2_dft_plain_inverters.patch`` makes U5 and U6 plain
inverters of 0.15 um devices. In the same run at tt this variant switches 59.4 mV below the metastable
level against a sigma of 10.75 mV, well over 3 sigma, yet it fails the screen in 2 of the 30 samples,
the worst at 0.259 VDD. Its output reaches 0.25 VDD at an input of 0.587 V, only 26 mV below the
metastable level.

Layout
~~~~~~

The recipe ``draw_mutex2_dft`` in ``src/cells/testable_mutex.cpp`` draws two halves that are mirror
images about the centre line. The n row of the left half runs from the cell side through G0, MN1A,
VSS, MN1B, G0, MN4, VSS, U5N, X0, U5NR, U5S, U5NM, VSS, U1NA, U1S and U1NB to R0N at the centre.
Above it the p row holds MP1 over MN1A on a diffusion of its own, then U5P over U5N, MP5 over U5NM and
the NAND's pMOS over its nMOS in one diffusion, whose VDD node at the centre both halves share. MN4
and U5N are narrower than the row, so their gates sit Gat.d from the wider diffusion on each side,
which costs 0.06 um at MN4 and 0.19 um at U5N, its longer gate included.

In the gate band, poly joins the gates of R0N, from a contact beside U5NR through U5NR and under U5's
strap to U5N with U5P and on to MN4, and joins MN1A with MN1B. The NAND outputs cross the centre on
poly as in mutex2_fc. X0, X1 and M cannot pass the straps of the NAND outputs on Metal1, so each
crosses on a Metal2 line, X0 at y = 2.03 um, M at 2.44 um and X1 at 2.85 um. They lie above the
access stubs of the request and M bars, which take pin tracks 2 and 3, so no access point of those
pins is lost. The lines are in the LEF as Metal2 obstructions. X0 and X1 carry Metal1 labels on their
straps, so that a bench can probe them in the extracted netlist. The halves differ only in the
crossings within a micron of the centre and in the three lines with their vias, which the unit test
``mutex2_dft: the halves mirror each other but for the crossings`` checks layer by layer.

The active of a half spans 4.63 um, and with the edge clearance at the side and half of Act.b at the
centre a half needs 4.92 um. Twenty sites would give 4.80 um a half, so the cell takes 21. The area
goal of 36.3 um2 allows 22.

``signoff run signoff/amber.toml`` passes drc, abutment, lvs, pex, lef and original for the cell.
``amber-arbiter access`` counts 2 access points on R0 and R1, 4 on M (two bars) and 5 on G0 and G1.

Against the kit MUTEX
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/amber.toml vs_kit_dft --corner CORNER`` on commit f56514b, on signoff's
extraction, gave these ratios of mutex2_dft over the kit MUTEX, with M held high.

.. list-table::
   :header-rows: 1

   * - corner
     - tpd_ratio
     - ept_ratio
     - leak_ratio
   * - typ_1p20V_25C
     - 0.959
     - 0.940
     - 1.015
   * - slow_1p08V_125C
     - 0.970
     - 0.949
     - 1.346

All three meet their rows. The schematic gave a delay ratio of 0.94 at tt, so the extracted wiring
adds about 2 %.

Metastable bench
~~~~~~~~~~~~~~~~

The bench ``benches/metastable_dft.sp`` holds mutex2_dft at its balance offset with M high and bounds
the grant that the latch does not give, for the row dft_metastable_grant (design review case S1). Where
the S1 screen above holds the schematic's latch at its metastable point in DC, this bench lets the
extracted cell resolve in a transient. It has the drivers and loads of the vs_kit benches, a
sg13g2_buf_2 on each request and four sg13g2_inv_1 on each grant, and M is held high from the buffers'
supply. mutex2_fc has no run in it, since its output stage would square up the filter node whatever
its filter does (review case T8).

Both requests are ramps of 100 ps from B sources, which set no breakpoints, because PWL sources offset
by 1e-17 s or less stop ngspice at tight tolerances (review case T5). R1's delay behind R0, the
offset, is the voltage of a DC source in picoseconds, which the deck's control section alters between
transients. Each run of the deck is one mismatch sample, and the alterations keep the sample's devices,
so each sample finds its own balance offset.

#. A run at each end of a bracket of -20 to +20 ps, over 3 ns, must give the earlier request its
   grant. The later of these two grants sets the short window of the search, which ends at three
   times its time (1.50 ns at tt without mismatch).
#. Each search step runs at the middle of the bracket over the short window. The grant that is high
   at the end wins the step and moves the bracket's end on its side. A step that ends with no grant
   high lies closer to balance than the window resolves and ends the search at its offset. Otherwise
   the search ends after 19 steps, when the bracket is no wider than 1e-16 s (review case T4).
#. The final run, at the middle of what is left of the bracket, lasts 10 ns. The grant that is high
   at its end is the winner, and ``loser_grant`` is the other grant's peak over the whole run as a
   share of VDD.

The deck also prints the balance offset (``balance_offset_ps``), the number of steps
(``search_steps``) and the resolution time (``resolution_ps``), from the later request's 50 % point at
the cell's pin to the winner's. It prints an error, which voids the run in signoff, when an end of the
bracket gives no grant or the other one, when both grants are high at the end of a step, or when the
final run does not end with exactly one grant high. The bracket is wider than the plan's 15 steps
allow, because mismatch in the request buffers and in the latch spreads the balance offset from
-11.3 to +12.5 ps over the samples at ss.

``signoff sim signoff/amber.toml metastable_dft --corner CORNER -j 2`` on commit 909b79a ran the 30
samples of the row (seeds 1 to 30) at each corner. signoff judges the row at tt alone, since it runs a
row's samples at the typical corner, so the run at ss is for information.

.. list-table::
   :header-rows: 1

   * - corner
     - loser_grant (VDD)
     - balance offset (ps)
     - resolution time (ps)
     - search steps
     - runs, first start to last end (s)
   * - typ_1p20V_25C
     - 0.0200 to 0.0231
     - -6.17 to +6.87
     - 861 to 1260
     - 19
     - 210
   * - slow_1p08V_125C
     - 0.0185 to 0.0245
     - -11.30 to +12.48
     - 1584 to 1922
     - 19
     - 224

Every sample meets the row's 0.10 VDD by a factor of four. Each search ran its 19 steps, and no step
ended without a winner. The times are those that ``scripts/bench_times.py`` reads from the run
folders, on two cores that other jobs shared. The whole command took 217 s at tt and 229 s at ss. In
``signoff run signoff/amber.toml --only spec,lock -j 2`` on commit 829f54b the row passed with the
same 30 values, its runs spanned 165 s, and the spec group took 255 s with the vs_kit benches.

A run at tt without mismatch, from a copy of the deck that also wrote the final run's waveforms, shows
where the peak comes from. The latch nodes hung within 10 mV of 0.614 V for 410 ps, while both
filter inputs stayed below 0.07 V and both grants within 3 mV of ground. The loser's grant peaked at
0.021 VDD as the winner's filter input rose through mid-rail, once the latch had resolved.

``tests/harness/test_metastable_bench.py`` tests the search. It runs the bench without mismatch as
committed and with a capacitor of 1 fF on R0N or on R1N, which moved the balance offset from
+0.008 ps to +3.707 ps and -2.971 ps. In each of the three searches the winner flipped from G0 to G1
and back, and the test bisects each search again from the winners in its log and requires the same
steps and final offset. A capacitor of 20 fF on either node takes the balance out of the bracket, and
a final window of 0.6 ns ends before the decision. All three runs fail. The reader and the bisection
are also tested on logs written in the test, with the balance on either side, a step without a
winner, and logs that are garbled, short or stray from the bisection. The offsets above are from the
command below on commit 829f54b, which ran these tests and those of ``scripts/bench_times.py``, 39 in
all, in 48 s.

.. code-block:: sh

   AMBER_BUILD=$PWD/build build/venv/bin/python -m pytest -p no:cacheprovider -rP \
       tests/harness/test_metastable_bench.py tests/harness/test_bench_times.py

Functional models
-----------------

The Verilog model of each MUTEX answers requests that rise in the same time step from rest with
exactly one grant, and the winner is selected by the macro ``AMBER_MUTEX_WINNER`` (0 by default).
The harness test ``test_mutex_verilog.py`` runs mutex2_fc's model in Icarus Verilog for both
winners. The Liberty statetable states the same entry, with R0 as the winner. signoff's logic
vectors for mutex2_fc never raise both requests together, since the extracted cell's balance offset
picks the winner then, so that entry is compared with the transistors by no check. This is case S2
of the design review.

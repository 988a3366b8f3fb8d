Fault simulation
================

``amber-arbiter faults`` recomputes the collapsed stuck-at fault tables of a MUTEX from a gate-level
model, as the paper on testable mutual exclusion elements does in its section on design for
testability. It finds the shortest test of every collapsed fault, prints whether the fault is
detectable, and prints the coverage it computed. No figure in this document was typed in. The tables
at its end are written by ``make faults`` from the tool's output, and a harness test fails when they
differ from what the tool prints now.

Gate models
-----------

A model is a ``.gates`` file with one statement a line. Nets are named, and every net has exactly one
driver, an input port or a component. A ``#`` starts a comment.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - statement
     - meaning
   * - ``cell NAME``
     - the cell the model stands for
   * - ``input R0=0 R1=0 M=1``
     - input ports with their values in the reset state
   * - ``output G0 G1``
     - output ports
   * - ``nand NAME IN IN... -> OUT``
     - NAND of two inputs or more; ``nor`` likewise
   * - ``inverter NAME IN -> OUT``
     - inverter
   * - ``filter NAME gate=NET source=NET -> OUT``
     - the paper's metastability-filter component, 1 when its gate input is 0 and its source input
       is 1, else 0
   * - ``pullup NAME NET ENABLE``
     - holds NET at 1 while ENABLE is 0
   * - ``label LABEL SEGMENT``
     - the paper's wire label of a segment
   * - ``terminals SEGMENT DEVICE.T...``
     - the schematic's device terminals (``d``, ``g``, ``s``) that a branch stands for; ``DRIVER>NET``
       names the driver's own terminals on a net with fan-out, and ``PULLUP>NET`` those of a pull-up

A model that cannot be read stops the tool before any table, with the file and line at fault. That
includes an unknown statement, a garbled line, a net read but driven by nothing, a net with two
drivers, a net read by nothing and a model without input or output ports. A cell's model is read
from ``cells/CELL.gates`` and checked against ``cells/CELL.spice``. Its ports must be the
schematic's signal ports, its nets must be nodes of the schematic, every named terminal must sit on
the segment's net, and the driver and branches of a net with fan-out must name each terminal on that
net exactly once. A branch tied at transistor level then stands for every device terminal it
reaches (finding T6 of the design review of the test-mode and metastability additions).

Segments and faults
-------------------

Every wire segment carries a stuck-at-0 (SA0) and a stuck-at-1 (SA1). A net with one reader is one
segment. A net with several readers has a stem and a branch for each reader, named ``R0N`` and
``R0N>U2``. A pull-up is an attribute of its net, not a driver, so a pulled-up net has one more
segment, its driver's part before the pull-up point, named ``U5>X0`` (finding T7). A fault there
leaves the pull-up working, while a fault on the stem ``X0`` overrides it. The pull-up's enable is
read through its own branch of M.

The list is collapsed in two steps. Equivalence joins each NAND input's SA0 with the output's SA1,
each NOR input's SA1 with the output's SA0, and both faults of an inverter's input with the opposite
faults of its output. A class is named by a port where it holds one, and otherwise by its segment
that comes first in the model. Dominance then drops a NAND output's SA0 and a NOR output's SA1. The
filter component is not collapsed, since the paper keeps G0 SA0 beside the filter input faults that
are equivalent to it at gate level, and at transistor level they are different faults. No rule
drops the faults of a stem as such.

Tests
-----

A test is a sequence of input vectors that starts from the reset state (requests low, M high) and
changes one input a step, of up to three steps unless ``--length`` says otherwise. The model starts
with every net unknown, so the reset state itself is the first vector and a fault can be found there.
After each change the circuit is evaluated to a fixed point in three-valued logic, by Eichelberger's
two passes. The changed input is first set to unknown and the values may only move to unknown, and
then the new value is applied and the values may only settle. An output that does not settle, as in
a race of the cross-coupled NANDs, stays X. A fault is detected at a step where an output is known
both without and with the fault and the two differ. X is never a detection. Sequences are tried in
order of length, so the test in the table is a shortest one whatever the order of the inputs. A fault
with no test within the limit is listed as undetectable, and its row says up to which length it was
searched.

The paper's models
------------------

The paper's figures did not survive in our copy of it, so both models are rebuilt from its text and
from the tests in its tables. They are ``tests/cases/gates/paper_fc.gates`` and
``tests/cases/gates/paper_dft.gates``. The harness compares their collapsed lists and detectability
with Tables I and II, which are kept with the paper's title in ``tests/fixtures``. The chosen test
vectors may differ from the paper's.

In the first figure, U1 and U2 drive R0N and R1N, and each fans out to the other NAND and to both
filter components. MF0 (gate R0N, source R1N) gives G0, and MF1 gives G1. The labels follow from the
tests of Table I and from the paper's text, which says that c stuck at 1 lets G1 follow a metastable
input. Label c is R0N's branch to MF1's source input, d its branch to MF0's gate input and e its
branch to U2, and the primes mark R1N's branches. The paper counts 28 faults before collapsing on its
first figure, and our model has 12 segments and 24 faults. We cannot tell from the text which two
further segments the figure carries, and its collapsed list of 18 faults is reproduced as it stands.

Figure 5(b) adds the inverters U5 and U6, which make the filter inputs X0 and X1, and the pull-ups
PU1 and PU2 on them. With the grants swapped, MF0 (gate X1, source X0) gives G0. The paper says
that MP1 connects to f and MN1 to d', which places f at MF0's source and d' at its gate. Label b is
R0N's branch to U5, c is U5's part of X0 before the pull-up point, g is the rest of X0 up to its
fan-out, and h is M's branch to PU1. Faults on c are then equivalent to those on b, and the table
lists g but not c, as Table II does. MP3, MN3 and MN4 only give the filter node a strong 0 when both
filter inputs are 0, which the filter component already outputs, so the gate model leaves them out.

Both tables are reproduced. The first figure's model leaves c and c' stuck at 1 undetectable, as the
paper finds, and every fault of the second is detected. Where our test and the paper's differ, both
are tests, and one row differs in its faulty output as well. With e stuck at 1, raising R1 while G0
is held drops R1N, and the paper shows both grants low. Our fixed point goes on, since U1 then sees
R1N low and lifts R0N again, and G1 rises. Either way the fault is detected.

Our cells' models
-----------------

``cells/mutex2_fc.gates`` models mutex2_fc with its output stage, two inverters on each filter node.
Its labels are those of the paper's first figure, and its segment table below maps every net and
branch to the schematic's nets and device terminals. It must leave exactly c and c' stuck at 1
undetectable, the filter's source-side branches, as the paper's first figure does. That is a harness
test.

``cells/mutex2_dft.gates`` models mutex2_dft with the components and labels of the paper's Figure
5(b), and its segment table below maps it onto ``cells/mutex2_dft.spice``. The tool finds all 32 of
its collapsed faults detectable, which is a harness test too. The schematic departs from the figure
in three places that the model must account for, and the transistor-level check below shows where
the model falls short.

MN4 is gated by R0N, not by an inverter of X0, and MN5 by R1N. The model has no component for them,
so MN4's gate is a terminal of R0N's branch to U5 (b), which already carries U5's gates beside it,
and MN5's gate one of b'. Tying b to a rail then ties MN4's gate with U5's, and the model's outputs
hold for b's faults. Stuck at 0 turns U5's output high and MN4 off, and stuck at 1 holds X0 low and
MN4 on. On R0N's branch to U2 (e), MN4 would hold G0 low already at the first step of e's test,
where the model has G0 high.

U5's second pull-down, XU5NR over XU5NM, changes no logic value of U5 and is not a component of its
own. XU5NR's gate lies on b and its drain on U5's part of X0 (c), with U5's other devices. XU5NM's
gate lies on M's branch to PU1 (h), so h stands for MP5's gate and XU5NM's gate together, and h'
for MP6's and XU6NM's.

The paper's MP3 and MN3 are gone, so the filter's source branch X0>MF0 (f) stands for XMP1's
source alone. That is the branch the transistor-level check ties for finding T6.

Transistor-level check
----------------------

The gate model is an abstraction, so ``tests/harness/test_fault_transistors.py`` checks it against
the transistors of both cells at tt. It copies the schematic, ties every device terminal that a
branch stands for to its rail, and runs ngspice on both copies side by side. A grant counts as 0
below 0.2 VDD and as 1 above 0.8 VDD, and a level between fails the test.

In mutex2_fc, with c stuck at 0 (XMP1's source tied to VSS) the simulator's test raises R1, and the
grants of both copies must equal the simulator's fault-free and faulty outputs. With c stuck at 1
(XMP1's source tied to VDD) each of the eight sequences of three single-input changes from reset is
run, and the grants must not differ from the untied schematic's after any step.

In mutex2_dft the check runs the simulator's test of seven faults on branches that stand for more
than one device or that T6 names, and requires the simulator's outputs of both copies. Four agree,
b stuck at 0 and at 1, f stuck at 0 and d' stuck at 1. Three do not, and stand in the harness as
expected failures (``xfail``). In each, a filter input is high while the NAND output on its side is
high, so MN4 or MN5 pulls the grant down where the model's filter component drives it high. The
levels below are from the harness run of ``test_fault_transistors.py`` at tt on commit f56514b, with
MN4 and MN5 at 0.15 um.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 14 46

   * - fault
     - simulator's test
     - simulator's faulty grants
     - ngspice's faulty grants
     - cause
   * - h SA0
     - {0,0,1}
     - {1,0}
     - {0,0}
     - MP5 lifts X0 toward mid-rail against U5's weak pull-down, and MN4 holds G0 below 0.2 VDD.
   * - h SA1
     - {0,0,0}
     - {0,1}
     - {0,0}
     - With M low, X0 stays low without MP5, MP6 lifts X1 toward mid-rail, and MN5 holds G1
       below 0.2 VDD.
   * - f SA1
     - {0,0,1}
     - {1,0}
     - G0 at 0.76 VDD
     - MP1 pulls G0 up from VDD against MN4, and G0 settles between the check's logic levels.

A second test asks whether the grants of the tied copy differ from the schematic's after any step of
any of the 27 sequences of three single-input changes from reset. For h stuck at 0 they do, when R1
rises with R0 low and G1 stays low, since X0 sits near mid-rail. For h stuck at 1 they do, when M
falls while G1 is held and G1 stays high, since X0 stays low. The verdict of both h faults therefore
holds, with a longer test than the simulator's. For f stuck at 1 the same test stops at the first
step, where G0 settles at 0.76 VDD, and that is the fourth expected failure. With MN4 at 0.66 um, as
first drawn, G0 sat at 0.16 VDD instead and no sequence changed a grant, so MN4 was narrowed to
the least width (see the cells document). At 0.76 VDD a grant read at mid-rail shows the fault, but
the check asks for a clean logic level, so the simulator's coverage of 32 of 32 still overstates
the cell's at the check's levels. f' stuck at 1 is the mirror image of f and was not simulated.

Tables
------

The tables below hold each model's collapsed faults with their tests, and for a cell the schematic's
nets and device terminals that each segment stands for.

.. generated by make faults: amber-arbiter faults --rst tests/cases/gates/paper_fc.gates tests/cases/gates/paper_dft.gates mutex2_dft mutex2_fc. Edit the models, not the tables below.

paper_fc
~~~~~~~~

The model ``tests/cases/gates/paper_fc.gates`` has 12 segments, 24 faults, 20 after equivalence, 18 after dominance. Its tests are sequences of up to 3 single-input changes from the reset state {R0,R1} = {0,0}.

====  =====  ==========  ===================  ============  ============
node  fault  detectable  test                 fault-free    faulty
====  =====  ==========  ===================  ============  ============
R0    SA0    yes         {1,0}                {1,0}         {0,0}
R0    SA1    yes         {0,0}                {0,0}         {1,0}
R1    SA0    yes         {0,1}                {0,1}         {0,0}
R1    SA1    yes         {0,0}                {0,0}         {0,1}
G0    SA0    yes         {1,0}                {1,0}         {0,0}
G0    SA1    yes         {0,0}                {0,0}         {1,0}
G1    SA0    yes         {0,1}                {0,1}         {0,0}
G1    SA1    yes         {0,0}                {0,0}         {0,1}
e     SA1    yes         {1,0}->{1,1}         {1,0}->{1,0}  {1,0}->{0,1}
d     SA0    yes         {0,0}                {0,0}         {1,0}
d     SA1    yes         {1,0}                {1,0}         {0,0}
c     SA0    yes         {0,1}                {0,1}         {0,0}
c     SA1    no          none within 3 steps  -             -
e'    SA1    yes         {0,1}->{1,1}         {0,1}->{0,1}  {0,1}->{1,0}
c'    SA0    yes         {1,0}                {1,0}         {0,0}
c'    SA1    no          none within 3 steps  -             -
d'    SA0    yes         {0,0}                {0,0}         {0,1}
d'    SA1    yes         {0,1}                {0,1}         {0,0}
====  =====  ==========  ===================  ============  ============

The coverage is 16 of 18 collapsed faults, 88.9 %.


paper_dft
~~~~~~~~~

The model ``tests/cases/gates/paper_dft.gates`` has 21 segments, 42 faults, 34 after equivalence, 32 after dominance. Its tests are sequences of up to 3 single-input changes from the reset state {R0,R1,M} = {0,0,1}.

====  =====  ==========  ================  ============  ============
node  fault  detectable  test              fault-free    faulty
====  =====  ==========  ================  ============  ============
R0    SA0    yes         {1,0,1}           {1,0}         {0,0}
R0    SA1    yes         {0,0,1}           {0,0}         {1,0}
R1    SA0    yes         {0,1,1}           {0,1}         {0,0}
R1    SA1    yes         {0,0,1}           {0,0}         {0,1}
M     SA0    yes         {1,0,1}           {1,0}         {0,0}
M     SA1    yes         {1,0,1}->{1,0,0}  {1,0}->{0,0}  {1,0}->{1,0}
G0    SA0    yes         {1,0,1}           {1,0}         {0,0}
G0    SA1    yes         {0,0,1}           {0,0}         {1,0}
G1    SA0    yes         {0,1,1}           {0,1}         {0,0}
G1    SA1    yes         {0,0,1}           {0,0}         {0,1}
h     SA0    yes         {0,0,1}           {0,0}         {1,0}
h     SA1    yes         {0,0,0}           {0,0}         {0,1}
h'    SA0    yes         {0,0,1}           {0,0}         {0,1}
h'    SA1    yes         {0,0,0}           {0,0}         {1,0}
e     SA1    yes         {1,0,1}->{1,1,1}  {1,0}->{1,0}  {1,0}->{0,1}
b     SA0    yes         {0,0,1}           {0,0}         {1,0}
b     SA1    yes         {1,0,1}           {1,0}         {0,0}
e'    SA1    yes         {0,1,1}->{1,1,1}  {0,1}->{0,1}  {0,1}->{1,0}
b'    SA0    yes         {0,0,1}           {0,0}         {0,1}
b'    SA1    yes         {0,1,1}           {0,1}         {0,0}
g     SA0    yes         {1,0,1}           {1,0}         {0,0}
g     SA1    yes         {0,0,1}           {0,0}         {1,0}
f     SA0    yes         {1,0,1}           {1,0}         {0,0}
f     SA1    yes         {0,0,1}           {0,0}         {1,0}
d     SA0    yes         {0,0,0}           {0,0}         {0,1}
d     SA1    yes         {0,1,1}           {0,1}         {0,0}
g'    SA0    yes         {0,1,1}           {0,1}         {0,0}
g'    SA1    yes         {0,0,1}           {0,0}         {0,1}
d'    SA0    yes         {0,0,0}           {0,0}         {1,0}
d'    SA1    yes         {1,0,1}           {1,0}         {0,0}
f'    SA0    yes         {0,1,1}           {0,1}         {0,0}
f'    SA1    yes         {0,0,1}           {0,0}         {0,1}
====  =====  ==========  ================  ============  ============

The coverage is 32 of 32 collapsed faults, 100.0 %.


mutex2_dft
~~~~~~~~~~

The model ``cells/mutex2_dft.gates`` has 21 segments, 42 faults, 34 after equivalence, 32 after dominance. Its tests are sequences of up to 3 single-input changes from the reset state {R0,R1,M} = {0,0,1}.

====  =====  ==========  ================  ============  ============
node  fault  detectable  test              fault-free    faulty
====  =====  ==========  ================  ============  ============
R0    SA0    yes         {1,0,1}           {1,0}         {0,0}
R0    SA1    yes         {0,0,1}           {0,0}         {1,0}
R1    SA0    yes         {0,1,1}           {0,1}         {0,0}
R1    SA1    yes         {0,0,1}           {0,0}         {0,1}
M     SA0    yes         {1,0,1}           {1,0}         {0,0}
M     SA1    yes         {1,0,1}->{1,0,0}  {1,0}->{0,0}  {1,0}->{1,0}
G0    SA0    yes         {1,0,1}           {1,0}         {0,0}
G0    SA1    yes         {0,0,1}           {0,0}         {1,0}
G1    SA0    yes         {0,1,1}           {0,1}         {0,0}
G1    SA1    yes         {0,0,1}           {0,0}         {0,1}
h     SA0    yes         {0,0,1}           {0,0}         {1,0}
h     SA1    yes         {0,0,0}           {0,0}         {0,1}
h'    SA0    yes         {0,0,1}           {0,0}         {0,1}
h'    SA1    yes         {0,0,0}           {0,0}         {1,0}
e     SA1    yes         {1,0,1}->{1,1,1}  {1,0}->{1,0}  {1,0}->{0,1}
b     SA0    yes         {0,0,1}           {0,0}         {1,0}
b     SA1    yes         {1,0,1}           {1,0}         {0,0}
e'    SA1    yes         {0,1,1}->{1,1,1}  {0,1}->{0,1}  {0,1}->{1,0}
b'    SA0    yes         {0,0,1}           {0,0}         {0,1}
b'    SA1    yes         {0,1,1}           {0,1}         {0,0}
g     SA0    yes         {1,0,1}           {1,0}         {0,0}
g     SA1    yes         {0,0,1}           {0,0}         {1,0}
f     SA0    yes         {1,0,1}           {1,0}         {0,0}
f     SA1    yes         {0,0,1}           {0,0}         {1,0}
d     SA0    yes         {0,0,0}           {0,0}         {0,1}
d     SA1    yes         {0,1,1}           {0,1}         {0,0}
g'    SA0    yes         {0,1,1}           {0,1}         {0,0}
g'    SA1    yes         {0,0,1}           {0,0}         {0,1}
d'    SA0    yes         {0,0,0}           {0,0}         {1,0}
d'    SA1    yes         {1,0,1}           {1,0}         {0,0}
f'    SA0    yes         {0,1,1}           {0,1}         {0,0}
f'    SA1    yes         {0,0,1}           {0,0}         {0,1}
====  =====  ==========  ================  ============  ============

The coverage is 32 of 32 collapsed faults, 100.0 %.

Each segment stands for these nets and device terminals of the schematic.

=======  =====  ==========================================
segment  label  stands for
=======  =====  ==========================================
R0       -      net R0
R1       -      net R1
M        -      net M
M>PU1    h      XMP5.g XU5NM.g
M>PU2    h'     XMP6.g XU6NM.g
R0N      -      net R0N, driven at XU1NB.d XU1PA.d XU1PB.d
R0N>U2   e      XU2NB.g XU2PB.g
R0N>U5   b      XU5P.g XU5N.g XU5NR.g XMN4.g
R1N      -      net R1N, driven at XU2NB.d XU2PA.d XU2PB.d
R1N>U1   e'     XU1NB.g XU1PB.g
R1N>U6   b'     XU6P.g XU6N.g XU6NR.g XMN5.g
U5>X0    c      XU5P.d XU5N.d XU5NR.d
X0       g      net X0, pulled up at XMP5.d
X0>MF0   f      XMP1.s
X0>MF1   d      XMP2.g XMN2A.g XMN2B.g
U6>X1    c'     XU6P.d XU6N.d XU6NR.d
X1       g'     net X1, pulled up at XMP6.d
X1>MF0   d'     XMP1.g XMN1A.g XMN1B.g
X1>MF1   f'     XMP2.s
G0       -      net G0
G1       -      net G1
=======  =====  ==========================================


mutex2_fc
~~~~~~~~~

The model ``cells/mutex2_fc.gates`` has 16 segments, 32 faults, 20 after equivalence, 18 after dominance. Its tests are sequences of up to 3 single-input changes from the reset state {R0,R1} = {0,0}.

====  =====  ==========  ===================  ============  ============
node  fault  detectable  test                 fault-free    faulty
====  =====  ==========  ===================  ============  ============
R0    SA0    yes         {1,0}                {1,0}         {0,0}
R0    SA1    yes         {0,0}                {0,0}         {1,0}
R1    SA0    yes         {0,1}                {0,1}         {0,0}
R1    SA1    yes         {0,0}                {0,0}         {0,1}
G0    SA0    yes         {1,0}                {1,0}         {0,0}
G0    SA1    yes         {0,0}                {0,0}         {1,0}
G1    SA0    yes         {0,1}                {0,1}         {0,0}
G1    SA1    yes         {0,0}                {0,0}         {0,1}
e     SA1    yes         {1,0}->{1,1}         {1,0}->{1,0}  {1,0}->{0,1}
d     SA0    yes         {0,0}                {0,0}         {1,0}
d     SA1    yes         {1,0}                {1,0}         {0,0}
c     SA0    yes         {0,1}                {0,1}         {0,0}
c     SA1    no          none within 3 steps  -             -
e'    SA1    yes         {0,1}->{1,1}         {0,1}->{0,1}  {0,1}->{1,0}
c'    SA0    yes         {1,0}                {1,0}         {0,0}
c'    SA1    no          none within 3 steps  -             -
d'    SA0    yes         {0,0}                {0,0}         {0,1}
d'    SA1    yes         {0,1}                {0,1}         {0,0}
====  =====  ==========  ===================  ============  ============

The coverage is 16 of 18 collapsed faults, 88.9 %.

Each segment stands for these nets and device terminals of the schematic.

=======  =====  ==========================================
segment  label  stands for
=======  =====  ==========================================
R0       -      net R0
R1       -      net R1
R0N      -      net R0N, driven at XU1NB.d XU1PA.d XU1PB.d
R0N>U2   e      XU2NB.g XU2PB.g
R0N>MF0  d      XMP2.g XMN1.g
R0N>MF1  c      XMP1.s
R1N      -      net R1N, driven at XU2NB.d XU2PA.d XU2PB.d
R1N>U1   e'     XU1NB.g XU1PB.g
R1N>MF0  c'     XMP2.s
R1N>MF1  d'     XMP1.g XMN2.g
N0       -      net N0
N1       -      net N1
G0N      -      net G0N
G0       -      net G0
G1N      -      net G1N
G1       -      net G1
=======  =====  ==========================================


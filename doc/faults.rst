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
       names the driver's own terminals on a net with fan-out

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
test. mutex2_dft's model comes with that cell, and must leave no fault undetectable.

Transistor-level check
----------------------

The gate model is an abstraction, so ``tests/harness/test_fault_transistors.py`` checks it against
the transistors of mutex2_fc at tt. It copies the schematic, ties every device terminal that a
branch stands for to its rail, and runs ngspice on both copies side by side. With c stuck at 0
(XMP1's source tied to VSS) the simulator's test raises R1, and the grants of both copies must equal
the simulator's fault-free and faulty outputs. With c stuck at 1 (XMP1's source tied to VDD) each of
the eight sequences of three single-input changes from reset is run, and the grants must not differ
from the untied schematic's after any step. A grant counts as 0 below 0.2 VDD and as 1 above 0.8
VDD, and a level between fails the test. The check of mutex2_dft comes with that cell.

Tables
------

The tables below hold each model's collapsed faults with their tests, and for a cell the schematic's
nets and device terminals that each segment stands for.

.. generated by make faults: amber-arbiter faults --rst tests/cases/gates/paper_fc.gates tests/cases/gates/paper_dft.gates mutex2_fc. Edit the models, not the tables below.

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


Test mode of mutex2_dft
=======================

mutex2_dft is the testable MUTEX of the paper on testable mutual exclusion elements (section III.A).
Its input M selects the mode. With M high the cell arbitrates as mutex2_fc does. With M low, MP5 and
MP6 pull the filter inputs X0 and X1 up against the weak pull-downs of U5 and U6, so that the input
of the side that does not hold the latch sits near mid-rail for as long as the tester holds the
state. That is the condition which the metastability filters must ride out in use, and a working
filter keeps both grants low through it. The Cells document gives the circuit and its sizing.

With both requests high and M low, the latch keeps the winner that it had in normal mode. The
winner's filter input is at VDD, and the loser's input is the divider of the loser's pull-up and
weak pull-down. The loser's input drives the gates of the winner's filter, whose pMOS then has its
source at VDD and its gate near mid-rail. The filter's two-finger nMOS must hold the winner's grant
low against it. The grant that the test watches is therefore the winner's grant. With both requests
low, both filter inputs are dividers, and MN4 and MN5 hold both grants low.

The test
--------

A tester drives R0, R1 and M, and reads G0, G1 and the supply current. X0 and X1 are inner nets, so
only a simulation can read them. The sequence below raises the requests in normal mode, so that the
winner is known, and only then lowers M. It is the sequence of the benches ``midrail`` and
``midrail_inputs``, with 10 ns steps and 100 ps edges. Each test state is held for 20 ns, in which
the supply current settles to its static value, and is read 0.1 ns before the next change.

.. list-table::
   :header-rows: 1

   * - time (ns)
     - M
     - R0
     - R1
     - G0
     - G1
     - reading
   * - 0
     - 1
     - 0
     - 0
     - 0
     - 0
     -
   * - 10
     - 1
     - 1
     - 0
     - 1
     - 0
     -
   * - 20
     - 1
     - 1
     - 1
     - 1
     - 0
     -
   * - 30
     - 0
     - 1
     - 1
     - 0
     - 0
     - R0 the winner, at 49.9 ns
   * - 50
     - 1
     - 1
     - 1
     - 1
     - 0
     -
   * - 60
     - 1
     - 0
     - 1
     - 0
     - 1
     -
   * - 70
     - 1
     - 0
     - 0
     - 0
     - 0
     -
   * - 80
     - 1
     - 0
     - 1
     - 0
     - 1
     -
   * - 90
     - 1
     - 1
     - 1
     - 0
     - 1
     -
   * - 100
     - 0
     - 1
     - 1
     - 0
     - 0
     - R1 the winner, at 119.9 ns
   * - 120
     - 0
     - 0
     - 0
     - 0
     - 0
     - both requests low, at 139.9 ns

In each reading both grants must be low and the supply current within its limit. The specification
bounds the three readings with these locked rows of ``signoff/amber.limits.toml``, at tt and ss.
The test is specified and checked at these two corners alone. Away from them a working filter can
fail it. At 1.08 V near room temperature, and at -40 C, the loser's input sits lower and the
winner's grant rises above 0.10 VDD. At ss, 1.08 V and -40 C the grant reads high, even with one
request alone.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - bound
     - read by
   * - midrail_grant
     - each grant in each reading
     - at most 0.10 VDD
     - ``midrail``, on the ports
   * - midrail_test_current
     - supply current in each reading
     - at most 200 uA
     - ``midrail``, on the ports
   * - midrail_filter_in
     - loser's filter input with each winner
     - 0.45 to 0.62 VDD
     - ``midrail_inputs``, on the labelled nets X0 and X1

The band of midrail_filter_in places the loser's input where the filter is tested near mid-rail. It
does not replace the grant row. The filter holds the grant at 0.10 VDD only down to a loser's input
of 0.481 VDD at tt and 0.487 VDD at ss (see the Cells document), so a part whose input lay low in the
band would fail on its grant.

Readings of a good part
-----------------------

``signoff sim signoff/amber.toml midrail midrail_inputs --corner CORNER`` on commit e16980c, on
signoff's extraction of the cell, printed these figures. Both winners gave the same figures to the
digits shown.

.. list-table::
   :header-rows: 1

   * - reading
     - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - one request the winner
     - winner's grant
     - 0.0216 VDD
     - 0.0034 VDD
   * - one request the winner
     - loser's grant
     - below 1e-7 VDD
     - below 1e-7 VDD
   * - one request the winner
     - supply current
     - 92.9 uA
     - 47.1 uA
   * - one request the winner
     - loser's filter input
     - 0.5271 VDD
     - 0.6066 VDD
   * - both requests low
     - each grant
     - below 1e-6 VDD
     - below 1e-6 VDD
   * - both requests low
     - supply current
     - 172.2 uA
     - 92.2 uA

All six figures meet their rows at both corners. With one winner the current is that of the loser's
divider and of the winner's filter with its input near mid-rail. The second method described under
Checks of the benches puts the divider at 86.1 uA at tt and 46.1 uA at ss, and the filter at 6.8 uA
and 1.0 uA. With both requests low the current is that of both dividers. In normal mode the cell
draws only leakage.

These readings are nominal. Over 30 mismatch samples of the schematic at tt the loser's input spread
from 0.459 to 0.591 VDD, and 5 samples lifted a grant above 0.10 VDD, the highest to 0.340 VDD (see
the Cells document). A test at tt with the grant limit would therefore reject some parts whose
filter works. At ss no sample passed 0.019 VDD. This weakness stays open in ``signoff/pending``
under ``release:cell:mutex2_dft``.

A run of the benches
--------------------

.. figure:: testmode_midrail.png

   The midrail_inputs bench at typ_1p20V_25C, run by
   ``signoff sim signoff/amber.toml midrail_inputs --corner typ_1p20V_25C --out build/testmode_plot``
   on the commit named at the foot of the plot. The dotted lines are the three readings. The green
   band is midrail_filter_in and the dashed lines the limits of midrail_grant and
   midrail_test_current.

In the first reading X0, the winner's input, sits at 0.99 VDD, since the winner's filter draws its
current through U5P and MP5. X1 sits at the divider's level, and G0 rises only to 0.02 VDD. The
current spikes at each change of the inputs are switching currents, and the readings fall well away
from them.

The PNG is a generated file, committed with its generator. ``make testmode-plot`` installs
matplotlib from ``scripts/plot_requirements.txt`` into the harness venv and runs
``scripts/testmode_plot.py``, which runs the bench and writes ``doc/testmode_midrail.png``. CI does
not run it.

A failing part
--------------

A filter that cannot hold its grant shows in the reading in which its side wins. The planted test
bug ``tests/faults/cut_filter_pulldown.patch`` leaves out the contacts of the VSS source column that
MN1A and MN1B share, so G0's filter has no pull-down. The cell still draws and extracts.
``signoff sim signoff/amber.toml midrail --corner typ_1p20V_25C`` on a copy of the project with the
patch applied and the cells redrawn gave G0 at 0.99999 VDD in the reading with R0 the winner, a clear
logic 1, while the other five grants stayed below 0.03 VDD. The supply current of that reading fell
only from 92.9 to 86.1 uA, the loser's divider alone, so the grant shows this fault, not the
current. The ``faults``
check of ``signoff run signoff/amber.toml`` plants the patch in a copy of the project, redraws the
cells and requires midrail_grant to fail. The build only redraws, because ``signoff extract``
refuses a layout that does not match its schematic, and the spec run extracts the planted layout on
its own. The midrail bench reads ports only for the same reason, since under a layout fault signoff
can probe only nets labelled in the top cell (design review R4).

The second planted test bug of this cell, ``tests/faults/dft_pin_off_track.patch``, moves the R0 bar
0.10 um off its Metal2 track and must fail the pin_access row (see the Pin access document).

Checks of the benches
---------------------

``tests/harness/test_midrail.py`` runs both benches through ``signoff sim`` at both corners and
compares their figures with a second method. The second method takes the parts of each test state
out of the cell, as single devices of the schematic with the kit's models. It sweeps the node between
the loser's pull-up and weak pull-down, MP6 and XU6N with R0 the winner, and takes the level and
current where their currents meet. The same node drives the gates of the winner's filter, MP1 with
MN1A and MN1B, whose pMOS is fed from VDD through U5P and MP5. Two resistors of VDD over each
device's current at the full supply would place the level within 0.07 VDD, but would give the
divider's current a factor of 1.7 low, since both devices are near saturation at the divider.

The test requires each loser's input, each winner's grant and each supply current to lie within 1 %
of the second method. A factor of 2, or the winner's input read in place of the loser's, lies far
outside that. On commit 9e4bce6 the command below ran the file's 29 tests in 36 s and gave agreement
within 0.01 % for every figure at both corners. The divider's and filter's currents quoted under
Readings of a good part are from the same run.

.. code-block:: sh

   AMBER_BUILD=$PWD/build build/venv/bin/python -m pytest -p no:cacheprovider -rP tests/harness/test_midrail.py

The same file holds the tolerance to values just inside and just past it, fails a log short of a
value or with a value that is not a number, and fails a sweep in which the two currents meet other
than once. It also runs each bench through ``signoff sim`` with a probe of a net that does not exist
or a measure outside the run, and requires signoff to report its rows as not measured.

Design review
=============

The plan went through a design review in three rounds. The first round gave findings R1 to R11 of
the design review of the first plan, each shown with a failing case. The second round gave two
cases, S1 and S2, found from the plan and the specification without simulation. The third round,
the design review of the test-mode and metastability additions, gave findings T1 to T9 from
schematic-level cases of a guessed mutex2_dft. This table keeps the result: each case, its
severity, what the plan does about it, and the test or run that covers it. A finding whose part is
not built yet names the part, and stays open in ``signoff/pending`` under that part's row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A resolution sweep from zero offset misses the balance point, which a 0.1 fF imbalance moves
       by a quarter of a picosecond, so the fitted tau is wrong by orders.
     - serious
     - Bisect the balance offset first, sweep the distance from it on both sides, fit each side
       over its linear region and report the offset.
     - Not built yet: comes with the tau bench (``release:tau:fit``).
   * - R2
     - In mutex2_dft's test state a grant stays below 0.10 VDD only while the loser's filter input
       is above about 0.45 to 0.54 VDD, so a band down to 0.35 VDD can't be met.
     - serious
     - Divider aimed at 0.55 to 0.60 VDD, filter nMOS at least twice the filter pMOS, band of
       0.45 to 0.62 VDD, both mid-rail benches as a filter on every sizing point.
     - On mutex2_dft's schematic only: ``tests/harness/test_dft_sizing.py`` holds the filter nMOS at
       twice the filter pMOS. At tt and ss it holds the X1 level at which G0 reaches 0.10 VDD below
       the nominal test-mode level of either winner, the grants of both winners under their row and
       that level inside the band. Under mismatch it reports a grant above 0.10 VDD in 5 of 30
       samples at tt (see the cells document). On the extracted cell the benches ``midrail`` and
       ``midrail_inputs`` of ``signoff run signoff/amber.toml`` read both winners at tt and ss and
       meet midrail_grant and midrail_filter_in (see the test-mode document). The sizing loop that
       would use them as a filter is not built (``release:sizing:loop_dft``).
   * - R3
     - With M low each pulled-up filter input draws about 100 uA, so leakage averaged over all
       static states is five orders too high.
     - serious
     - Mean leakage over the normal-mode states only. The test-mode current is its own figure.
       Energy subtracts the end state's standing current.
     - The characteriser subtracts the end state's standing current from each event's energy (unit
       test ``The session log gives energies less standing current and the load's charge``).
       mutex2_dft's mean leakage and ``cell_leakage_power`` take its five states with M high, and its
       Liberty keeps all ten states with their ``when`` (unit test ``The testable MUTEX's mean
       leakage is over normal mode, and Liberty lists every state``). On the extracted cell,
       ``signoff run signoff/amber.toml`` passes the ``liberty`` and ``arcs`` checks of those
       tables at both corners. The test-mode current is the figure of midrail_test_current, which
       the ``midrail`` bench meets at both corners (see the test-mode document).
   * - R4
     - Under a layout fault signoff probes only nets labelled in the top cell, so a fault bench
       that reads an inner filter input is voided.
     - serious
     - Two benches: ``midrail`` reads ports only and carries the contact-cut fault,
       ``midrail_inputs`` reads the inner nets.
     - ``midrail`` probes only G0, G1 and the supply. The ``faults`` check of
       ``signoff run signoff/amber.toml`` plants ``tests/faults/cut_filter_pulldown.patch``, which
       leaves G0's filter pull-down without its source contacts, and midrail_grant fails on it
       (see the test-mode document).
   * - R5
     - From R0 = R1 = 1 the held grant falls while the other rises, so a request-fall arc limited
       to the other request low is missing.
     - serious
     - Request-fall arcs hold both side states, at the slower one.
     - mutex2_fc's Liberty: the R0 to G0 fall table takes, at each point, the slower of R1 low and
       R1 waiting (unit test ``The table holds the slowest side state, in either order``), and the
       ``arcs`` check of ``signoff run signoff/amber.toml`` finds no missing arc at either corner.
       mutex2_dft's request-fall and M tables choose the same way (unit tests ``The testable
       MUTEX's M tables hold the slower side state, in either order`` and ``The testable MUTEX's
       request fall holds the slower side state, in either order``); signoff's check of its Liberty
       comes with its layout.
   * - R6
     - The flow inserts no antenna diode without a violation and fills with the first master of
       each width, so ``antenna`` and ``decap_x4`` would never be placed.
     - serious
     - The block instantiates both, marked dont_touch.
     - The block is routed, and its request buffers show that dont_touch holds. ``antenna`` and
       ``decap_x4`` are not drawn yet, so they are not in it (``release:block:arbiter_bank``).
   * - R7
     - A fixed 1 ps step makes characterisation and its checks overrun the 60 minute CI budget.
     - serious
     - Time step and window scale with slew and load. The kit reference set runs outside CI. CI
       prints each stage's time.
     - Stage times are printed by ``.ci/run`` and ``make test``. The characteriser's window and
       step scale with slew and load; ``make characterise`` prints its stage time (see the
       characterisation document for the run).
   * - R8
     - The rule file has no ``M2_`` keys, since Metal2 to Metal5 share ``Mn_``, so a query by the
       deck's name fails.
     - moderate
     - One table from each deck rule name to its file key. Every key is asked for in a test, and a
       made-up kit name fails.
     - Unit tests ``rules: every table key is a number in the kit file``, ``rules: M2.b reads the
       shared key Mn_b`` and ``rules: unknown kit``, which passes the made-up kit name nokit. The
       access count reads M2.a, M2.b, M2.c and M2.d through the same table, and its unit tests
       hold each of them at its limit.
   * - R9
     - At the smallest offsets no grant arrives in the window, and the rule that marks the solver's
       floor never fires.
     - moderate
     - Stop time from the slope of the first points with 2 ns to spare. Missing grants and the
       other winner mark the floor and are listed.
     - Not built yet: comes with the tau bench (``release:tau:fit``).
   * - R10
     - A 0.32 um rail is wide under M1.e, and a long track-1 wire beside it fails the kit's DRC.
     - moderate
     - Rails of 0.30 um, with M1.b and M1.e cited in the template.
     - The ``drc`` and ``abutment`` checks of ``signoff run signoff/amber.toml`` on every drawn
       cell. No drawn cell yet runs a wire along track 1, so the failing case itself is not
       redrawn.
   * - R11
     - Full tables at 64 sizing points take hours, and the choice is made on one extractor while
       Liberty comes from another.
     - moderate
     - One table point per arc and a short tau sweep, neighbours compared on one extractor in one
       folder, Magic and klayout-pex figures side by side.
     - Not built yet: comes with the sizing loop (``release:sizing:*``).
   * - S1
     - In mutex2_dft with M high and the latch metastable, mismatch between U5 and U6 can send one
       filter input high and the other low, so one grant rises and may fall again when the latch
       resolves the other way.
     - serious
     - U5 and U6 switch below the latch's metastable level by more than their mismatch at both
       corners, and a mismatch bench with M high holds the latch metastable and bounds both
       grants. The rule stands in the description of mutex2_dft in the cells document.
     - The ``metastable_dft`` bench (``benches/metastable_dft.sp``, see the cells document) on
       signoff's extraction: with M high, each of 30 mismatch samples at tt finds its own balance
       offset to within 1e-16 s and resolves from it over 861 to 1260 ps. The grant that ends low
       peaks at 0.0200 to 0.0231 VDD, within the row dft_metastable_grant (0.10 VDD), and at 0.0185
       to 0.0245 VDD in the same run at ss. ``tests/harness/test_metastable_screen.py`` holds the
       schematic's latch at its metastable point in DC at tt and ss, and
       ``tests/harness/test_metastable_bench.py`` tests the bench's search.
   * - S2
     - Requests that rise in the same time step from rest have no defined answer in the Verilog
       model or the statetable; a held state deadlocks, cross-coupled assignments may oscillate and
       an unknown state spreads X.
     - moderate
     - Simultaneous requests from rest give exactly one grant in the Verilog model, with a
       selectable winner, and the statetable states the matching entry. A vector raises both
       requests together and hands over afterwards.
     - mutex2_fc's and mutex2_dft's models: harness test ``test_mutex_verilog.py`` (both winners,
       in Icarus Verilog, mutex2_dft with M high). The statetable of both Liberty files has the
       entry ``H H : L L : H L``, the same default winner. signoff's logic vectors judge no step
       in which both requests rise together (see T3), so no check compares that entry with the
       transistors.
   * - T1
     - U5 and U6 of minimum size switch 17 to 19 mV below the latch's metastable level against a
       sigma Vt of 28 mV, and 7 of 30 mismatch seeds put a filter input above 0.5 VDD at the
       metastable point. Widening U5's nMOS breaks the 200 uA test-current row.
     - serious
     - Set the switching level without widening U5's nMOS, with a 3 sigma margin at tt and ss. A DC
       screen over the 30 seeds (both filter inputs below 0.25 VDD) filters every sizing point.
     - On mutex2_dft's schematic only: ``tests/harness/test_metastable_screen.py`` runs the screen
       over 30 mismatch samples at tt and ss and passes, and fails a planted variant with plain
       0.15 um inverters in U5 and U6. ``tests/harness/test_dft_sizing.py`` holds U5's switching
       level more than 3 sigma below the latch's metastable level at both corners. The
       ``metastable_dft`` bench holds the extracted cell metastable under mismatch (see S1). Not
       covered are the screen on the extracted cell and its use in the sizing loop
       (``release:sizing:loop_dft``).
   * - T2
     - With the grants as the statetable's state, M falling and rising with both requests high
       returns the selected winner, which may differ from the one the transistors hold.
     - serious
     - The statetable's state is the latch (W0, W1); mutex2_dft's grants are W0 & M and W1 & M, in
       Liberty and in Verilog. A vector lowers and raises M with both requests high, once for each
       winner.
     - The characteriser's entry for mutex2_dft has the latch as its state and ``W0&M`` and
       ``W1&M`` as the grants' functions (unit test ``The testable MUTEX adds M to mutex2_fc's arcs
       and keeps its latch as the state``), and so has ``cells/mutex2_dft.v`` (harness test
       ``test_the_winner_survives_test_mode`` in ``test_mutex_verilog.py``, both winners). Its
       ``[[cell]]`` vectors lower and raise M under each winner, and the ``logic`` check of
       ``signoff run signoff/amber.toml`` passes them on the extracted cell at both corners.
   * - T3
     - When both requests rise together, the extracted cell's balance offset picks the winner, and
       a redraw or another corner can flip it, so a vector judged against a chosen winner fails at
       random.
     - serious
     - mutex2_fc's vectors never raise both requests together, as the characterisation issue
       asks. mutex2_dft's raise them together once, in a step of 20 ns marked ``?``, as the plan
       has it, and the step after it withdraws R0, which leaves G1 alone high whichever request
       won, so it is judged.
     - mutex2_fc: its ``[[cell]]`` vectors in ``signoff/amber.toml`` withdraw each request once as
       winner and once as loser, and the ``logic`` check of ``signoff run signoff/amber.toml``
       passes at both corners. mutex2_dft's ``[[cell]]`` vectors pass the same check at both
       corners.
   * - T4
     - 30 samples that each bisect the balance offset down to 1e-18 s take 15 to 38 minutes on
       one core, beyond the CI budget.
     - serious
     - The search stops near 1e-16 s with short windows, only the final run gets the long window,
       and the bench must fit about 5 minutes on two cores.
     - The ``metastable_dft`` bench stops its search at 1e-16 s after 19 steps, more than planned,
       since its bracket of -20 to +20 ps must hold balance offsets that mismatch spreads from -11.3
       to +12.5 ps at ss. Its steps end at three times the plain grant time (1.50 ns at tt) and only
       its final run lasts 10 ns. Its 30 samples took 210 s at tt from the first start to the last
       end on two cores, and ``make signoff`` prints each bench's time after ``signoff run``.
   * - T5
     - PWL request ramps offset by 1e-17 s or less stop ngspice with 'timestep too small' at tight
       tolerances, and the kit MUTEX balances at exactly zero offset.
     - serious
     - Requests are breakpoint-free B-source ramps. A test runs an offset of 1e-19 s at the bench's
       tolerances.
     - The ``metastable_dft`` bench drives its requests with B-source ramps. The test of an offset
       of 1e-19 s at the bench's tolerances comes with the tau benches (``release:tau:fit``).
   * - T6
     - Tying only MP1's source to VDD in mutex2_dft leaves G0 at 0.17 to 0.27 VDD, because MN4 on
       another branch of the same filter input fights it, while the gate model calls the fault
       detected.
     - moderate
     - A gate-model branch stands for every device terminal on it, and the transistor-level check
       ties all of them.
     - ``Circuit::check_against`` in ``amber-arbiter faults`` refuses a cell model whose branches and
       driver do not name every device terminal of a net with fan-out, and
       ``tests/harness/test_fault_transistors.py`` ties all of a branch's terminals. Both run on
       mutex2_fc and mutex2_dft. In mutex2_dft, MN4 is gated by R0N and MP3 and MN3 are gone, so
       the branch is MP1's source alone. With MN4 at 0.66 um, MP1's source tied to VDD left G0 at
       0.16 VDD at tt and changed no grant in any sequence of three changes. MN4 was narrowed to
       0.15 um for that reason, and G0 now rises to 0.76 VDD at rest with the fault, above mid-rail
       but short of the 0.8 VDD that the check reads as 1. The finding stands as a listed miss of
       the check (``release:faults:dft_none_undetectable``).
   * - T7
     - A test that refuses a net with two drivers rejects X0, which U5 and MP5 both drive, and a
       pull-up drawn as a gate adds a wire segment that the paper's second table lacks.
     - moderate
     - The pull-up is an attribute of its net that makes it 1 while M is 0.
     - The ``pullup`` statement of the gate models. The unit test "a pulled-up net holds 1 while its
       enable is 0" and the paper's Figure 5(b) model, whose collapsed list equals Table II in
       ``tests/harness/test_faults.py``.
   * - T8
     - mutex2_fc has no M pin and its output stage squares up the filter node, so a metastable
       bench reads about zero on its grants whatever its filter does.
     - moderate
     - mutex2_fc gets no run in the metastable bench.
     - The ``metastable_dft`` bench holds mutex2_dft alone.
   * - T9
     - The small-signal tau is sound at nominal, but under mismatch the ``.op`` lands on a stable
       state in 13 of 30 seeds, and summing both NANDs' transconductance halves the estimate.
     - moderate
     - The estimate uses the nominal netlist and one NAND's transconductance, and fails unless R0N
       and R1N are within 30 mV.
     - Not built yet: comes with the second method for tau (``release:tau:second_method``).

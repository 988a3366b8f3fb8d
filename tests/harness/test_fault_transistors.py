"""The gate models of mutex2_fc and mutex2_dft against their transistors at tt. A branch is tied to its rail at
every device terminal that the model says it stands for, in a copy of the schematic, and the fault simulator's
test sequence is run in ngspice beside the untouched schematic."""

import itertools

import pytest

from fault_tables import REPOSITORY, table_of, vectors
from operating_point import CORNERS, FigureError, build_folder, run_session

CORNER = "typ_1p20V_25C"
STEP = 5e-9
EDGE = 100e-12
LOAD = 5e-15
# A grant is read 4.5 ns after the last edge, once settled, so the step need not resolve the edges
TIME_STEP = 50e-12
TERMINALS = "dgsb"
OUTPUTS = ("G0", "G1")
RAILS = {"SA0": "VSS", "SA1": "VDD"}


def tied_schematic(text, cell, terminals, rail):
    """The schematic's subcircuit as CELL_faulty, with each DEVICE.TERMINAL moved to the rail."""
    wanted = {}
    for terminal in terminals:
        device, _, letter = terminal.rpartition(".")
        if not device or letter not in TERMINALS:
            raise FigureError(f"'{terminal}' is not DEVICE.d, .g, .s or .b")
        wanted.setdefault(device, set()).add(letter)
    lines, seen = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] != cell:
                raise FigureError(f"the schematic holds {words[1]}, not {cell}")
            words[1] = cell + "_faulty"
        elif words and words[0] in wanted:
            for letter in wanted[words[0]]:
                words[1 + TERMINALS.index(letter)] = rail
            seen.add(words[0])
        lines.append(" ".join(words))
    missing = sorted(set(wanted) - seen)
    if missing:
        raise FigureError(f"the schematic has no device {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def subcircuit_ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise FigureError(f"the schematic has no subcircuit {cell}")


def instance(name, cell, ports, inputs, outputs):
    """One copy of the cell, its inputs on their sources and its grants on the given nodes."""
    nodes = {"VDD": "vdd", "VSS": "0", **{port: port.lower() for port in inputs}, **dict(zip(OUTPUTS, outputs))}
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise FigureError(f"{cell} has ports {', '.join(unknown)} that the bench does not drive or load")
    return f"{name} " + " ".join(nodes[port] for port in ports) + f" {cell}"


def grants_deck(cell, ports, inputs, reset, steps, vdd):
    """The inputs from reset through the steps, a window each; the grants of both copies at each window's end."""
    level = list(reset)
    waves = [[(0.0, value * vdd)] for value in level]
    for number, input_index in enumerate(steps, start=1):
        start = number * STEP
        waves[input_index] += [(start, level[input_index] * vdd), (start + EDGE, (1 - level[input_index]) * vdd)]
        level[input_index] = 1 - level[input_index]
    lines = [f"* {cell} and a copy with one branch tied, written by tests/harness/test_fault_transistors.py",
             ".include corner.inc", f"vvdd vdd 0 {vdd}"]
    for name, wave in zip(inputs, waves):
        lines.append(f"v{name.lower()} {name.lower()} 0 pwl(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in wave) + ")")
    lines += [instance("xgood", cell, ports, inputs, ("g0", "g1")),
              instance("xbad", cell + "_faulty", ports, inputs, ("b0", "b1"))]
    lines += [f"c{node} {node} 0 {LOAD:g}" for node in ("g0", "g1", "b0", "b1")]
    lines += [".control", f"tran {TIME_STEP:.4g} {(len(steps) + 1) * STEP:.4g}"]
    for window in range(len(steps) + 1):
        when = (window + 0.9) * STEP
        lines += [f"meas tran {node}_{window} find v({node}) at={when:.4g}" for node in ("g0", "g1", "b0", "b1")]
    return "\n".join(lines + [".endc", ".end", ""])


def logic(log, node, window, vdd):
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == f"{node}_{window}" and words[1] == "=":
            share = float(words[2]) / vdd
            if share < 0.2:
                return 0
            if share > 0.8:
                return 1
            raise FigureError(f"{node} is at {share:.2f} VDD after step {window}, no logic level")
    raise FigureError(f"ngspice printed no {node}_{window}")


def run_folder(cell, name):
    return build_folder() / "fault_checks" / cell / name


def simulate(table, name, terminals, rail, steps):
    """Both copies' grants after reset and after each step, as [(G0, G1)] for each."""
    _, vdd, _ = CORNERS[CORNER]
    cell = table.cell
    folder = run_folder(cell, name)
    folder.mkdir(parents=True, exist_ok=True)
    text = (REPOSITORY / "cells" / f"{cell}.spice").read_text()
    netlist = folder / "netlist.spice"
    netlist.write_text(text + tied_schematic(text, cell, terminals, rail))
    deck = grants_deck(cell, subcircuit_ports(text, cell), table.inputs, table.reset, steps, vdd)
    log = run_session(folder, CORNER, netlist.resolve(), deck)
    windows = range(len(steps) + 1)
    good = [[logic(log, "g0", w, vdd), logic(log, "g1", w, vdd)] for w in windows]
    bad = [[logic(log, "b0", w, vdd), logic(log, "b1", w, vdd)] for w in windows]
    return good, bad


def steps_of(tested, reset):
    """The input changed at each step of a test; a test of the reset vector alone has none."""
    if tested == [reset]:
        return []
    steps = []
    for before, after in zip([reset] + tested, tested):
        changed = [index for index in range(len(reset)) if before[index] != after[index]]
        if len(changed) != 1:
            raise FigureError(f"{before} to {after} is not a change of one input")
        steps.append(changed[0])
    return steps


def run_name(label, fault):
    return label.replace("'", "_prime") + "_" + fault.lower()


def check_first_test(cell, label, fault):
    """The tool's test of the fault, run on the schematic and on a copy with the branch tied to the fault's rail."""
    table = table_of(cell)
    row = table.row(label, fault)
    assert row.detectable
    steps = steps_of(vectors(row.test), table.reset)
    name = run_name(label, fault)
    good, bad = simulate(table, name, table.terminals(label), RAILS[fault], steps)
    log = run_folder(cell, name) / "session.out"
    expected = vectors(row.fault_free)
    assert good[-len(expected):] == expected, f"fault-free grants {good} against the tool's {row.fault_free}, see {log}"
    assert bad[-len(expected):] == vectors(row.faulty), f"faulty grants {bad} against the tool's {row.faulty}, see {log}"


def first_difference(table, label, fault):
    """The first sequence of three single-input changes after whose reset or any step the tied copy's grants
    differ from the schematic's, with both copies' grants; None when there is none."""
    for steps in itertools.product(range(len(table.inputs)), repeat=3):
        name = run_name(label, fault) + "_" + "".join(map(str, steps))
        good, bad = simulate(table, name, table.terminals(label), RAILS[fault], list(steps))
        if good != bad:
            return steps, good, bad
    return None


def test_c_stuck_at_0_gives_the_simulators_outputs():
    check_first_test("mutex2_fc", "c", "SA0")


def test_c_stuck_at_1_changes_neither_grant_over_every_sequence_of_three():
    table = table_of("mutex2_fc")
    assert not table.row("c", "SA1").detectable
    found = first_difference(table, "c", "SA1")
    assert found is None, "steps {}: {} fault-free against {} with c stuck at 1".format(*found)


# The listed misses of mutex2_dft. The gate model has no MN4 or MN5, which pull a grant toward VSS while
# their NAND output is high, so the tool's first test for a fault on the M branch reads a grant that the
# transistors hold low. With f stuck at 1, MP1 and MN4 fight at rest and G0 settles between the levels
# that this check reads as logic.
MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                         reason="MN4 or MN5 holds the grant low while its NAND output is high, and the gate model lacks them")
FIGHT = pytest.mark.xfail(strict=True, raises=FigureError,
                          reason="MP1 with its source stuck at VDD against MN4 leaves G0 at 0.76 VDD at rest (tt), above "
                                 "mid-rail but short of the 0.8 VDD that this check reads as 1")


# Branches of mutex2_dft that stand for more than one device, and the filter's source branch of finding T6
@pytest.mark.parametrize("label, fault", [
    pytest.param("h", "SA0", marks=MISS), pytest.param("h", "SA1", marks=MISS),
    ("b", "SA0"), ("b", "SA1"),
    ("f", "SA0"), pytest.param("f", "SA1", marks=FIGHT),
    ("d'", "SA1"),
])
def test_mutex2_dft_branch_gives_the_simulators_outputs(label, fault):
    check_first_test("mutex2_dft", label, fault)


@pytest.mark.parametrize("label, fault", [("h", "SA0"), ("h", "SA1"), pytest.param("f", "SA1", marks=FIGHT)])
def test_mutex2_dft_fault_the_tool_detects_changes_a_grant_in_some_sequence_of_three(label, fault):
    table = table_of("mutex2_dft")
    assert table.row(label, fault).detectable
    found = first_difference(table, label, fault)
    assert found is not None, f"no sequence of three changes a grant with {label} stuck at {fault[-1]}"
    print("steps {}: {} fault-free against {} with {} {}".format(*found, label, fault))


def test_tying_a_terminal_the_schematic_lacks_fails():
    text = (REPOSITORY / "cells" / "mutex2_fc.spice").read_text()
    with pytest.raises(FigureError, match="no device XMP9"):
        tied_schematic(text, "mutex2_fc", ["XMP9.s"], "0")
    with pytest.raises(FigureError, match="is not DEVICE"):
        tied_schematic(text, "mutex2_fc", ["XMP1.x"], "0")
    with pytest.raises(FigureError, match="holds mutex2_fc, not inv_x1"):
        tied_schematic(text, "inv_x1", ["XMP1.s"], "0")


def test_a_port_the_bench_does_not_drive_fails():
    with pytest.raises(FigureError, match="ports SE that the bench"):
        instance("xgood", "mutex2_dft", ["R0", "R1", "SE", "G0", "G1", "VDD", "VSS"], ["R0", "R1"], ("g0", "g1"))

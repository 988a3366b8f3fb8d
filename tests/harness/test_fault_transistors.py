"""The gate model of mutex2_fc against its transistors at tt. A branch is tied to its rail at every device
terminal that the model says it stands for, in a copy of the schematic, and the fault simulator's test
sequence is run in ngspice beside the untouched schematic."""

import itertools

import pytest

from fault_tables import REPOSITORY, parse, run, vectors
from operating_point import CORNERS, FigureError, build_folder, run_session

CELL = "mutex2_fc"
CORNER = "typ_1p20V_25C"
STEP = 5e-9
EDGE = 100e-12
LOAD = 5e-15
TERMINALS = "dgsb"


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


def grants_deck(steps, vdd):
    """R0 and R1 from reset through the steps, a window each; the grants of both copies at each window's end."""
    waves = {0: [(0.0, 0.0)], 1: [(0.0, 0.0)]}
    level = [0, 0]
    for number, input_index in enumerate(steps, start=1):
        start = number * STEP
        waves[input_index] += [(start, level[input_index] * vdd), (start + EDGE, (1 - level[input_index]) * vdd)]
        level[input_index] = 1 - level[input_index]
    lines = [f"* {CELL} and a copy with one branch tied, written by tests/harness/test_fault_transistors.py",
             ".include corner.inc", f"vvdd vdd 0 {vdd}"]
    for index, name in enumerate(("r0", "r1")):
        lines.append(f"v{name} {name} 0 pwl(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in waves[index]) + ")")
    lines += [f"xgood r0 r1 g0 g1 vdd 0 {CELL}", f"xbad r0 r1 b0 b1 vdd 0 {CELL}_faulty"]
    lines += [f"c{node} {node} 0 {LOAD:g}" for node in ("g0", "g1", "b0", "b1")]
    lines += [".control", f"tran 10p {(len(steps) + 1) * STEP:.4g}"]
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


def simulate(name, terminals, rail, steps):
    """Both copies' grants after reset and after each step, as [(G0, G1)] for each."""
    _, vdd, _ = CORNERS[CORNER]
    folder = build_folder() / "fault_checks" / CELL / name
    folder.mkdir(parents=True, exist_ok=True)
    text = (REPOSITORY / "cells" / f"{CELL}.spice").read_text()
    netlist = folder / "netlist.spice"
    netlist.write_text(text + tied_schematic(text, CELL, terminals, rail))
    log = run_session(folder, CORNER, netlist.resolve(), grants_deck(steps, vdd))
    windows = range(len(steps) + 1)
    good = [[logic(log, "g0", w, vdd), logic(log, "g1", w, vdd)] for w in windows]
    bad = [[logic(log, "b0", w, vdd), logic(log, "b1", w, vdd)] for w in windows]
    return good, bad


def steps_of(tested):
    """The input changed at each step of a test; a test of the reset vector alone has none."""
    if tested == [[0, 0]]:
        return []
    steps = []
    for before, after in zip([[0, 0]] + tested, tested):
        changed = [index for index in (0, 1) if before[index] != after[index]]
        if len(changed) != 1:
            raise FigureError(f"{before} to {after} is not a change of one input")
        steps.append(changed[0])
    return steps


@pytest.fixture(scope="module")
def table():
    done = run(CELL)
    assert done.returncode == 0, done.stderr
    return parse(done.stdout)[CELL]


def test_c_stuck_at_0_gives_the_simulators_outputs(table):
    row = table.row("c", "SA0")
    assert row.detectable
    _, terminals = table.stands_for["R0N>MF1"]
    good, bad = simulate("c_sa0", terminals.split(), "VSS", steps_of(vectors(row.test)))
    expected = vectors(row.fault_free)
    assert good[-len(expected):] == expected
    assert bad[-len(expected):] == vectors(row.faulty)


def test_c_stuck_at_1_changes_neither_grant_over_every_sequence_of_three(table):
    assert not table.row("c", "SA1").detectable
    _, terminals = table.stands_for["R0N>MF1"]
    for steps in itertools.product((0, 1), repeat=3):
        good, bad = simulate("c_sa1_" + "".join(map(str, steps)), terminals.split(), "VDD", list(steps))
        assert bad == good, f"steps {steps}: {good} fault-free against {bad} with c stuck at 1"


def test_tying_a_terminal_the_schematic_lacks_fails():
    text = (REPOSITORY / "cells" / f"{CELL}.spice").read_text()
    with pytest.raises(FigureError, match="no device XMP9"):
        tied_schematic(text, CELL, ["XMP9.s"], "0")
    with pytest.raises(FigureError, match="is not DEVICE"):
        tied_schematic(text, CELL, ["XMP1.x"], "0")
    with pytest.raises(FigureError, match="holds mutex2_fc, not inv_x1"):
        tied_schematic(text, "inv_x1", ["XMP1.s"], "0")

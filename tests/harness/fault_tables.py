"""Runs `amber-arbiter faults` and reads its plain-text tables, for the fault simulator's harness tests."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
HEADER = re.compile(r"^(\S+) \((\S+)\): (\d+) segments, (\d+) faults, (\d+) after equivalence, (\d+) after dominance$")
RESET = re.compile(r"^tests: sequences of up to \d+ single-input changes from the reset state \{(\S+)\} = \{([01,]+)\}$")
COVERAGE = re.compile(r"^coverage (\S+): (\d+) of (\d+) collapsed faults detected, (\d+\.\d) %$")
COLUMNS = re.compile(r"\s{2,}")


class TableError(Exception):
    """Output of the tool that cannot be read."""


@dataclass
class Row:
    node: str
    fault: str
    detectable: bool
    test: str
    fault_free: str
    faulty: str


@dataclass
class FaultTable:
    cell: str
    origin: str
    segments: int
    faults: int
    after_equivalence: int
    inputs: list = field(default_factory=list)
    reset: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    stands_for: dict = field(default_factory=dict)  # segment to (label, what it stands for)
    coverage: str = ""

    def row(self, node, fault):
        found = [row for row in self.rows if row.node == node and row.fault == fault]
        if len(found) != 1:
            raise TableError(f"{self.cell}: {len(found)} rows for {node} {fault}")
        return found[0]

    def terminals(self, label):
        """The device terminals of the branch that carries the label."""
        found = [stands.split() for label_of, stands in self.stands_for.values() if label_of == label]
        if len(found) != 1:
            raise TableError(f"{self.cell}: {len(found)} segments labelled {label}")
        if found[0][0] == "net":
            raise TableError(f"{self.cell}: {label} is a whole net, not a branch with device terminals")
        return found[0]


def tool():
    path = Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build")) / "bin" / "amber-arbiter"
    if not path.is_file():
        raise TableError(f"{path} is not built; run make tool first")
    return path


def run(*words):
    return subprocess.run([tool(), "faults", *map(str, words)], cwd=REPOSITORY, capture_output=True, text=True,
                          timeout=120)


def table_of(model):
    """The table of one model, a cell or a .gates file; a tool that fails fails."""
    done = run(model)
    if done.returncode != 0:
        raise TableError(done.stderr)
    (table,) = parse(done.stdout).values()
    return table


def parse(text):
    """Every model's table by cell name; a line out of place fails."""
    tables, table, part = {}, None, None
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"faults output line {number}"
        if not line.strip():
            part = None if part in ("faults", "segments") else part
            continue
        header = HEADER.match(line)
        if header:
            cell, origin, segments, faults, after, _ = header.groups()
            table = tables[cell] = FaultTable(cell, origin, int(segments), int(faults), int(after))
            part = "head"
            continue
        if table is None:
            raise TableError(f"{where}: '{line}' before any model")
        if part == "head" and line.startswith("tests: "):
            reset = RESET.match(line)
            if not reset:
                raise TableError(f"{where}: cannot read the reset state in '{line}'")
            table.inputs = reset.group(1).split(",")
            table.reset = [int(value) for value in reset.group(2).split(",")]
            if len(table.inputs) != len(table.reset):
                raise TableError(f"{where}: {len(table.inputs)} inputs against {len(table.reset)} reset values")
            continue
        if line.split() == ["node", "fault", "detectable", "test", "fault-free", "faulty"]:
            part = "faults"
            continue
        if line.split() == ["segment", "label", "stands", "for"]:
            part = "segments"
            continue
        coverage = COVERAGE.match(line)
        if coverage:
            if coverage.group(1) != table.cell:
                raise TableError(f"{where}: coverage of {coverage.group(1)} under {table.cell}")
            if not table.inputs:
                raise TableError(f"{where}: the table of {table.cell} gives no reset state")
            table.coverage = line
            table = None
            part = None
            continue
        words = COLUMNS.split(line.strip())
        if part == "faults" and len(words) == 6 and words[2] in ("yes", "no"):
            table.rows.append(Row(words[0], words[1], words[2] == "yes", *words[3:]))
        elif part == "segments" and len(words) == 3:
            table.stands_for[words[0]] = (words[1], words[2])
        else:
            raise TableError(f"{where}: cannot read '{line}'")
    if table is not None:
        raise TableError(f"the table of {table.cell} has no coverage line")
    return tables


def vectors(text):
    """'{1,0}->{1,1}' as [[1, 0], [1, 1]]; an unknown value is None."""
    found = []
    for vector in text.split("->"):
        if not re.fullmatch(r"\{[01X](,[01X])*\}", vector):
            raise TableError(f"'{text}' is not a sequence of vectors")
        found.append([None if value == "X" else int(value) for value in vector[1:-1].split(",")])
    return found

"""The rise of mutex2_dft's grants as M rises, simulated on the extracted cell from a test-mode state that has
settled, and the committed Liberty's cell_rise entries of the same arcs."""

import re
from dataclasses import dataclass

from operating_point import CORNERS, REPOSITORY, FigureError, corner_lines, extracted_netlist, run_ngspice

CELL = "mutex2_dft"
# Each grant with the request that holds it and the other request
GRANTS = {"G0": ("R0", "R1"), "G1": ("R1", "R0")}
SIDES = ("low", "waiting")
# Points as (input transition, load) in the Liberty's units, ns and pF
POINTS = [(2.5074, 0.18), (2.5074, 0.3), (1.263, 0.3), (0.6408, 0.3), (0.3294, 0.3), (0.0186, 0.3)]
RELATIVE = 0.05
ABSOLUTE = 0.002  # ns

# Schedule in ns: each request held 30 ns, then M held low for 100 ns, about five times what a grant into 300 fF
# takes to fall to its test-mode level at either corner
GRANTED = 1.0
WAITING = 31.0
LOWERED = 61.0
RAISED = 161.0
EDGE = 0.05
# The grant may move this share of VDD over the last half of the hold in test mode
SETTLED = 0.0005
# After M rises the grant must reach VDD within this share by the end of the window
RISEN = 0.02
WINDOW = {"typ_1p20V_25C": 40.0, "slow_1p08V_125C": 80.0}
# The time step is at most 0.1 ns, with reltol=1e-5. Against 5 ps steps it moved a delay by 0.5 ps at most.
STEP = 0.1


def liberty_path(corner):
    return REPOSITORY / "lib" / f"amber_a8t_{corner}.lib"


# Liberty

TOKEN = re.compile(r'(\s+|\\\s*\n)|("(?:[^"\\]|\\[\s\S])*")|([^\s(){}:;,"\\]+)|([(){}:;,])')


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict  # name to a list of values, as simple (one value) or complex attributes
    groups: list
    line: int

    def find(self, kind, names=None):
        return [group for group in self.groups if group.kind == kind and (names is None or group.names == names)]

    def one(self, kind, names, where):
        found = self.find(kind, names)
        if len(found) != 1:
            shown = "" if names is None else f" ({', '.join(names)})"
            raise FigureError(f"{where}: {len(found)} groups {kind}{shown} in {self.kind} ({', '.join(self.names)}), "
                              f"expected one")
        return found[0]


def tokens(text, where):
    """Words, numbers and strings without their quotes, and punctuation, each with its line; a backslash that ends a
    line joins it to the next, and a character that starts no token fails."""
    text = re.sub(r"/\*.*?\*/", lambda comment: "\n" * comment.group().count("\n"), text, flags=re.S)
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FigureError(f"{where}:{line}: cannot read '{text[position:position + 20]}'")
        _, string, word, mark = match.groups()
        if string:
            found.append((string[1:-1], "string", line))
        elif word:
            found.append((word, "word", line))
        elif mark:
            found.append((mark, mark, line))
        line += match.group().count("\n")
        position = match.end()
    return found


def read_liberty(text, where):
    """The library group of a Liberty text; an unbalanced brace or a statement that is neither an attribute nor a
    group fails, naming the line."""
    items = tokens(text, where)
    position = 0

    def expect(kind):
        nonlocal position
        if position >= len(items) or items[position][1] != kind:
            at = items[position][2] if position < len(items) else items[-1][2]
            got = items[position][0] if position < len(items) else "the end"
            raise FigureError(f"{where}:{at}: expected '{kind}', found '{got}'")
        position += 1
        return items[position - 1]

    def values_until(closing):
        nonlocal position
        found = []
        while position < len(items) and items[position][1] != closing:
            if items[position][1] in ("word", "string"):
                found.append(items[position][0])
            elif items[position][1] != ",":
                raise FigureError(f"{where}:{items[position][2]}: unexpected '{items[position][0]}'")
            position += 1
        expect(closing)
        return found

    def statement(into):
        nonlocal position
        name, kind, line = items[position]
        if kind != "word":
            raise FigureError(f"{where}:{line}: expected a name, found '{name}'")
        position += 1
        if position < len(items) and items[position][1] == ":":
            position += 1
            value = values_until(";")
            if len(value) != 1:
                raise FigureError(f"{where}:{line}: attribute {name} needs one value")
            into.attributes.setdefault(name, []).append(value)
            return
        expect("(")
        names = values_until(")")
        if position < len(items) and items[position][1] == "{":
            position += 1
            group = Group(name, names, {}, [], line)
            while position < len(items) and items[position][1] != "}":
                statement(group)
            expect("}")
            into.groups.append(group)
        else:
            expect(";")
            into.attributes.setdefault(name, []).append(names)

    top = Group("", [], {}, [], 0)
    while position < len(items):
        statement(top)
    libraries = top.find("library")
    if len(libraries) != 1:
        raise FigureError(f"{where}: {len(libraries)} library groups, expected one")
    return libraries[0]


def numbers(words, where):
    found = []
    for word in words:
        for part in word.split(","):
            if part.strip():
                try:
                    found.append(float(part))
                except ValueError:
                    raise FigureError(f"{where}: '{part.strip()}' is not a number") from None
    return found


def only(group, name, where):
    values = group.attributes.get(name, [])
    if len(values) != 1:
        raise FigureError(f"{where}: {len(values)} attributes {name}, expected one")
    return values[0]


@dataclass
class Table:
    transitions: list  # ns
    loads: list  # pF
    values: list  # [transition][load], ns

    def at(self, transition, load, where):
        """The entry at a grid point that the table holds; a point off its indices fails."""
        for index, axis, value in (("index_1", self.transitions, transition), ("index_2", self.loads, load)):
            if value not in axis:
                raise FigureError(f"{where}: {value} is not in the table's {index} {axis}")
        return self.values[self.transitions.index(transition)][self.loads.index(load)]


def rise_table(library, cell, pin, related, where):
    """The cell_rise table of one pin's timing group from a related pin, with the indices of its template where
    the table gives none."""
    grant = library.one("cell", [cell], where).one("pin", [pin], where)
    timings = [group for group in grant.find("timing") if only(group, "related_pin", where) == [related]]
    if len(timings) != 1:
        raise FigureError(f"{where}: {len(timings)} timing groups of {cell} {pin} related to {related}, expected one")
    table = timings[0].one("cell_rise", None, f"{where}:{timings[0].line}")
    template = library.one("lu_table_template", table.names, where)
    at = f"{where}:{table.line}"
    indices = [numbers(only(table if index in table.attributes else template, index, at), at)
               for index in ("index_1", "index_2")]
    values = [numbers([row], at) for row in only(table, "values", at)]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise FigureError(f"{at}: the values are not {len(indices[0])} rows of {len(indices[1])}")
    return Table(indices[0], indices[1], values)


def committed_tables(corner):
    path = liberty_path(corner)
    if not path.is_file():
        raise FigureError(f"{path} does not exist")
    library = read_liberty(path.read_text(), str(path))
    return {grant: rise_table(library, CELL, grant, "M", str(path)) for grant in GRANTS}


# The bench


def fixture(grant, side):
    """One side state's deck: the grant's request, the other request if it waits, then M low and M high again, the
    last a straight ramp whose 20 % to 80 % time is slew."""
    request, other = GRANTS[grant]
    held = "0" if side == "low" else f"pwl(0 0 {WAITING}n 0 {WAITING + EDGE}n {{vdd}})"
    lines = [f"* {CELL}: {grant} rises as M rises, {other} {side}, written by tests/harness/mode_rise.py",
             ".include corner.inc", ".option reltol=1e-5", ".param slew=1n load=1p",
             "xdut r0 r1 m g0 g1 vdd 0 " + CELL, "vvdd vdd 0 {vdd}",
             f"v{request.lower()} {request.lower()} 0 pwl(0 0 {GRANTED}n 0 {GRANTED + EDGE}n {{vdd}})",
             f"v{other.lower()} {other.lower()} 0 {held}",
             f"vm m 0 pwl(0 {{vdd}} {LOWERED}n {{vdd}} {LOWERED + EDGE}n 0 {RAISED}n 0 '{RAISED}n+slew/0.6' {{vdd}})",
             "cg0 g0 0 {load}", "cg1 g1 0 {load}", ".end"]
    return "\n".join(lines) + "\n"


def session(corner, grant, side):
    """The control deck of one side state, printing a line for each point."""
    vdd = CORNERS[corner][1]
    stop = RAISED + max(transition for transition, _ in POINTS) / 0.6 + WINDOW[corner]
    output = grant.lower()
    lines = [f"* {CELL} {grant} rising from test mode at {corner}, written by tests/harness/mode_rise.py", ".control",
             "source fixture.cir"]
    for transition, load in POINTS:
        lines += [f"alterparam slew={transition}n", f"alterparam load={load}p", "reset", f"tran {STEP}n {stop}n",
                  f"meas tran delay trig v(m) val={vdd / 2} rise=1 td={RAISED}n "
                  f"targ v({output}) val={vdd / 2} rise=1 td={RAISED}n",
                  f"meas tran half find v({output}) at={(LOWERED + RAISED) / 2}n",
                  f"meas tran rest find v({output}) at={RAISED}n",
                  f"meas tran end find v({output}) at={stop - STEP}n",
                  f"echo \"@point {grant} {side} {transition} {load} delay=$&delay half=$&half rest=$&rest end=$&end\"",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


@dataclass
class Rise:
    delay: float  # ns
    half: float  # grant halfway through the hold, share of VDD
    rest: float  # grant as M starts to rise, share of VDD
    end: float  # grant at the end of the window, share of VDD


def read_points(log, vdd):
    """Each printed point by (grant, side, transition, load); a field that is not a number, a point given twice or
    one that is missing fails."""
    found = {}
    for number, line in enumerate(log.splitlines(), start=1):
        if not line.startswith("@point "):
            continue
        words = line.split()
        if len(words) != 9:
            raise FigureError(f"ngspice log line {number}: '{line}' is not a whole point")
        try:
            key = (words[1], words[2], float(words[3]), float(words[4]))
            fields = dict(word.split("=", 1) for word in words[5:])
            values = {name: float(fields[name]) for name in ("delay", "half", "rest", "end")}
        except (KeyError, ValueError):
            raise FigureError(f"ngspice log line {number}: a measurement failed in '{line}'") from None
        if key in found:
            raise FigureError(f"ngspice log line {number}: point {key} given twice")
        found[key] = Rise(values["delay"] * 1e9, values["half"] / vdd, values["rest"] / vdd, values["end"] / vdd)
    missing = [key for key in expected_keys() if key not in found]
    if missing:
        raise FigureError(f"ngspice printed no point {missing[0]} and {len(missing) - 1} more")
    return found


def expected_keys():
    return [(grant, side, transition, load) for grant in GRANTS for side in SIDES for transition, load in POINTS]


def unsettled(key, rise):
    """Why a simulated point cannot stand: the grant still moving in test mode, or not risen by the window's end."""
    if abs(rise.rest - rise.half) > SETTLED:
        return (f"{key}: the grant moved from {rise.half:.5f} to {rise.rest:.5f} VDD over the second half of the "
                f"hold in test mode")
    if rise.end < 1 - RISEN:
        return f"{key}: the grant ends at {rise.end:.4f} VDD, not risen within the window"
    return None


def simulate(corner, folder):
    """Every point at the corner, by key, one ngspice run for each grant and side state; an unsettled point fails."""
    netlist, _ = extracted_netlist(CELL)
    log = ""
    for grant in GRANTS:
        for side in SIDES:
            includes = {"corner.inc": corner_lines(corner, netlist), "fixture.cir": fixture(grant, side)}
            log += run_ngspice(folder / f"{grant.lower()}_{side}", session(corner, grant, side), includes)
    found = read_points(log, CORNERS[corner][1])
    problems = [problem for key, rise in found.items() if (problem := unsettled(key, rise))]
    if problems:
        raise FigureError("; ".join(problems))
    return found


def slower(first, second):
    return first if first.delay >= second.delay else second


def miss(entry, simulated):
    """Why a Liberty entry is not within 5 % or 2 ps of the simulated delay, whichever allows more."""
    allowed = max(RELATIVE * abs(simulated), ABSOLUTE)
    if not (entry == entry and simulated == simulated) or abs(entry - simulated) > allowed:
        return f"Liberty {entry:.4f} ns against {simulated:.4f} ns simulated"
    return None

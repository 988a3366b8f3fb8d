"""Operating points of the extracted cells in their static states, and the figures that the characteriser wrote,
for the checks of the mean energy and leakage figures."""

import functools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
STATE_DECKS = REPOSITORY / "tests" / "cases" / "static_states"

# The specification's locked corners: MOS corner section, VDD in volts, temperature in degrees C
CORNERS = {
    "typ_1p20V_25C": ("tt", 1.20, 25),
    "slow_1p08V_125C": ("ss", 1.08, 125),
}

SUPPLIES = {"vdd", "vss"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")
PRINTED = re.compile(r"^(\S+) = (\S+)$")
TERMINALS = "dgsb"

# PSP gives the intrinsic capacitance matrix (cdd, cdg, ...) without the overlap and junction parts, which
# it reports on their own as two-terminal capacitances
TWO_TERMINAL = (("g", "s", "cgsol"), ("g", "d", "cgdol"), ("s", "b", "cjs"), ("d", "b", "cjd"))
CAPACITANCES = [f"c{a}{b}" for a in TERMINALS for b in TERMINALS] + [name for _, _, name in TWO_TERMINAL]
# Each terminal's current as PSP reports it: into the terminal for an nMOS, out of it for a pMOS
TERMINAL_CURRENTS = {f"i{terminal}e": terminal for terminal in TERMINALS}
DEVICE_VALUES = CAPACITANCES + list(TERMINAL_CURRENTS)


class FigureError(Exception):
    """An input that is missing or cannot be read, or a simulation that did not give what was asked."""


def build_folder():
    return Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build"))


def required(path, made_by):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} does not exist; run {made_by} first")
    return path


def value_of(text, where):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise FigureError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def pdk_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FigureError("PDK_ROOT is not set")
    return required(Path(root, "ihp-sg13g2", "libs.tech", "ngspice", *parts), "nothing (the kit must be installed)")


# Netlists


@dataclass
class Device:
    name: str
    model: str
    terminals: dict  # d, g, s and b to a lower-case node

    def vector(self, value):
        return f"@n.xdut.{self.name.lower()}.n{self.model}[{value}]"


@dataclass
class Extracted:
    ports: list
    devices: list = field(default_factory=list)
    wiring: list = field(default_factory=list)  # (node, node, farads), nodes in lower case

    def nodes(self):
        """Every node but the supplies, ports included."""
        found = set(self.ports)
        for device in self.devices:
            found.update(device.terminals.values())
        for a, b, _ in self.wiring:
            found.update((a, b))
        return found - SUPPLIES


def read_extracted(path, cell):
    """Devices and wiring capacitors of one cell as signoff extract writes it, with nodes in lower case."""
    path = required(path, "signoff extract")
    netlist = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise FigureError(f"{where}: expected the subcircuit {cell}")
            netlist = Extracted(ports=[word.lower() for word in words[2:]])
        elif head.startswith(".ends"):
            break
        elif netlist is None:
            raise FigureError(f"{where}: element before .subckt {cell}")
        elif head.startswith("x"):
            if len(words) < 6 or any("=" in word for word in words[1:6]):
                raise FigureError(f"{where}: a device needs four nodes and a model")
            netlist.devices.append(Device(words[0], words[5], dict(zip(TERMINALS, (w.lower() for w in words[1:5])))))
        elif head.startswith("c"):
            if len(words) != 4:
                raise FigureError(f"{where}: a capacitor needs two nodes and a value")
            netlist.wiring.append((words[1].lower(), words[2].lower(), value_of(words[3], where)))
        else:
            raise FigureError(f"{where}: unexpected line '{line.strip()}'")
    if netlist is None:
        raise FigureError(f"{path} has no subcircuit {cell}")
    if not netlist.devices:
        raise FigureError(f"{path} holds no device")
    return netlist


def schematic_nets(path, cell):
    """Nets of the cell's schematic in lower case, the supplies left out."""
    path = required(path, "nothing (the schematic is committed)")
    nets, inside, found = set(), False, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            if inside:
                nets.update(word.lower() for word in words[2:])
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "Xx":
            if len(words) < 6:
                raise FigureError(f"{path}: device {words[0]} needs four nodes and a model")
            nets.update(word.lower() for word in words[1:5])
    if not found:
        raise FigureError(f"{path} has no subcircuit {cell}")
    return nets - SUPPLIES


def exposed_subcircuit(text, cell, nets):
    """The schematic's text with inner nets added to the cell's ports, so that a source can hold them, and the new
    port list; a net that is already a port or that no device reaches fails."""
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]]
    if len(header) != 1:
        raise FigureError(f"{len(header)} subcircuits {cell} in the schematic, expected one")
    start = header[0]
    if start + 1 < len(lines) and lines[start + 1].startswith("+"):
        raise FigureError(f"the .subckt line of {cell} is continued, which this reader does not follow")
    ports = lines[start].split()[2:]
    inner = {net.lower() for device in schematic_devices(text, cell).values() for net in device.terminals.values()}
    for net in nets:
        if net.lower() in (port.lower() for port in ports):
            raise FigureError(f"{net} is a port of {cell} already")
        if net.lower() not in inner:
            raise FigureError(f"no device of {cell} reaches {net}")
    ports = ports + list(nets)
    lines[start] = " ".join([".subckt", cell] + ports)
    return "\n".join(lines) + "\n", ports


@dataclass
class SchematicDevice:
    name: str
    model: str
    terminals: dict  # d, g, s and b to a net as the schematic spells it
    width: float  # metres, all fingers
    length: float
    line: str


def schematic_devices(text, cell):
    """The devices of the cell's subcircuit in a schematic, by name; a device without four nodes, a model, w and l
    fails."""
    devices, inside, found = {}, False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1:2] == [cell]
            found = found or inside
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "Xx":
            sizes = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
            if len(words) < 6 or "=" in " ".join(words[1:6]) or not {"w", "l"} <= set(sizes):
                raise FigureError(f"device {words[0]} needs four nodes, a model, w and l")
            devices[words[0]] = SchematicDevice(words[0], words[5], dict(zip(TERMINALS, words[1:5])),
                                                value_of(sizes["w"], words[0]), value_of(sizes["l"], words[0]), line)
    if not found:
        raise FigureError(f"no subcircuit {cell} in the schematic")
    return devices


def instance_line(cell, ports):
    """An instance named xdut with each port on the top-level node of its own name in lower case, VSS on ground."""
    return " ".join(["xdut"] + ["0" if port.lower() == "vss" else port.lower() for port in ports] + [cell])


def read_columns(path, names):
    """The columns of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames, by name; a header
    other than the names asked for, a line that is not numbers or fewer than two rows fail."""
    path = required(path, "ngspice")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != list(names):
        raise FigureError(f"{path}: the header is not {' '.join(names)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise FigureError(f"{path}:{number}: {len(words)} values, expected {len(names)}")
        for column, word in zip(columns, words):
            try:
                column.append(float(word))
            except ValueError:
                raise FigureError(f"{path}:{number}: '{word}' is not a number") from None
    if len(columns[0]) < 2:
        raise FigureError(f"{path} holds {len(columns[0])} rows, too few to find a crossing")
    return dict(zip(names, columns))


def crossings(xs, ys, level=0.0):
    """Each x at which y passes the level, by linear interpolation; y that touches the level and turns back is no
    crossing."""
    found, last, touched = [], None, None
    for x, y in zip(xs, ys):
        distance = y - level
        if distance == 0:
            touched = x if touched is None else touched
            continue
        if last is not None and (distance > 0) != (last[1] > 0):
            found.append(touched if touched is not None else last[0] + (x - last[0]) * last[1] / (last[1] - distance))
        last, touched = (x, distance), None
    return found


# Operating points


@dataclass
class State:
    when: str
    voltages: dict = field(default_factory=dict)  # lower-case node to volts
    currents: dict = field(default_factory=dict)  # lower-case source to amperes, as ngspice signs them
    capacitances: dict = field(default_factory=dict)  # (lower-case device, value name) to farads
    terminal_currents: dict = field(default_factory=dict)  # (lower-case device, terminal) to amperes, PSP's sign

    def supply_power(self, vdd):
        """VDD times the supply current, the paper's leakage of one state."""
        return -vdd * self.currents["vvdd"]

    def power(self, vdd, inputs):
        """Power from every source: VDD and each input held high."""
        total = self.supply_power(vdd)
        for pin in inputs:
            if self.voltages[pin] > vdd / 2:
                total += -self.voltages[pin] * self.currents["v" + pin]
        return total


def state_decks(cell):
    """The cell's static-state decks by `when`; each deck's first line names the cell and the state."""
    decks = {}
    for deck in sorted(STATE_DECKS.glob(f"{cell}.*.cir")):
        lines = deck.read_text().splitlines()
        match = re.fullmatch(rf"\* {re.escape(cell)} static state (\S+)", lines[0].strip() if lines else "")
        if not match:
            raise FigureError(f"{deck}: the first line must be '* {cell} static state WHEN'")
        if match.group(1) in decks:
            raise FigureError(f"{deck}: state {match.group(1)} has a deck already")
        decks[match.group(1)] = deck
    if not decks:
        raise FigureError(f"no static-state deck for {cell} in {STATE_DECKS}")
    return decks


def model_lines(title, process, vdd, temperature, netlist):
    models = pdk_file("models", "cornerMOSlv.lib")
    # Leakage currents are picoamperes, below the default absolute tolerance and gmin
    return (f"* {title}, written by tests/harness/operating_point.py\n.lib {models} mos_{process}\n"
            f".include {netlist}\n.temp {temperature}\n.param vdd={vdd}\n"
            f".option abstol=1e-16 gmin=1e-15 reltol=1e-4\n")


def corner_lines(corner, netlist, mismatch=False):
    """Models of the corner; with mismatch, its section's mismatch twin, in which every device draws its own
    threshold, mobility and size offsets each time the circuit is sourced."""
    process, vdd, temperature = CORNERS[corner]
    return model_lines(corner, f"{process}_mismatch" if mismatch else process, vdd, temperature, netlist)


def spiceinit():
    return f"set num_threads=1\nset ngbehavior=hsa\nosdi '{pdk_file('osdi', 'psp103.osdi')}'\n"


def sources(inputs):
    return ["vvdd"] + ["v" + pin for pin in inputs]


def state_prints(netlist, inputs, when):
    """Control lines that print one operating point for parse_session."""
    lines = [f"echo \"@state {when}\""]
    lines += [f"print v({node if node in netlist.ports else 'xdut.' + node})" for node in sorted(netlist.nodes())]
    lines += [f"print i({source})" for source in sources(inputs)]
    lines += [f"print {device.vector(value)}" for device in netlist.devices for value in DEVICE_VALUES]
    return lines + ["echo \"@done\""]


def session_deck(netlist, decks, inputs):
    lines = ["* operating point of each static state, written by tests/harness/operating_point.py", ".control"]
    for when, deck in decks.items():
        lines += [f"source {deck}", "op", *state_prints(netlist, inputs, when), "destroy all", "remove"]
    return "\n".join(lines + [".endc", ".end", ""])


def printed_blocks(log, marker):
    """Values that ngspice printed, by block, each block running from a line '@MARKER KEY' to '@done'; a key given
    twice or a value that is not a number fails."""
    blocks, current = {}, None
    for number, line in enumerate(log.splitlines(), start=1):
        line = line.strip()
        if line.startswith(f"@{marker} "):
            key = line.split(maxsplit=1)[1]
            if key in blocks:
                raise FigureError(f"ngspice log line {number}: {marker} {key} given twice")
            current = blocks[key] = {}
            continue
        if line == "@done":
            current = None
            continue
        match = PRINTED.match(line)
        if not match or current is None:
            continue
        name, text = match.groups()
        try:
            current[name] = float(text)
        except ValueError:
            raise FigureError(f"ngspice log line {number}: '{text}' is not a number") from None
    return blocks


def parse_session(log, netlist, whens, inputs):
    """States by `when` from the session's log; a state, node, current or capacitance not printed fails."""
    states = {}
    for when, values in printed_blocks(log, "state").items():
        state = states[when] = State(when)
        for name, value in values.items():
            if name.startswith("v("):
                state.voltages[name[2:-1].removeprefix("xdut.")] = value
            elif name.startswith("i("):
                state.currents[name[2:-1]] = value
            elif name.startswith("@"):
                found = re.fullmatch(r"@n\.xdut\.([^.]+)\.\S+\[(\w+)\]", name)
                if not found or found.group(2) not in DEVICE_VALUES:
                    raise FigureError(f"state {when}: unexpected vector {name}")
                device, quantity = found.groups()
                if quantity in TERMINAL_CURRENTS:
                    state.terminal_currents[(device, TERMINAL_CURRENTS[quantity])] = value
                else:
                    state.capacitances[(device, quantity)] = value
    missing = sorted(set(whens) - set(states))
    if missing:
        raise FigureError(f"ngspice gave no operating point for {', '.join(missing)}")
    for state in states.values():
        lacking = [f"v({node})" for node in netlist.nodes() if node not in state.voltages]
        lacking += [f"i({source})" for source in sources(inputs) if source not in state.currents]
        lacking += [device.vector(value) for device in netlist.devices for value in CAPACITANCES
                    if (device.name.lower(), value) not in state.capacitances]
        lacking += [device.vector(value) for device in netlist.devices for value, terminal in TERMINAL_CURRENTS.items()
                    if (device.name.lower(), terminal) not in state.terminal_currents]
        if lacking:
            raise FigureError(f"state {state.when}: ngspice printed no {', '.join(sorted(lacking)[:4])}")
    return states


def extracted_netlist(cell):
    path = required(build_folder() / "extracted" / f"{cell}.spice", "signoff extract").resolve()
    return path, read_extracted(path, cell)


def run_session(folder, corner, netlist_path, deck):
    """Runs ngspice on the session deck in the folder, beside the corner's include; returns the log."""
    if corner not in CORNERS:
        raise FigureError(f"no corner {corner}")
    return run_ngspice(folder, deck, {"corner.inc": corner_lines(corner, netlist_path)})


def run_ngspice(folder, deck, includes):
    """Runs ngspice on the session deck in the folder, beside the include files given by name; returns the log."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise FigureError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    for name, text in includes.items():
        (folder / name).write_text(text)
    (folder / "session.sp").write_text(deck)
    try:
        run = subprocess.run([ngspice, "-b", "session.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise FigureError(f"ngspice took over 120 s in {folder}") from None
    log = run.stdout + run.stderr
    (folder / "session.out").write_text(log)
    if run.returncode != 0:
        raise FigureError(f"ngspice failed in {folder}, see session.out")
    for line in log.splitlines():
        if any(fatal in line.lower() for fatal in ("error", "singular matrix", "timestep too small", "no convergence",
                                                    "aborted", "could not find")):
            raise FigureError(f"ngspice in {folder}: {line.strip()}")
    return log


@functools.cache
def operating_points(cell, corner, inputs):
    """The extracted netlist, and each static state of the cell at the corner by `when`; the session's folder is
    build/figure_checks/CELL/CORNER."""
    netlist_path, netlist = extracted_netlist(cell)
    decks = state_decks(cell)
    folder = build_folder() / "figure_checks" / cell / corner
    log = run_session(folder, corner, netlist_path, session_deck(netlist, decks, inputs))
    return netlist, parse_session(log, netlist, decks, inputs)


def disagreement(figure, reference, limit):
    """Why a figure is more than the limit away from its reference, relative to the reference."""
    if not (figure == figure and reference == reference) or reference <= 0:
        return f"{figure} against {reference} cannot be compared"
    if abs(figure - reference) > limit * reference:
        return f"{figure:.5g} is {100 * (figure / reference - 1):+.1f} % from {reference:.5g}"
    return None


def check_levels(states, levels, vdd):
    """Messages for each pin of each state that is not within a tenth of VDD of its logic level."""
    found = []
    for when, pins in levels.items():
        for pin, level in pins.items():
            volts = states[when].voltages[pin]
            if abs(volts - level * vdd) > 0.1 * vdd:
                found.append(f"{when}: {pin} at {volts:.3f} V, not {'high' if level else 'low'}")
    return found


# The characteriser's figures


def read_table(path, made_by):
    """Rows of a comma-separated table with a header line; a row of another length fails."""
    path = required(path, made_by)
    lines = path.read_text().splitlines()
    if not lines:
        raise FigureError(f"{path} is empty")
    head = lines[0].split(",")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(head):
            raise FigureError(f"{path}:{number}: {len(words)} fields, the header has {len(head)}")
        rows.append(dict(zip(head, words), line=number))
    return path, rows


def summary_row(corner, cell):
    path, rows = read_table(build_folder() / "characterise" / corner / "summary.csv", "make characterise")
    found = [row for row in rows if row["cell"] == cell]
    if len(found) != 1:
        raise FigureError(f"{path}: {len(found)} rows for {cell}, expected one")
    return path, found[0]


def event_rows(corner, cell):
    path, rows = read_table(build_folder() / "characterise" / corner / "events.csv", "make characterise")
    found = [row for row in rows if row.get("cell") == cell]
    if not found:
        raise FigureError(f"{path}: no event of {cell}")
    return path, found


def number(path, row, key):
    if key not in row:
        raise FigureError(f"{path}: no column {key}")
    return value_of(row[key], f"{path}:{row['line']}")

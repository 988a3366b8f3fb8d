"""The mid-rail benches of mutex2_dft as signoff runs them, and a second method for their figures: the parts of
each test-mode state taken out of the cell with the kit's models, which are the loser's divider of its test pull-up
and weak pull-down, and the winner's filter that the loser's input drives.

Two resistors of VDD over each divider device's current at the full supply would give the level within 0.07 VDD,
but the divider's current only within a factor of 1.7, since both devices are near saturation at the divider. The
second method therefore sweeps the node between them and takes the level and current where their currents meet."""

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from operating_point import (CORNERS, REPOSITORY, FigureError, corner_lines, crossings, read_columns, run_ngspice,
                             schematic_devices)

CELL = "mutex2_dft"
CONFIG = REPOSITORY / "signoff" / "amber.toml"
SCHEMATIC = REPOSITORY / "cells" / "mutex2_dft.spice"
CORNER = "typ_1p20V_25C"
STATES = ("R0", "R1", "rest")
WINNERS = ("R0", "R1")
# What each bench prints, in the order of the states it reads: grants G0 then G1 in each state, and one current a
# state; the loser's filter input with each winner
PRINTED = {
    "midrail": {"grant": 2 * len(STATES), "test_current_ua": len(STATES)},
    "midrail_inputs": {"filter_in": len(WINNERS)},
}
# The parts of the test-mode state in which each request wins. The loser's divider is its pull-up and weak
# pull-down. The loser's input drives the winner's filter, whose pMOS takes its source from the winner's input, held
# up by the winner's U5P (or U6P) and MP5 (or MP6).
STATE_PARTS = {
    "R0": {"pull_up": "XMP6", "pull_down": "XU6N", "filter": ("XMP1", "XMN1A", "XMN1B"), "winner": ("XU5P", "XMP5")},
    "R1": {"pull_up": "XMP5", "pull_down": "XU5N", "filter": ("XMP2", "XMN2A", "XMN2B"), "winner": ("XU6P", "XMP6")},
}
STEPS = 1200
SWEEP = ("v-sweep", "i(vup)", "i(vdown)", "i(vfilter)", "v(grant)")
# The benches and the second method agreed within 0.01 % at both corners when the benches landed. A factor of 2, or
# the winner's input in place of the loser's, lies far outside this.
TOLERANCE = 0.01
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# The benches


def printed_values(log, expected):
    """The values printed under each expected name, in order; a value that is not a number, or a count other than
    the one expected, fails."""
    found = {name: [] for name in expected}
    for number, line in enumerate(log.splitlines(), start=1):
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if not match or match.group(1) not in found:
            continue
        name, text = match.groups()
        if not re.fullmatch(NUMBER, text):
            raise FigureError(f"log line {number}: {name} is '{text}', not a number")
        found[name].append(float(text))
    for name, count in expected.items():
        if len(found[name]) != count:
            raise FigureError(f"{name} printed {len(found[name])} times, expected {count}")
    return found


@dataclass
class Readings:
    grants: dict  # state to (G0, G1), shares of VDD
    currents: dict  # state to microamperes
    filter_inputs: dict  # winner to the loser's filter input, share of VDD


def readings(midrail, midrail_inputs):
    """The benches' printed values by state."""
    grants = midrail["grant"]
    return Readings({state: (grants[2 * n], grants[2 * n + 1]) for n, state in enumerate(STATES)},
                    dict(zip(STATES, midrail["test_current_ua"])), dict(zip(WINNERS, midrail_inputs["filter_in"])))


def signoff_sim(corner, folder):
    """Both benches at one corner as signoff runs them; the run's folders go below the folder given."""
    if shutil.which("signoff") is None:
        raise FigureError("signoff is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    done = subprocess.run(["signoff", "sim", str(CONFIG), *PRINTED, "--corner", corner, "--out", str(folder)],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=600)
    logs = {}
    for bench in PRINTED:
        log = folder / "spec" / bench / corner / "run.log"
        if not log.is_file():
            raise FigureError(f"signoff sim left no {log}:\n{done.stdout}\n{done.stderr}")
        logs[bench] = printed_values(log.read_text(), PRINTED[bench])
    return readings(logs["midrail"], logs["midrail_inputs"])


# The second method


def divider_deck(parts, vdd):
    """Each part alone on its own ammeter, on a swept node: the pull-up with its gate on VSS and the pull-down with
    its gate on VDD, both with their drain on the node, and the filter with its gates on the node and its pMOS's
    source on the winner's input, which the winner's two pMOS hold up with their gates on VSS."""
    def device(name, drain, gate, source, bulk, schematic_device):
        sizes = " ".join(schematic_device.line.split()[6:])
        return f"{name} {drain} {gate} {source} {bulk} {schematic_device.model} {sizes}"

    filter_p, *filter_n = parts["filter"]
    lines = ["* the test-mode divider's devices alone, written by tests/harness/midrail.py", ".include corner.inc",
             "vvdd vdd 0 {vdd}", "vnode node 0 0",
             device("xup", "up", "0", "vdd", "vdd", parts["pull_up"]), "vup up node 0",
             device("xdown", "down", "vdd", "0", "0", parts["pull_down"]), "vdown node down 0",
             "vfilter vdd feed 0",
             *(device(f"xwinner{n}", "winner", "0", "feed", "vdd", part) for n, part in enumerate(parts["winner"])),
             device("xfilter_p", "grant", "node", "winner", "vdd", filter_p),
             *(device(f"xfilter_n{n}", "grant", "node", "0", "0", finger) for n, finger in enumerate(filter_n)),
             ".control", "set wr_singlescale", "set wr_vecnames", f"dc vnode 0 {vdd:.6g} {vdd / STEPS:.6g}",
             f"wrdata divider.txt {' '.join(SWEEP[1:])}", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Divider:
    level: float  # share of VDD
    current: float  # through the divider, microamperes
    filter_current: float  # through the winner's filter with its input at the level, microamperes
    grant: float  # the winner's filter output there, share of VDD


def divider_point(path, vdd):
    """The node voltage at which the pull-up's current equals the pull-down's, read from the sweep; exactly one
    such point is expected."""
    sweep = read_columns(path, SWEEP)
    node = sweep["v-sweep"]
    up, down = sweep["i(vup)"], sweep["i(vdown)"]
    found = crossings(node, [a - b for a, b in zip(up, down)])
    if len(found) != 1:
        raise FigureError(f"{path}: the pull-up's and pull-down's currents meet {len(found)} times, expected once")
    level = found[0]

    def at(values):
        for n in range(len(node) - 1):
            if node[n] <= level <= node[n + 1]:
                return values[n] + (values[n + 1] - values[n]) * (level - node[n]) / (node[n + 1] - node[n])
        raise FigureError(f"{path}: {level} V lies outside the sweep")

    return Divider(level / vdd, at(down) * 1e6, at(sweep["i(vfilter)"]) * 1e6, at(sweep["v(grant)"]) / vdd)


def parts(text, winner):
    """The schematic's devices of the test-mode state in which the request given wins, by role."""
    devices = schematic_devices(text, CELL)
    try:
        return {role: [devices[name] for name in names] if isinstance(names, tuple) else devices[names]
                for role, names in STATE_PARTS[winner].items()}
    except KeyError as error:
        raise FigureError(f"the schematic has no device {error}") from None


def second_method(corner, winner, folder):
    """The loser's divider and the winner's filter when the request given wins, from the schematic's devices."""
    if corner not in CORNERS:
        raise FigureError(f"no corner {corner}")
    vdd = CORNERS[corner][1]
    folder = Path(folder)
    run_ngspice(folder, divider_deck(parts(SCHEMATIC.read_text(), winner), vdd),
                {"corner.inc": corner_lines(corner, SCHEMATIC.resolve())})
    return divider_point(folder / "divider.txt", vdd)


def expected_currents(dividers):
    """The supply current of each test-mode state in microamperes: the loser's divider and the winner's filter
    while one request wins, and both dividers with both requests low."""
    found = {winner: dividers[winner].current + dividers[winner].filter_current for winner in WINNERS}
    found["rest"] = sum(dividers[winner].current for winner in WINNERS)
    return found


def disagreement(printed, expected):
    """Why a bench's figure lies more than the tolerance from the second method's, relative to it, or None."""
    if not (printed == printed and expected == expected) or expected <= 0:
        return f"{printed} against {expected} cannot be compared"
    if abs(printed - expected) > TOLERANCE * expected:
        return f"{printed:.5g} is {100 * (printed / expected - 1):+.2f} % from {expected:.5g}"
    return None


def patched_sim(tmp_path, bench, old, new):
    """signoff sim at the typical corner on a copy of the bench's deck with one text replaced."""
    deck = REPOSITORY / "benches" / f"{bench}.sp"
    text = deck.read_text()
    if text.count(old) != 1:
        raise FigureError(f"{deck} holds '{old}' {text.count(old)} times, expected once")
    patched = tmp_path / deck.name
    patched.write_text(text.replace(old, new))
    configuration = CONFIG.read_text()
    entry = f'deck = "benches/{deck.name}"'
    if configuration.count(entry) != 1:
        raise FigureError(f"{CONFIG} holds '{entry}' {configuration.count(entry)} times, expected once")
    config = tmp_path / f"{bench}_patched.toml"
    config.write_text(configuration.replace(entry, f'deck = "{patched}"'))
    return subprocess.run(["signoff", "sim", str(config), bench, "--corner", CORNER, "--out", str(tmp_path / "sim")],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=600)

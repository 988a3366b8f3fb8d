"""DC runs of mutex2_dft's schematic behind its sizing rules, at one corner: the filter's hold level in test mode,
the test-mode level and supply current at nominal and under mismatch, U5's switching level against the latch's
metastable level with the shift that each U5 device's threshold sigma gives, and single-device currents for the
hand calculations."""

import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from metastable_screen import CELL, HELD, LIMIT, SEED, metastable_point, sweep_range
from operating_point import (CORNERS, REPOSITORY, FigureError, corner_lines, crossings, exposed_subcircuit,
                             instance_line, pdk_file, printed_blocks, read_columns, run_ngspice, schematic_devices)

LIMITS = REPOSITORY / "signoff" / "amber.limits.toml"
FILTER_RATIO = 2.0
MARGIN_SIGMAS = 3.0
STEPS = 500
GRANTS = ("v(g0)", "v(g1)")
GRANT_PRINTS = [f"print {grant}" for grant in GRANTS]
# Test-mode states: the winner held by R0N, and both requests low
WINNERS = {"R0": ("0", "X1"), "R1": ("vdd", "X0")}
# Devices measured alone for the hand calculations: schematic devices, then gate and drain as shares of VDD. A pMOS
# has its source and bulk on VDD.
HAND_DEVICES = {
    "u5n": (("XU5N",), 1.0, 1.0),
    "mp5": (("XMP5",), 0.0, 0.0),
    "mp1": (("XMP1",), 0.5, 0.1),
    "mn1": (("XMN1A", "XMN1B"), 0.5, 0.1),
}


def spec_limits(name, path=LIMITS):
    """The min and max of one locked [[spec]] row, None where the row sets none."""
    try:
        rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == name]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"{path}: {error}") from None
    if len(rows) != 1:
        raise FigureError(f"{path}: {len(rows)} spec rows named {name}, expected one")
    return rows[0].get("min"), rows[0].get("max")


def mismatch_parameters(text):
    """The threshold mismatch coefficients of the lv nMOS and pMOS in volts times micrometres, from the kit's
    sg13g2_moslv_mismatch.lib."""
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\s*\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise FigureError(f"the mismatch file sets no sg13g2_lv_{kind}_delvto_mm")
        try:
            found[kind] = float(match.group(1))
        except ValueError:
            raise FigureError(f"sg13g2_lv_{kind}_delvto_mm is '{match.group(1)}', not a number") from None
    return found


def kit_mismatch():
    return mismatch_parameters(pdk_file("models", "sg13g2_moslv_mismatch.lib").read_text())


def kind(device):
    for name in ("nmos", "pmos"):
        if device.model.lower().endswith(name):
            return name
    raise FigureError(f"{device.name}: model {device.model} is neither an nMOS nor a pMOS")


def threshold_sigma(device, coefficients):
    """The kit's sigma of the device's threshold: its coefficient over the root of W L in square micrometres."""
    return coefficients[kind(device)] / math.sqrt(device.width * device.length * 1e12)


def filter_devices(devices, grant="G0", gate="X1"):
    """The pMOS and the nMOS that the gate input drives on the grant."""
    found = {"nmos": [], "pmos": []}
    for device in devices.values():
        terminals = device.terminals
        if terminals["g"].lower() == gate.lower() and grant.lower() in (terminals["d"].lower(), terminals["s"].lower()):
            found[kind(device)].append(device)
    if not found["nmos"] or not found["pmos"]:
        raise FigureError(f"no filter nMOS and pMOS on {grant} with the gate {gate}")
    return found["pmos"], found["nmos"]


def filter_ratio(devices):
    pmos, nmos = filter_devices(devices)
    return sum(device.width for device in nmos) / sum(device.width for device in pmos)


def one_finger(text, devices):
    """The schematic with every filter nMOS on G0 but the first left out."""
    _, nmos = filter_devices(devices)
    dropped = {device.line for device in nmos[1:]}
    return "\n".join(line for line in text.splitlines() if line not in dropped) + "\n"


def with_width(text, devices, names, width):
    """The schematic with the devices named set to the width."""
    lines = text.splitlines()
    for name in names:
        line = devices[name].line
        lines[lines.index(line)] = re.sub(r"\bw=\S+", f"w={width * 1e6:.3f}u", line)
    return "\n".join(lines) + "\n"


# Decks


def header(title, ports, levels):
    """Title, models, the cell and a source on each node at its level (a number of volts or a share of VDD)."""
    lines = [f"* {title}, written by tests/harness/dft_sizing.py", ".include corner.inc", instance_line(CELL, ports),
             "vvdd vdd 0 {vdd}"]
    return lines + [f"v{node} {node} 0 {level}" for node, level in levels.items()]


def forced_deck(ports, vdd, samples=None, seed=SEED):
    """Operating points with M low: each winner held by R0N with both requests high, then both requests low;
    nominal, or each of the samples."""
    lines = header("test-mode states of mutex2_dft", ports, {"r0": "{vdd}", "r1": "{vdd}", "m": 0, "r0n": 0})
    lines += [".control"] + ([f"setseed {seed}"] if samples else [])
    for index in range(samples or 1):
        lines += ["mc_source"] if samples else []
        for winner, (held, loser) in WINNERS.items():
            lines += [f"alter vr0n dc = {vdd if held == 'vdd' else 0}", "op", f"echo \"@state {index} {winner}\"",
                      f"print v(xdut.{loser.lower()})", *GRANT_PRINTS, "print i(vvdd)", "echo \"@done\""]
        lines += ["alter vr0 dc = 0", "alter vr1 dc = 0", f"alter vr0n dc = {vdd}", "op",
                  f"echo \"@state {index} rest\"", *GRANT_PRINTS, "print i(vvdd)", "echo \"@done\"", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


@dataclass
class ForcedStates:
    levels: dict  # winner to the loser's filter input, volts
    currents: dict  # winner, or rest for both requests low, to the supply current in amperes
    grants: dict  # winner or rest to the higher grant, volts


def parse_forced(log, samples):
    """The test-mode states of each sample; a sample, state or value missing fails."""
    blocks = printed_blocks(log, "state")
    found = []
    for index in range(samples):
        levels, currents, grants = {}, {}, {}
        for state in list(WINNERS) + ["rest"]:
            values = blocks.get(f"{index} {state}")
            if values is None:
                raise FigureError(f"ngspice gave no state {state} for sample {index} of {samples}")
            names = ["i(vvdd)", *GRANTS] + ([f"v(xdut.{WINNERS[state][1].lower()})"] if state in WINNERS else [])
            lacking = [name for name in names if name not in values]
            if lacking:
                raise FigureError(f"sample {index}, state {state}: ngspice printed no {', '.join(lacking)}")
            currents[state] = -values["i(vvdd)"]
            grants[state] = max(values[name] for name in GRANTS)
            if state in WINNERS:
                levels[state] = values[names[-1]]
        found.append(ForcedStates(levels, currents, grants))
    return found


def dc_deck(ports, vdd, shifts, hand):
    """M high with both requests high: the loop's sweep for the metastable level, U5's transfer sweep as drawn and
    with each device's threshold moved by its sigma, and an operating point of the devices measured alone."""
    start, stop, step = sweep_range(vdd)
    lines = header("DC sweeps of mutex2_dft", ports, {"r0": "{vdd}", "r1": "{vdd}", "m": "{vdd}", "r0n": 0})
    for label, (devices, gate, drain) in hand.items():
        source = "0" if all(kind(device) == "nmos" for device in devices) else "vdd"
        for finger, device in enumerate(devices):
            sizes = " ".join(device.line.split()[6:])
            lines.append(f"xhand_{label}_{finger} hand_{label}_d hand_{label}_g {source} {source} {device.model} {sizes}")
        lines += [f"vhand_{label}_d hand_{label}_d 0 {drain * vdd:.6g}", f"vhand_{label}_g hand_{label}_g 0 {gate * vdd:.6g}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vr0n {start:.6g} {stop:.6g} {step:.6g}",
              "wrdata loop.txt i(vr0n)"]
    transfer = f"dc vr0n 0 {vdd:.6g} {vdd / STEPS:.6g}"
    lines += [transfer, "wrdata transfer.txt v(xdut.x0)"]
    for device, shift in shifts:
        vector = f"@n.xdut.{device.name.lower()}.n{device.model}[delvto]"
        lines += [f"alter {vector} = {shift:.6g}", transfer, f"wrdata transfer_{device.name.lower()}.txt v(xdut.x0)",
                  f"alter {vector} = 0"]
    lines += ["op", "echo \"@state hand\""] + [f"print i(vhand_{label}_d)" for label in hand] + ["echo \"@done\""]
    return "\n".join(lines + [".endc", ".end", ""])


def switching_level(path, output=None):
    """The input level of one transfer sweep at which U5's output X0 equals its input R0N, or the output level
    given."""
    sweep = read_columns(path, ("v-sweep", "v(xdut.x0)"))
    references = sweep["v-sweep"] if output is None else [output] * len(sweep["v-sweep"])
    found = crossings(sweep["v-sweep"], [x0 - reference for x0, reference in zip(sweep["v(xdut.x0)"], references)])
    if len(found) != 1:
        raise FigureError(f"{path}: U5's output equals {'its input' if output is None else f'{output:.4f} V'} "
                          f"{len(found)} times, expected once")
    return found[0]


def hand_currents(log, labels):
    values = printed_blocks(log, "state").get("hand", {})
    lacking = [label for label in labels if f"i(vhand_{label}_d)" not in values]
    if lacking:
        raise FigureError(f"ngspice printed no current of the devices alone: {', '.join(lacking)}")
    return {label: abs(values[f"i(vhand_{label}_d)"]) for label in labels}


def filter_deck(ports, vdd):
    """M low, R0 the winner (R0N held low) and the loser's filter input X1 swept: the grant G0."""
    lines = header("filter hold level of mutex2_dft", ports, {"r0": "{vdd}", "r1": "{vdd}", "m": 0, "r0n": 0, "x1": 0})
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vx1 0 {vdd:.6g} {vdd / STEPS:.6g}",
              "wrdata filter.txt v(g0)"]
    return "\n".join(lines + [".endc", ".end", ""])


def hold_level(path, level):
    """The filter input at which the grant falls through the level; exactly one crossing is expected."""
    sweep = read_columns(path, ("v-sweep", "v(g0)"))
    found = crossings(sweep["v-sweep"], sweep["v(g0)"], level)
    if len(found) != 1:
        raise FigureError(f"{path}: G0 passes {level:.4f} V {len(found)} times, expected once")
    return found[0]


# Runs


def session(folder, corner, text, nets, deck, mismatch=False):
    """Runs a deck on the schematic with the nets exposed as ports, in a folder emptied of earlier sweeps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    exposed, ports = exposed_subcircuit(text, CELL, nets)
    netlist = folder / "exposed.spice"
    netlist.write_text(exposed)
    _, vdd, _ = CORNERS[corner]
    log = run_ngspice(folder, deck(ports, vdd), {"corner.inc": corner_lines(corner, netlist.resolve(), mismatch)})
    return log, folder


def forced_states(text, corner, folder, samples=None, seed=SEED):
    """The test-mode states at nominal, or in each of the samples."""
    log, _ = session(folder, corner, text, [HELD], lambda ports, vdd: forced_deck(ports, vdd, samples, seed),
                     mismatch=bool(samples))
    return parse_forced(log, samples or 1)


@dataclass
class Switching:
    metastable: float  # R0N at the latch's metastable point, volts
    level: float  # U5's switching level, volts
    screen_input: float  # U5's input at which its output reaches the screen's limit, volts
    sigmas: dict  # U5 device name to the kit's threshold sigma, volts
    shifts: dict  # U5 device name to the switching level's shift at that sigma, volts
    hand: dict  # label of HAND_DEVICES to amperes

    def sigma(self):
        """The switching level's sigma, the root sum of squares of the shifts."""
        return math.sqrt(sum(shift * shift for shift in self.shifts.values()))


def dc_figures(text, corner, folder, coefficients):
    devices = schematic_devices(text, CELL)
    u5 = [device for name, device in devices.items() if name.upper().startswith("XU5")]
    if not u5:
        raise FigureError("the schematic has no U5 device")
    sigmas = [(device, threshold_sigma(device, coefficients)) for device in u5]
    try:
        hand = {label: ([devices[name] for name in names], gate, drain)
                for label, (names, gate, drain) in HAND_DEVICES.items()}
    except KeyError as error:
        raise FigureError(f"the schematic has no device {error}") from None
    log, folder = session(folder, corner, text, [HELD], lambda ports, vdd: dc_deck(ports, vdd, sigmas, hand))
    level = switching_level(folder / "transfer.txt")
    screen_input = switching_level(folder / "transfer.txt", LIMIT * CORNERS[corner][1])
    shifts = {device.name: switching_level(folder / f"transfer_{device.name.lower()}.txt") - level for device in u5}
    return Switching(metastable_point(folder / "loop.txt"), level, screen_input, {device.name: sigma for device, sigma in sigmas},
                     shifts, hand_currents(log, HAND_DEVICES))


def filter_hold(text, corner, folder):
    _, vdd, _ = CORNERS[corner]
    _, grant = spec_limits("midrail_grant")
    _, folder = session(folder, corner, text, [HELD, "X1"], filter_deck)
    return hold_level(folder / "filter.txt", grant * vdd)


# Rules


def outside(value, low, high):
    """Why a value lies outside a closed range, or None."""
    if low is not None and value < low:
        return f"{value:.4g} is below {low:.4g}"
    if high is not None and value > high:
        return f"{value:.4g} is above {high:.4g}"
    return None


@dataclass
class Spread:
    least: float
    greatest: float
    mean: float
    sigma: float


def spread(values):
    values = list(values)
    if len(values) < 2:
        raise FigureError(f"{len(values)} values give no spread")
    return Spread(min(values), max(values), statistics.fmean(values), statistics.stdev(values))


def ratio_problem(ratio):
    if ratio < FILTER_RATIO:
        return f"the filter nMOS is {ratio:.3g} times as wide as the filter pMOS, under {FILTER_RATIO:g}"
    return None


def hold_problem(hold, levels):
    """Why the filter would not hold the grant at the lowest of the losers' test-mode levels, or None."""
    winner, lowest = min(levels.items(), key=lambda item: item[1])
    if hold >= lowest:
        return f"the grant stays low only above {hold:.4f} V, and with {winner} winning the loser's input is {lowest:.4f} V"
    return None


def margin_problem(switching):
    margin = switching.metastable - switching.level
    if margin < MARGIN_SIGMAS * switching.sigma():
        return (f"U5 switches {margin * 1e3:.1f} mV below the metastable level, under {MARGIN_SIGMAS:g} times its "
                f"sigma of {switching.sigma() * 1e3:.2f} mV")
    return None

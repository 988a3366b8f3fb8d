"""The two halves of each MUTEX carry equal wiring capacitance on each pair of mirrored nets, as
extracted by signoff, so the layout does not move the metastable balance point."""

import os
import re
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases"

# 0.1 fF moves the balance offset by about a quarter of a picosecond (the plan's figure)
LIMIT_FF = 0.02
PAIRS = {"mutex2_fc": [("R0N", "R1N"), ("N0", "N1"), ("G0N", "G1N"), ("G0", "G1"), ("R0", "R1"), ("U1S", "U2S")]}

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def value_of(text, where):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match or not NUMBER.match(match.group(1)):
        raise NetlistError(f"{where}: '{text}' is not a capacitance")
    return float(match.group(1)) * SCALE[match.group(2)]


def wiring_ff(path):
    """Sum of the wiring capacitors on each net of an extracted cell, in fF, by lower-case net name."""
    if not path.is_file():
        raise NetlistError(f"{path} does not exist; run signoff extract first")
    total = {}
    seen_capacitor = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) != 4:
            raise NetlistError(f"{path}:{number}: a capacitor needs two nodes and a value")
        farads = value_of(words[3], f"{path}:{number}")
        seen_capacitor = True
        for net in words[1:3]:
            total[net.lower()] = total.get(net.lower(), 0.0) + farads * 1e15
    if not seen_capacitor:
        raise NetlistError(f"{path} holds no wiring capacitor")
    return total


def imbalances(total, pairs, limit):
    """Pairs whose capacitances differ by more than the limit, as messages; a net missing is an error."""
    found = []
    for a, b in pairs:
        for net in (a, b):
            if net.lower() not in total:
                raise NetlistError(f"net {net} has no wiring capacitance in the netlist")
        difference = abs(total[a.lower()] - total[b.lower()])
        if difference > limit:
            found.append(f"{a} {total[a.lower()]:.4f} fF against {b} {total[b.lower()]:.4f} fF, {difference:.4f} fF apart")
    return found


def extracted(cell):
    return Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build")) / "extracted" / f"{cell}.spice"


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_mirrored_nets_balance(cell):
    total = wiring_ff(extracted(cell))
    assert not imbalances(total, PAIRS[cell], LIMIT_FF)


# The check itself, on small netlists written here

def write(tmp_path, lines):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A B\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_a_difference_at_the_limit_passes_and_just_past_it_fails(tmp_path):
    at_limit = wiring_ff(write(tmp_path, ["Cw0 A VSS 1.00f", "Cw1 B VSS 1.02f"]))
    assert not imbalances(at_limit, [("A", "B")], LIMIT_FF + 1e-9)
    past = wiring_ff(write(tmp_path, ["Cw0 A VSS 1.00f", "Cw1 B VSS 1.025f"]))
    assert imbalances(past, [("A", "B")], LIMIT_FF)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_either_net_heavier_is_found(tmp_path, order):
    heavy, light = order
    total = wiring_ff(write(tmp_path, [f"Cw0 {heavy} VSS 2e-15", f"Cw1 {light} VSS 1e-15", "Cw2 A B 0.5f"]))
    assert total["a"] != total["b"]
    assert imbalances(total, [("A", "B")], LIMIT_FF)
    assert imbalances(total, [("B", "A")], LIMIT_FF)


def test_capacitors_on_several_lines_add_up(tmp_path):
    total = wiring_ff(write(tmp_path, ["Cw0 A VSS 1e-15", "Cw1 A VDD 0.5e-15", "Cw2 a B 0.25f"]))
    assert total["a"] == pytest.approx(1.75)
    assert total["b"] == pytest.approx(0.25)


def test_a_missing_net_fails(tmp_path):
    total = wiring_ff(write(tmp_path, ["Cw0 A VSS 1e-15"]))
    with pytest.raises(NetlistError, match="net B"):
        imbalances(total, [("A", "B")], LIMIT_FF)


@pytest.mark.parametrize("line", ["Cw0 A VSS one", "Cw0 A VSS", "Cw0 A VSS 1e-15 extra", "Cw0 A VSS 1x"])
def test_a_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(NetlistError):
        wiring_ff(write(tmp_path, [line]))


def test_a_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        wiring_ff(tmp_path / "none.spice")
    with pytest.raises(NetlistError, match="no wiring capacitor"):
        wiring_ff(write(tmp_path, ["X0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u"]))

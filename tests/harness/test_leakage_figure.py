"""The characteriser's mean leakage, and each state's leakage_power in the Liberty, against an operating point of
each static state: inputs as DC levels, power from every source."""

import functools
import re

import pytest

from operating_point import (CORNERS, FigureError, build_folder, check_levels, number, operating_points, required,
                             summary_row)

LIMIT = 0.05
INPUTS = {"nand2_x1": ["a", "b"], "mutex2_fc": ["r0", "r1"]}
LEVELS = {
    "nand2_x1": {
        "!A&!B": {"a": 0, "b": 0, "y": 1},
        "!A&B": {"a": 0, "b": 1, "y": 1},
        "A&!B": {"a": 1, "b": 0, "y": 1},
        "A&B": {"a": 1, "b": 1, "y": 0},
    },
    "mutex2_fc": {
        "!R0&!R1": {"r0": 0, "r1": 0, "g0": 0, "g1": 0},
        "R0&!R1": {"r0": 1, "r1": 0, "g0": 1, "g1": 0},
        "!R0&R1": {"r0": 0, "r1": 1, "g0": 0, "g1": 1},
        "R0&R1&G0&!G1": {"r0": 1, "r1": 1, "g0": 1, "g1": 0, "r0n": 0, "r1n": 1},
        "R0&R1&!G0&G1": {"r0": 1, "r1": 1, "g0": 0, "g1": 1, "r0n": 1, "r1n": 0},
    },
}
CASES = [(cell, corner) for cell in sorted(INPUTS) for corner in CORNERS]


@functools.cache
def state_powers(cell, corner):
    """Power of each static state in watts, by `when`, from its operating point."""
    vdd = CORNERS[corner][1]
    _, states = operating_points(cell, corner, tuple(INPUTS[cell]))
    if set(states) != set(LEVELS[cell]):
        raise FigureError(f"{cell}: decks give states {sorted(states)}, expected {sorted(LEVELS[cell])}")
    problems = check_levels(states, LEVELS[cell], vdd)
    if problems:
        raise FigureError(f"{cell} at {corner}: " + "; ".join(problems))
    return {when: state.power(vdd, INPUTS[cell]) for when, state in states.items()}


def disagreement(figure, reference, limit=LIMIT):
    """Why a figure is more than the limit away from its reference, relative to the reference."""
    if not (figure == figure and reference == reference) or reference <= 0:
        return f"{figure} against {reference} cannot be compared"
    if abs(figure - reference) > limit * reference:
        return f"{figure:.5g} is {100 * (figure / reference - 1):+.1f} % from {reference:.5g}"
    return None


def liberty_cell(text, cell, where):
    """The body of one cell group of a Liberty file, braces matched."""
    found = re.search(rf"^\s*cell\s*\(\s*{re.escape(cell)}\s*\)\s*\{{", text, re.MULTILINE)
    if not found:
        raise FigureError(f"{where}: no cell ({cell})")
    depth, start = 1, found.end()
    for position in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position]
    raise FigureError(f"{where}: cell ({cell}) is not closed")


def liberty_leakage(text, cell, where):
    """The cell's cell_leakage_power and each leakage_power group's value by `when`, in watts."""
    unit = re.search(r'leakage_power_unit\s*:\s*"1pW"\s*;', text)
    if not unit:
        raise FigureError(f"{where}: leakage_power_unit is not \"1pW\"")
    body = liberty_cell(text, cell, where)
    mean = re.findall(r"cell_leakage_power\s*:\s*([^;\s]+)\s*;", body)
    if len(mean) != 1:
        raise FigureError(f"{where}: {cell} has {len(mean)} cell_leakage_power values")
    groups = {}
    for group in re.finditer(r"leakage_power\s*\(\s*\)\s*\{([^{}]*)\}", body):
        when = re.findall(r'when\s*:\s*"([^"]+)"\s*;', group.group(1))
        value = re.findall(r"value\s*:\s*([^;\s]+)\s*;", group.group(1))
        if len(when) != 1 or len(value) != 1:
            raise FigureError(f"{where}: a leakage_power group of {cell} needs one when and one value")
        if when[0] in groups:
            raise FigureError(f"{where}: {cell} lists state {when[0]} twice")
        groups[when[0]] = parse_picowatts(value[0], where)
    return parse_picowatts(mean[0], where), groups


def parse_picowatts(text, where):
    try:
        return float(text) * 1e-12
    except ValueError:
        raise FigureError(f"{where}: '{text}' is not a number") from None


@pytest.mark.parametrize("cell, corner", CASES)
def test_mean_leakage_agrees_with_the_operating_points(cell, corner):
    powers = state_powers(cell, corner)
    reference = sum(powers.values()) / len(powers)
    path, row = summary_row(corner, cell)
    if int(number(path, row, "states")) != len(powers):
        pytest.fail(f"{path}: {cell} averages {row['states']} states, the operating points {len(powers)}")
    figure = number(path, row, "leakage_pw") * 1e-12
    print(f"{cell} at {corner}: characterised {figure * 1e12:.2f} pW, operating points {reference * 1e12:.2f} pW, "
          f"{100 * (figure / reference - 1):+.2f} %")
    assert disagreement(figure, reference) is None, f"{cell} at {corner}: {disagreement(figure, reference)}"


@pytest.mark.parametrize("cell, corner", CASES)
def test_each_state_in_the_liberty_agrees_with_its_operating_point(cell, corner):
    powers = state_powers(cell, corner)
    path = required(build_folder() / "lib" / f"amber_a8t_{corner}.lib", "make characterise")
    mean, groups = liberty_leakage(path.read_text(), cell, path)
    assert sorted(groups) == sorted(powers)
    for when, power in powers.items():
        print(f"{cell} at {corner}, {when}: Liberty {groups[when] * 1e12:.2f} pW, operating point "
              f"{power * 1e12:.2f} pW, {100 * (groups[when] / power - 1):+.2f} %")
    found = [f"{when}: {disagreement(groups[when], power)}" for when, power in powers.items()
             if disagreement(groups[when], power)]
    reference = sum(powers.values()) / len(powers)
    if disagreement(mean, reference):
        found.append(f"cell_leakage_power: {disagreement(mean, reference)}")
    assert not found, f"{cell} at {corner}: " + "; ".join(found)


# The comparison and the Liberty reader, on cases written here

@pytest.mark.parametrize("figure, reference", [(105.0, 100.0), (95.0, 100.0)])
def test_a_figure_five_percent_off_passes_either_way(figure, reference):
    assert disagreement(figure, reference) is None


@pytest.mark.parametrize("figure, reference", [(105.1, 100.0), (94.9, 100.0), (100.0, 105.4), (105.4, 100.0)])
def test_a_figure_just_past_five_percent_fails_either_way(figure, reference):
    assert disagreement(figure, reference)


@pytest.mark.parametrize("figure, reference", [(float("nan"), 100.0), (100.0, float("nan")), (1.0, 0.0), (1.0, -2.0)])
def test_a_figure_that_cannot_be_compared_fails(figure, reference):
    assert disagreement(figure, reference)


LIBERTY = """library (test) {
  leakage_power_unit : "1pW";
  cell (other) {
    cell_leakage_power : 9;
  }
  cell (nand2_x1) {
    cell_leakage_power : 2.5;
    leakage_power () {
      when : "!A";
      value : 2;
    }
    leakage_power () {
      when : "A";
      value : 3;
    }
    pin (A) {
      direction : input;
    }
  }
}
"""


def test_the_liberty_reader_takes_the_named_cell_only():
    mean, groups = liberty_leakage(LIBERTY, "nand2_x1", "case")
    assert mean == pytest.approx(2.5e-12)
    assert groups == pytest.approx({"!A": 2e-12, "A": 3e-12})


@pytest.mark.parametrize("change, says", [
    (('"1pW"', '"1nW"'), "leakage_power_unit"),
    (("value : 3;", "value : 3x;"), "not a number"),
    (("value : 3;", ""), "one when and one value"),
    (('when : "A";', 'when : "!A";'), "twice"),
    (("cell_leakage_power : 2.5;", ""), "0 cell_leakage_power"),
    (("cell (nand2_x1)", "cell (nand2)"), "no cell"),
])
def test_a_garbled_liberty_fails(change, says):
    with pytest.raises(FigureError, match=re.escape(says)):
        liberty_leakage(LIBERTY.replace(*change), "nand2_x1", "case")


def test_an_unclosed_cell_fails():
    with pytest.raises(FigureError, match="not closed"):
        liberty_leakage(LIBERTY.rsplit("}", 2)[0], "nand2_x1", "case")


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(FigureError, match="does not exist"):
        required(tmp_path / "amber_a8t_typ_1p20V_25C.lib", "make characterise")

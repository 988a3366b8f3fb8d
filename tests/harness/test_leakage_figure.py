"""The characteriser's mean leakage, VDD times the supply current, and each state's leakage_power in the Liberty,
power from every source, against an operating point of each static state with the inputs as DC levels."""

import functools
import re

import pytest

from operating_point import (CORNERS, FigureError, build_folder, check_levels, disagreement, number, operating_points,
                             required, summary_row)

LIMIT = 0.05
INPUTS = {"nand2_x1": ["a", "b"], "mutex2_fc": ["r0", "r1"], "tiehi": [], "tielo": []}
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
    "tiehi": {"only": {"l_hi": 1, "net_low": 0}},
    "tielo": {"only": {"l_lo": 0, "net_high": 1}},
}
CASES = [(cell, corner) for cell in sorted(INPUTS) for corner in CORNERS]


@functools.cache
def static_states(cell, corner):
    """Operating point of each static state, by `when`, after checking its levels."""
    _, states = operating_points(cell, corner, tuple(INPUTS[cell]))
    if set(states) != set(LEVELS[cell]):
        raise FigureError(f"{cell}: decks give states {sorted(states)}, expected {sorted(LEVELS[cell])}")
    problems = check_levels(states, LEVELS[cell], CORNERS[corner][1])
    if problems:
        raise FigureError(f"{cell} at {corner}: " + "; ".join(problems))
    return states


def state_powers(cell, corner):
    """Power of each static state from every source in watts, by `when`, as the Liberty gives it."""
    vdd = CORNERS[corner][1]
    return {when: state.power(vdd, INPUTS[cell]) for when, state in static_states(cell, corner).items()}


def supply_powers(cell, corner):
    """VDD times the supply current of each static state in watts, by `when`, as the paper takes leakage."""
    vdd = CORNERS[corner][1]
    return {when: state.supply_power(vdd) for when, state in static_states(cell, corner).items()}


def mean(values):
    return sum(values) / len(values)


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


def summary_leakage(cell, corner, states):
    """The mean leakage of summary.csv in watts, after checking that it averages as many states."""
    path, row = summary_row(corner, cell)
    if int(number(path, row, "states")) != states:
        pytest.fail(f"{path}: {cell} averages {row['states']} states, the operating points {states}")
    return number(path, row, "supply_leakage_pw") * 1e-12


@pytest.mark.parametrize("cell, corner", CASES)
def test_mean_leakage_agrees_with_the_operating_points(cell, corner):
    supplies = supply_powers(cell, corner)
    reference = mean(supplies.values())
    figure = summary_leakage(cell, corner, len(supplies))
    print(f"{cell} at {corner}: characterised {figure * 1e12:.2f} pW, operating points {reference * 1e12:.2f} pW "
          f"from VDD, {100 * (figure / reference - 1):+.2f} %; {mean(state_powers(cell, corner).values()) * 1e12:.2f} pW "
          f"from every source")
    problem = disagreement(figure, reference, LIMIT)
    assert problem is None, f"{cell} at {corner}: {problem}"


def test_the_power_of_inputs_held_high_would_not_pass_as_the_mean():
    """At tt nand2_x1's inputs draw enough that a mean from every source lies outside the limit, so the test above
    tells the paper's figure from the Liberty's there. At ss their share is about 1 % and it cannot."""
    corner = "typ_1p20V_25C"
    every_source = mean(state_powers("nand2_x1", corner).values())
    reference = mean(supply_powers("nand2_x1", corner).values())
    print(f"nand2_x1 at {corner}: {every_source * 1e12:.2f} pW from every source, {reference * 1e12:.2f} pW from VDD")
    assert disagreement(every_source, reference, LIMIT)


@pytest.mark.parametrize("cell, corner", CASES)
def test_each_state_in_the_liberty_agrees_with_its_operating_point(cell, corner):
    powers = state_powers(cell, corner)
    path = required(build_folder() / "lib" / f"amber_a8t_{corner}.lib", "make characterise")
    cell_mean, groups = liberty_leakage(path.read_text(), cell, path)
    # A cell without inputs has one state, given by cell_leakage_power alone
    listed = powers if INPUTS[cell] else {}
    assert sorted(groups) == sorted(listed)
    supplies = supply_powers(cell, corner)
    for when, power in listed.items():
        print(f"{cell} at {corner}, {when}: Liberty {groups[when] * 1e12:.2f} pW, operating point "
              f"{power * 1e12:.2f} pW, {100 * (groups[when] / power - 1):+.2f} %; {supplies[when] * 1e12:.2f} pW "
              f"from VDD")
    found = [f"{when}: {disagreement(groups[when], power, LIMIT)}" for when, power in listed.items()
             if disagreement(groups[when], power, LIMIT)]
    reference = mean(powers.values())
    print(f"{cell} at {corner}: cell_leakage_power {cell_mean * 1e12:.2f} pW, operating points {reference * 1e12:.2f} pW")
    if disagreement(cell_mean, reference, LIMIT):
        found.append(f"cell_leakage_power: {disagreement(cell_mean, reference, LIMIT)}")
    assert not found, f"{cell} at {corner}: " + "; ".join(found)


# The comparison and the Liberty reader, on cases written here

@pytest.mark.parametrize("figure, reference", [(105.0, 100.0), (95.0, 100.0)])
def test_a_figure_five_percent_off_passes_either_way(figure, reference):
    assert disagreement(figure, reference, LIMIT) is None


@pytest.mark.parametrize("figure, reference", [(105.1, 100.0), (94.9, 100.0), (100.0, 105.4), (105.4, 100.0)])
def test_a_figure_just_past_five_percent_fails_either_way(figure, reference):
    assert disagreement(figure, reference, LIMIT)


@pytest.mark.parametrize("figure, reference", [(float("nan"), 100.0), (100.0, float("nan")), (1.0, 0.0), (1.0, -2.0)])
def test_a_figure_that_cannot_be_compared_fails(figure, reference):
    assert disagreement(figure, reference, LIMIT)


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

"""mutex2_dft's grants rising as M rises, re-simulated from a settled test-mode state at both corners against the
committed Liberty, then the reader, the settling checks and the comparison on cases written here."""

import functools

import pytest

from mode_rise import (ABSOLUTE, CELL, GRANTS, POINTS, RELATIVE, RISEN, SETTLED, SIDES, Rise, committed_tables,
                       expected_keys, miss, read_liberty, read_points, rise_table, simulate, slower, unsettled)
from operating_point import CORNERS, FigureError, build_folder


@functools.cache
def simulated(corner):
    return simulate(corner, build_folder() / "figure_checks" / "mode_rise" / corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_each_grant_rises_from_test_mode_as_the_liberty_says(corner):
    tables, found = committed_tables(corner), simulated(corner)
    problems = []
    for grant in GRANTS:
        for transition, load in POINTS:
            sides = [found[(grant, side, transition, load)] for side in SIDES]
            entry = tables[grant].at(transition, load, f"{CELL} {grant}")
            print(f"{corner} {grant} at {transition} ns, {load} pF: Liberty {entry:.4f} ns, simulated "
                  + ", ".join(f"{side} {rise.delay:.4f} ns from {rise.rest:.5f} VDD" for side, rise in zip(SIDES, sides)))
            if problem := miss(entry, slower(*sides).delay):
                problems.append(f"{grant} at {transition} ns, {load} pF: {problem}")
    assert not problems, f"{corner}: " + "; ".join(problems)


# The check of the check

@pytest.mark.parametrize("entry, passes", [
    (1.0 * (1 + RELATIVE) - 1e-6, True), (1.0 * (1 - RELATIVE) + 1e-6, True),
    (1.0 * (1 + RELATIVE) + 1e-6, False), (1.0 * (1 - RELATIVE) - 1e-6, False),
    (0.01 + ABSOLUTE - 1e-6, True), (0.01 - ABSOLUTE + 1e-6, True),
    (0.01 + ABSOLUTE + 1e-6, False), (0.01 - ABSOLUTE - 1e-6, False),
])
def test_an_entry_just_past_five_percent_or_two_picoseconds_misses(entry, passes):
    simulated_delay = 1.0 if entry > 0.5 else 0.01
    assert (miss(entry, simulated_delay) is None) == passes


@pytest.mark.parametrize("entry, simulated_delay", [(2.0, 1.0), (0.5, 1.0), (-1.0, 1.0), (float("nan"), 1.0)])
def test_a_factor_of_two_a_swapped_sign_or_no_number_misses(entry, simulated_delay):
    assert miss(entry, simulated_delay) is not None


def rise(delay, half=0.0216, rest=0.0216, end=1.0):
    return Rise(delay, half, rest, end)


def test_the_slower_side_state_is_taken_in_either_order():
    quick, slow = rise(1.0), rise(1.2)
    assert slower(quick, slow) is slow and slower(slow, quick) is slow


@pytest.mark.parametrize("half, rest, end, says", [
    (0.0216 + SETTLED + 1e-6, 0.0216, 1.0, "moved"), (0.0216 - SETTLED - 1e-6, 0.0216, 1.0, "moved"),
    (0.0216, 0.0216, 1 - RISEN - 1e-6, "not risen"),
])
def test_a_grant_still_moving_in_test_mode_or_not_risen_fails(half, rest, end, says):
    assert says in unsettled("G0", rise(1.0, half, rest, end))


@pytest.mark.parametrize("half, end", [(0.0216 + SETTLED - 1e-6, 1.0), (0.0216 - SETTLED + 1e-6, 1 - RISEN + 1e-6)])
def test_a_grant_just_within_the_settling_bounds_stands(half, end):
    assert unsettled("G0", rise(1.0, half, 0.0216, end)) is None


def points_log(skip=None, twice=None, garble=None):
    lines = []
    for grant, side, transition, load in expected_keys():
        line = f"@point {grant} {side} {transition} {load} delay=1.0e-09 half=2.6e-02 rest=2.6e-02 end=1.2e+00"
        if (grant, side, transition, load) != skip:
            lines.append(line)
        if (grant, side, transition, load) == twice:
            lines.append(line)
    log = "\n".join(lines) + "\n"
    return log.replace(*garble, 1) if garble else log


def test_the_points_read_by_grant_side_and_point():
    found = read_points(points_log(), 1.2)
    assert len(found) == len(GRANTS) * len(SIDES) * len(POINTS)
    point = found[("G1", "waiting", 0.0186, 0.3)]
    assert (point.delay, point.rest, point.end) == pytest.approx((1.0, 0.026 / 1.2, 1.0))


@pytest.mark.parametrize("change, says", [
    ({"skip": ("G1", "low", 0.6408, 0.3)}, "no point"),
    ({"twice": ("G0", "waiting", 2.5074, 0.18)}, "given twice"),
    ({"garble": ("delay=1.0e-09", "delay=failed")}, "a measurement failed"),
    ({"garble": (" rest=2.6e-02", "")}, "not a whole point"),
    ({"garble": ("0.6408 0.3 delay", "0.6408 0.3x delay")}, "a measurement failed"),
])
def test_a_log_short_of_a_point_or_garbled_fails(change, says):
    with pytest.raises(FigureError, match=says):
        read_points(points_log(**change), 1.2)


LIBERTY = """/* a case written here */
library (case) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.3");
  }
  cell (mutex2_dft) {
    pin (G0) {
      timing () {
        related_pin : "R0";
        cell_rise (delay_2x2) { values ("9, 9", "9, 9"); }
      }
      timing () {
        related_pin : "M";
        cell_rise (delay_2x2) {
          values ( \\
            "1.0, 2.0", \\
            "3.0, 4.0" \\
          );
        }
      }
    }
  }
}
"""


def case_table(text=LIBERTY):
    return rise_table(read_liberty(text, "case.lib"), CELL, "G0", "M", "case.lib")


def test_the_table_of_the_related_pin_is_read_with_its_template():
    table = case_table()
    assert (table.transitions, table.loads) == ([0.1, 0.2], [0.01, 0.3])
    assert table.at(0.2, 0.01, "case") == 3.0 and table.at(0.1, 0.3, "case") == 2.0


@pytest.mark.parametrize("old, new, says", [
    ('"3.0, 4.0"', '"3.0, x4"', "'x4' is not a number"),
    ('"3.0, 4.0"', '"3.0"', "not 2 rows of 2"),
    ('related_pin : "M";', 'related_pin : "R1";', "0 timing groups"),
    ("cell_rise (delay_2x2) {\n", "cell_fall (delay_2x2) {\n", "0 groups cell_rise"),
    ("delay_2x2) {\n    variable_1", "delay_3x3) {\n    variable_1", "0 groups lu_table_template"),
    ("    }\n  }\n}\n", "    }\n  }\n", "expected '}'"),
    ('related_pin : "M";', 'related_pin : "M" (', r"case.lib:15: unexpected '\('"),
    ('related_pin : "M";', 'related_pin : \\M;', r"case.lib:15: cannot read '\\M"),
])
def test_a_garbled_or_short_liberty_fails(old, new, says):
    assert old in LIBERTY
    with pytest.raises(FigureError, match=says):
        case_table(LIBERTY.replace(old, new, 1))


def test_a_point_off_the_table_fails():
    with pytest.raises(FigureError, match="0.18 is not in the table's index_2"):
        case_table().at(0.1, 0.18, "case")

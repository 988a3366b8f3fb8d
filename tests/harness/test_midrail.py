"""The midrail and midrail_inputs benches against the test-mode divider taken out of the cell, at both corners, then
the readers and the comparison on cases written here, and each bench voided by a probe or a measure that fails."""

import functools

import pytest

from midrail import (CONFIG, PRINTED, SCHEMATIC, STATES, SWEEP, TOLERANCE, WINNERS, Divider, disagreement,
                     divider_point, expected_currents, parts, patched_sim, printed_values, readings, second_method,
                     signoff_sim)
from operating_point import CORNERS, FigureError, build_folder


def run_folder(corner, name):
    return build_folder() / "figure_checks" / "midrail" / corner / name


@functools.cache
def bench(corner):
    return signoff_sim(corner, run_folder(corner, "signoff"))


@functools.cache
def divider(corner):
    return {winner: second_method(corner, winner, run_folder(corner, f"{winner}_wins")) for winner in WINNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_the_loser_filter_input_is_its_divider_level(corner):
    printed, hand = bench(corner), divider(corner)
    print(f"{corner}: loser's filter input " + ", ".join(
        f"{winner} winning {printed.filter_inputs[winner]:.5f} VDD (divider {hand[winner].level:.5f})"
        for winner in WINNERS))
    found = [f"{winner} winning: {problem}" for winner in WINNERS
             if (problem := disagreement(printed.filter_inputs[winner], hand[winner].level))]
    assert not found, f"{corner}: " + "; ".join(found)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_test_current_is_what_the_dividers_and_the_winners_filter_carry(corner):
    printed, hand = bench(corner), divider(corner)
    expected = expected_currents(hand)
    print(f"{corner}: supply current " + ", ".join(
        f"{state} {printed.currents[state]:.3f} uA (second method {expected[state]:.3f})" for state in STATES))
    print("  " + ", ".join(f"{winner} winning: loser's divider {hand[winner].current:.3f} uA, winner's filter "
                           f"{hand[winner].filter_current:.3f} uA" for winner in WINNERS))
    found = [f"{state}: {problem}" for state in STATES
             if (problem := disagreement(printed.currents[state], expected[state]))]
    assert not found, f"{corner}: " + "; ".join(found)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_winners_grant_is_its_filter_output_at_the_divider_level(corner):
    printed, hand = bench(corner), divider(corner)
    grants = {winner: printed.grants[winner][WINNERS.index(winner)] for winner in WINNERS}
    print(f"{corner}: the winner's grant " + ", ".join(
        f"{winner} winning {grants[winner]:.5f} VDD (filter alone {hand[winner].grant:.5f})" for winner in WINNERS))
    found = [f"{winner} winning: {problem}" for winner in WINNERS
             if (problem := disagreement(grants[winner], hand[winner].grant))]
    assert not found, f"{corner}: " + "; ".join(found)


# The check of the check

@pytest.mark.parametrize("printed, passes", [
    (0.5 * (1 + TOLERANCE) - 1e-9, True), (0.5 * (1 - TOLERANCE) + 1e-9, True),
    (0.5 * (1 + TOLERANCE) + 1e-6, False), (0.5 * (1 - TOLERANCE) - 1e-6, False),
])
def test_a_figure_just_past_the_tolerance_disagrees(printed, passes):
    assert (disagreement(printed, 0.5) is None) == passes


@pytest.mark.parametrize("printed, expected", [(86.1 * 2, 86.1), (86.1 / 2, 86.1), (1.0, 0.527), (float("nan"), 0.527)])
def test_a_factor_of_two_or_the_winners_input_disagrees(printed, expected):
    assert disagreement(printed, expected) is not None


def midrail_log(grants=6, currents=3, garble=None):
    lines = ["g0_volts            =  2.590147e-02"]
    lines += [f"grant = {0.01 * (n + 1):.6e}" for n in range(grants)]
    lines += [f"test_current_ua = {90.0 + n:.6e}" for n in range(currents)]
    log = "\n".join(lines) + "\n"
    return log.replace(*garble) if garble else log


def test_the_printed_values_read_in_order_by_state():
    found = readings(printed_values(midrail_log(), PRINTED["midrail"]),
                     printed_values("filter_in = 5.2e-01\nfilter_in = 6.1e-01\n", PRINTED["midrail_inputs"]))
    assert found.grants == {"R0": (0.01, 0.02), "R1": (0.03, 0.04), "rest": (0.05, 0.06)}
    assert found.currents == {"R0": 90.0, "R1": 91.0, "rest": 92.0}
    assert found.filter_inputs == {"R0": 0.52, "R1": 0.61}


@pytest.mark.parametrize("change, says", [
    ({"currents": 2}, "test_current_ua printed 2 times, expected 3"),
    ({"grants": 7}, "grant printed 7 times, expected 6"),
    ({"garble": ("grant = 3.000000e-02", "grant = failed")}, "'failed', not a number"),
])
def test_a_log_short_of_a_value_or_garbled_fails(change, says):
    with pytest.raises(FigureError, match=says):
        printed_values(midrail_log(**change), PRINTED["midrail"])


def write_sweep(path, rows):
    path.write_text(" ".join(SWEEP) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def test_the_divider_sits_where_the_two_currents_meet(tmp_path):
    # Pull-up falling and pull-down rising across the node; they meet a quarter of the way into the second step
    path = write_sweep(tmp_path / "divider.txt", [(0.0, 100e-6, 0.0, 9e-6, 1.2), (0.5, 60e-6, 40e-6, 8e-6, 0.2),
                                                  (1.0, 40e-6, 100e-6, 2e-6, 0.0)])
    found = divider_point(path, 1.2)
    assert found.level == pytest.approx(0.625 / 1.2)
    assert found.current == pytest.approx(55.0)
    assert found.filter_current == pytest.approx(6.5)
    assert found.grant == pytest.approx(0.15 / 1.2)


@pytest.mark.parametrize("rows, says", [
    ([(0.0, 100e-6, 0.0, 0.0, 0.0), (1.0, 90e-6, 10e-6, 0.0, 0.0)], "meet 0 times"),
    ([(0.0, 100e-6, 0.0, 0.0, 0.0), (0.5, 0.0, 50e-6, 0.0, 0.0), (1.0, 90e-6, 10e-6, 0.0, 0.0)], "meet 2 times"),
])
def test_a_sweep_without_one_meeting_point_fails(tmp_path, rows, says):
    with pytest.raises(FigureError, match=says):
        divider_point(write_sweep(tmp_path / "divider.txt", rows), 1.2)


def test_a_garbled_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "divider.txt", [(0.0, 1e-4, 0.0, 0.0, 0.0), (1.0, 0.0, 1e-4, 0.0, 0.0)])
    path.write_text(path.read_text().replace("1.000000e-04", "1.0e-0x", 1))
    with pytest.raises(FigureError, match="not a number"):
        divider_point(path, 1.2)


def test_each_state_takes_its_own_sides_currents():
    dividers = {"R0": Divider(0.52, 80.0, 7.0, 0.02), "R1": Divider(0.55, 90.0, 5.0, 0.01)}
    assert expected_currents(dividers) == {"R0": 87.0, "R1": 95.0, "rest": 170.0}


def test_the_parts_of_a_state_are_found_by_name():
    found = parts(SCHEMATIC.read_text(), "R0")
    assert (found["pull_up"].name, found["pull_down"].name) == ("XMP6", "XU6N")
    assert [device.name for device in found["filter"]] == ["XMP1", "XMN1A", "XMN1B"]
    assert [device.name for device in found["winner"]] == ["XU5P", "XMP5"]


def test_a_schematic_without_a_part_fails():
    with pytest.raises(FigureError, match="no device 'XMN1B'"):
        parts(SCHEMATIC.read_text().replace("XMN1B", "XMN1C"), "R0")


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(FigureError, match="no corner"):
        second_method("fast_1p32V_m40C", "R0", tmp_path)


# signoff must void the bench when a probe or a measure fails, and print no row of it as met
@pytest.mark.parametrize("bench_name, old, new, says", [
    ("midrail_inputs", "x1_volts find v(xdut.x1)", "x1_volts find v(xdut.x9)", "x9"),
    ("midrail", "meas tran g1_volts find v(g1) at=$read", "meas tran g1_volts find v(g1) at=1", "g1_volts"),
])
def test_a_failed_probe_or_measure_voids_the_bench(tmp_path, bench_name, old, new, says):
    done = patched_sim(tmp_path, bench_name, old, new)
    assert done.returncode != 0, done.stdout
    assert says in done.stdout + done.stderr
    assert "met:" not in done.stdout


def test_the_benches_are_configured():
    assert all(f'deck = "benches/{name}.sp"' in CONFIG.read_text() for name in PRINTED)

"""mutex2_dft's sizing rules on its schematic at both corners: the filter's width ratio and hold level, the test-mode
level against the locked band, the test-mode supply current against its row, and U5's switching level against the
latch's metastable level. Then the rules and readers on cases written here."""

import functools
import math

import pytest

from dft_sizing import (FILTER_RATIO, HAND_DEVICES, MARGIN_SIGMAS, ForcedStates, Switching, dc_figures, filter_devices,
                        filter_hold, filter_ratio, forced_deck, forced_states, hold_level, hold_problem, kit_mismatch,
                        margin_problem, mismatch_parameters, one_finger, outside, parse_forced, ratio_problem,
                        spec_limits, spread, switching_level, threshold_sigma, with_width)
from metastable_screen import CELL, SAMPLES, SEED
from operating_point import CORNERS, REPOSITORY, FigureError, build_folder, schematic_devices

SCHEMATIC = REPOSITORY / "cells" / "mutex2_dft.spice"
# The plan aims the test-mode level here, inside the locked band
AIM = (0.55, 0.60)
MP5_WIDTHS = (0.40e-6, 0.45e-6, 0.50e-6, 0.55e-6, 0.60e-6)


def run_folder(name, corner):
    return build_folder() / "figure_checks" / "mutex2_dft_schematic" / name / corner


@functools.cache
def schematic():
    text = SCHEMATIC.read_text()
    return text, schematic_devices(text, CELL)


@functools.cache
def nominal(corner):
    return forced_states(schematic()[0], corner, run_folder("forced", corner))[0]


@functools.cache
def dc(corner):
    return dc_figures(schematic()[0], corner, run_folder("dc", corner), kit_mismatch())


@functools.cache
def samples(corner):
    return forced_states(schematic()[0], corner, run_folder("forced_mismatch", corner), SAMPLES)


def test_the_filter_nmos_is_at_least_twice_the_filter_pmos():
    pmos, nmos = filter_devices(schematic()[1])
    ratio = filter_ratio(schematic()[1])
    print(f"G0's filter: pMOS {', '.join(device.name for device in pmos)}, "
          f"nMOS {', '.join(f'{device.name} {device.width * 1e6:.2f} um' for device in nmos)}, ratio {ratio:.3g}")
    assert ratio_problem(ratio) is None, ratio_problem(ratio)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_filter_holds_the_grant_in_test_mode(corner):
    text, devices = schematic()
    vdd = CORNERS[corner][1]
    _, grant_limit = spec_limits("midrail_grant")
    hold = filter_hold(text, corner, run_folder("filter", corner))
    single = filter_hold(one_finger(text, devices), corner, run_folder("filter_one_finger", corner))
    hand = dc(corner).hand
    states = nominal(corner)
    worst = max(max(sample.grants.values()) for sample in samples(corner))
    over = sum(max(sample.grants.values()) > grant_limit * vdd for sample in samples(corner))
    print(f"{corner}: G0 reaches {grant_limit:g} VDD at X1 = {hold / vdd:.3f} VDD, with one nMOS finger at "
          f"{single / vdd:.3f} VDD; at X1 = VDD/2 MP1 gives {hand['mp1'] * 1e6:.2f} uA and MN1 takes "
          f"{hand['mn1'] * 1e6:.2f} uA at G0 = 0.1 VDD")
    print(f"  nominal grants: " + ", ".join(f"{state} {volts / vdd:.4f} VDD" for state, volts in states.grants.items()))
    print(f"  over {SAMPLES} samples, seed {SEED}: highest grant {worst / vdd:.4f} VDD, {over} samples above "
          f"{grant_limit:g} VDD")
    found = [problem for problem in (hold_problem(hold, states.levels),) if problem]
    found += [f"{state}: grant {problem}" for state, volts in states.grants.items()
              if (problem := outside(volts / vdd, None, grant_limit))]
    assert not found, f"{corner}: " + "; ".join(found)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_test_mode_level_lies_in_the_locked_band(corner):
    vdd = CORNERS[corner][1]
    low, high = spec_limits("midrail_filter_in")
    states = nominal(corner)
    hand = dc(corner).hand
    resistive = hand["mp5"] / (hand["mp5"] + hand["u5n"])
    print(f"{corner}: loser's filter input " + ", ".join(f"{winner} winning {volts / vdd:.4f} VDD"
                                                          for winner, volts in states.levels.items()) +
          f"; band {low:g} to {high:g}, aim {AIM[0]:g} to {AIM[1]:g}; MP5 alone {hand['mp5'] * 1e6:.1f} uA, U5N alone "
          f"{hand['u5n'] * 1e6:.1f} uA, as resistors {resistive:.3f} VDD")
    for winner in states.levels:
        found = spread(sample.levels[winner] / vdd for sample in samples(corner))
        print(f"  {winner} winning, {SAMPLES} samples, seed {SEED}: least {found.least:.4f}, greatest "
              f"{found.greatest:.4f}, mean {found.mean:.4f}, sigma {found.sigma:.4f} VDD")
    found = [f"{winner} winning: {problem}" for winner, volts in states.levels.items()
             if (problem := outside(volts / vdd, low, high))]
    assert not found, f"{corner}: " + "; ".join(found)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_test_mode_current_stays_within_its_row(corner):
    _, limit = spec_limits("midrail_test_current")
    states = nominal(corner)
    hand = dc(corner).hand
    greatest = {state: max(sample.currents[state] for sample in samples(corner)) for state in states.currents}
    print(f"{corner}: supply current " + ", ".join(f"{state} {amperes * 1e6:.1f} uA (greatest of {SAMPLES} samples "
                                                    f"{greatest[state] * 1e6:.1f} uA)"
                                                    for state, amperes in states.currents.items()) +
          f"; U5N alone at VDD {hand['u5n'] * 1e6:.1f} uA")
    found = [f"{state}: {problem} uA" for state, amperes in states.currents.items()
             if (problem := outside(amperes * 1e6, None, limit))]
    assert not found, f"{corner}: " + "; ".join(found)


@pytest.mark.parametrize("corner", CORNERS)
def test_u5_switches_below_the_metastable_level_by_three_sigma(corner):
    switching = dc(corner)
    print(f"{corner}: metastable level {switching.metastable:.4f} V, U5 switches at {switching.level:.4f} V, margin "
          f"{(switching.metastable - switching.level) * 1e3:.1f} mV, sigma {switching.sigma() * 1e3:.2f} mV; U5's "
          f"output reaches the screen's limit at an input of {switching.screen_input:.4f} V")
    for name, sigma in switching.sigmas.items():
        print(f"  {name}: threshold sigma {sigma * 1e3:.2f} mV moves the switching level by "
              f"{switching.shifts[name] * 1e3:+.2f} mV")
    assert margin_problem(switching) is None, f"{corner}: {margin_problem(switching)}"


@pytest.mark.parametrize("corner", CORNERS)
def test_a_wider_mp5_raises_the_test_mode_level(corner):
    text, devices = schematic()
    vdd = CORNERS[corner][1]
    levels = []
    for width in MP5_WIDTHS:
        states = forced_states(with_width(text, devices, ("XMP5", "XMP6"), width), corner,
                               run_folder(f"mp5_{width * 1e9:.0f}nm", corner))[0]
        levels.append(states.levels["R0"] / vdd)
        print(f"{corner}: MP5 and MP6 {width * 1e6:.2f} um: loser's input {levels[-1]:.4f} VDD, current with both "
              f"requests low {states.currents['rest'] * 1e6:.1f} uA")
    assert levels == sorted(levels) and len(set(levels)) == len(levels)


# The rules and readers, on cases written here

VDD = 1.2


@pytest.mark.parametrize("ratio, passes", [(FILTER_RATIO, True), (FILTER_RATIO - 1e-3, False)])
def test_the_filter_ratio_at_and_just_under_two(ratio, passes):
    assert (ratio_problem(ratio) is None) == passes


@pytest.mark.parametrize("levels", [{"R0": 0.60, "R1": 0.57}, {"R0": 0.57, "R1": 0.60}])
def test_the_hold_level_is_judged_against_the_lower_level_in_either_order(levels):
    assert hold_problem(0.5699, levels) is None
    assert "loser's input is 0.5700 V" in hold_problem(0.5701, levels)


@pytest.mark.parametrize("value, low, high, passes", [
    (0.45, 0.45, 0.62, True), (0.4499, 0.45, 0.62, False), (0.62, 0.45, 0.62, True), (0.6201, 0.45, 0.62, False),
    (200.0, None, 200, True), (200.01, None, 200, False),
])
def test_a_figure_just_past_either_end_of_its_range_fails(value, low, high, passes):
    assert (outside(value, low, high) is None) == passes


def switching(margin, shifts):
    return Switching(0.6, 0.6 - margin, 0.65, {name: 0.01 for name in shifts}, shifts, {})


def test_the_switching_sigma_is_the_root_sum_of_squares():
    assert switching(0.05, {"XU5N": 0.003, "XU5P": -0.004}).sigma() == pytest.approx(0.005)


@pytest.mark.parametrize("margin, passes", [(0.0151, True), (0.0149, False)])
def test_a_margin_just_under_three_sigma_fails(margin, passes):
    assert MARGIN_SIGMAS == 3
    assert (margin_problem(switching(margin, {"XU5N": 0.003, "XU5P": -0.004})) is None) == passes


@pytest.mark.parametrize("values", [[0.50, 0.58, 0.54], [0.58, 0.54, 0.50]])
def test_the_spread_finds_the_least_and_greatest_in_any_order(values):
    found = spread(values)
    assert (found.least, found.greatest, found.mean) == (0.50, 0.58, pytest.approx(0.54))
    assert found.sigma == pytest.approx(0.04)


def test_one_value_gives_no_spread():
    with pytest.raises(FigureError, match="no spread"):
        spread([0.5])


MISMATCH = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
"""


def test_the_threshold_sigma_follows_the_kit_coefficient_and_the_gate_area():
    coefficients = mismatch_parameters(MISMATCH)
    assert coefficients == {"nmos": 0.0039, "pmos": 0.0022}
    devices = schematic_devices(".subckt c A VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1\n"
                                "XP Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1\n.ends\n", "c")
    assert threshold_sigma(devices["XN"], coefficients) == pytest.approx(0.0039 / math.sqrt(0.078))
    assert threshold_sigma(devices["XP"], coefficients) == pytest.approx(0.0022 / math.sqrt(0.13))


@pytest.mark.parametrize("change, says", [
    (("sg13g2_lv_pmos_delvto_mm  = 0.0022", "sg13g2_lv_pmos_delvto_mm  = 0.0022x"), "not a number"),
    (("sg13g2_lv_nmos_delvto_mm", "sg13g2_lv_nmos_dvt_mm"), "no sg13g2_lv_nmos_delvto_mm"),
])
def test_a_garbled_mismatch_file_fails(change, says):
    with pytest.raises(FigureError, match=says):
        mismatch_parameters(MISMATCH.replace(*change))


LIMITS = """[[spec]]
name = "midrail_grant"
figure = "midrail.grant"
max = 0.10
"""


def test_a_spec_row_is_read_by_name(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    assert spec_limits("midrail_grant", tmp_path / "limits.toml") == (None, 0.10)


@pytest.mark.parametrize("text, says", [(LIMITS.replace("midrail_grant", "other"), "0 spec rows"),
                                        (LIMITS + LIMITS, "2 spec rows"), (LIMITS.replace("= 0.10", "= "), "limits")])
def test_a_missing_or_garbled_spec_row_fails(tmp_path, text, says):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(FigureError, match=says):
        spec_limits("midrail_grant", tmp_path / "limits.toml")


def forced_log(samples=2, skip=None, garble=None):
    lines = []
    for index in range(samples):
        for state, loser in (("R0", "x1"), ("R1", "x0"), ("rest", None)):
            lines += [f"@state {index} {state}"] + ([f"v(xdut.{loser}) = 0.63"] if loser else [])
            lines += ["v(g0) = 1.0e-03", "v(g1) = 2.0e-03", f"i(vvdd) = -{90 + index}e-06", "@done"]
    lines = [line for line in lines if line != skip]
    log = "\n".join(lines)
    return log.replace(*garble) if garble else log


def test_a_forced_log_reads_into_states():
    states = parse_forced(forced_log(), 2)
    assert states[1] == ForcedStates({"R0": 0.63, "R1": 0.63}, {"R0": 91e-6, "R1": 91e-6, "rest": 91e-6},
                                     {"R0": 2e-3, "R1": 2e-3, "rest": 2e-3})


@pytest.mark.parametrize("change, says", [
    ({"samples": 1}, "no state R0 for sample 1 of 2"),
    ({"skip": "v(xdut.x0) = 0.63"}, "sample 0, state R1: ngspice printed no v\\(xdut.x0\\)"),
    ({"garble": ("i(vvdd) = -90e-06", "i(vvdd) = -90e-0q")}, "not a number"),
])
def test_a_forced_log_short_of_a_sample_or_value_fails(change, says):
    with pytest.raises(FigureError, match=says):
        parse_forced(forced_log(**change), 2)


def test_a_forced_deck_draws_each_sample_from_its_seed():
    deck = forced_deck(["R0", "R1", "M", "G0", "G1", "VDD", "VSS", "R0N"], VDD, 4, 11)
    assert deck.count("mc_source") == 4 and deck.index("setseed 11") < deck.index("mc_source")
    assert "mc_source" not in forced_deck(["R0", "R1", "M", "G0", "G1", "VDD", "VSS", "R0N"], VDD)


def write_sweep(path, names, rows):
    path.write_text(" " + "  ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row)
                                                              for row in rows) + "\n")
    return path


def test_the_switching_level_is_where_output_meets_input(tmp_path):
    path = write_sweep(tmp_path / "transfer.txt", ("v-sweep", "v(xdut.x0)"),
                       [(0.0, 1.2), (0.5, 0.7), (0.6, 0.4), (1.2, 0.0)])
    assert switching_level(path) == pytest.approx(0.5 + 0.1 * 0.2 / 0.4)
    assert switching_level(path, 0.3) == pytest.approx(0.6 + 0.6 * 0.1 / 0.4)


def test_a_transfer_that_never_meets_its_input_fails(tmp_path):
    path = write_sweep(tmp_path / "transfer.txt", ("v-sweep", "v(xdut.x0)"), [(0.0, 0.0), (1.2, 0.0)])
    with pytest.raises(FigureError, match="equals its input 0 times"):
        switching_level(path)


@pytest.mark.parametrize("rows, says", [([(0.0, 1.2), (1.2, 1.2)], "0 times"),
                                        ([(0.0, 1.2), (0.4, 0.0), (0.8, 1.2), (1.2, 0.0)], "3 times")])
def test_a_hold_sweep_without_one_crossing_fails(tmp_path, rows, says):
    path = write_sweep(tmp_path / "filter.txt", ("v-sweep", "v(g0)"), rows)
    with pytest.raises(FigureError, match=says):
        hold_level(path, 0.12)


FILTER = """.subckt mutex2_dft R0 R1 M G0 G1 VDD VSS
XMP1 G0 X1 X0 VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
XMN1A G0 X1 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XMN1B G0 X1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN4 G0 R0N VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
.ends
"""


def test_the_filter_devices_are_those_that_x1_drives_on_g0():
    devices = schematic_devices(FILTER, CELL)
    assert filter_ratio(devices) == pytest.approx(1.16 / 0.66)
    assert "XMN1B" not in one_finger(FILTER, devices) and "XMN4" in one_finger(FILTER, devices)
    assert "XMP1 G0 X1 X0 VDD sg13_lv_pmos w=0.550u" in with_width(FILTER, devices, ["XMP1"], 0.55e-6)


def test_a_filter_without_its_pmos_fails():
    devices = schematic_devices(FILTER.replace("XMP1 G0 X1", "XMP1 G0 X0"), CELL)
    with pytest.raises(FigureError, match="no filter nMOS and pMOS"):
        filter_devices(devices)


def test_the_hand_devices_are_in_the_schematic():
    assert {name for names, _, _ in HAND_DEVICES.values() for name in names} <= set(schematic()[1])

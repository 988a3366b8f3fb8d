"""Readers of the figure checks on small cases written here: extracted netlists, static-state decks, the ngspice
session's log and the characteriser's tables."""

import pytest

import operating_point
from operating_point import (Device, Extracted, FigureError, State, check_levels, parse_session, read_extracted,
                             read_table, schematic_nets, state_decks, summary_row)

NETLIST = """* cell, extracted by Magic
.subckt cell A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.65u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
Cw0 A VSS 2.2e-16
Cw1 Y VDD 0.15f
.ends cell
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_an_extracted_netlist_reads_into_devices_and_wiring(tmp_path):
    netlist = read_extracted(write(tmp_path, NETLIST), "cell")
    assert netlist.ports == ["a", "y", "vdd", "vss"]
    assert [device.terminals for device in netlist.devices] == [
        {"d": "y", "g": "a", "s": "vss", "b": "vss"}, {"d": "y", "g": "a", "s": "vdd", "b": "vdd"}]
    assert netlist.wiring == [("a", "vss", pytest.approx(2.2e-16)), ("y", "vdd", pytest.approx(1.5e-16))]
    assert netlist.nodes() == {"a", "y"}


@pytest.mark.parametrize("change, says", [
    (("Cw1 Y VDD 0.15f", "Cw1 Y VDD 0.15x"), "not a number"),
    (("Cw1 Y VDD 0.15f", "Cw1 Y VDD"), "two nodes and a value"),
    (("X1 Y A VDD VDD sg13_lv_pmos", "X1 Y A VDD w=1u"), "four nodes and a model"),
    (("Cw0 A VSS 2.2e-16", "R0 A VSS 10"), "unexpected line"),
    ((".subckt cell", ".subckt other"), "expected the subcircuit cell"),
])
def test_a_garbled_extracted_netlist_fails(tmp_path, change, says):
    with pytest.raises(FigureError, match=says):
        read_extracted(write(tmp_path, NETLIST.replace(*change)), "cell")


def test_an_extracted_netlist_without_devices_fails(tmp_path):
    with pytest.raises(FigureError, match="no device"):
        read_extracted(write(tmp_path, ".subckt cell A VDD VSS\nCw0 A VSS 1f\n.ends\n"), "cell")


def test_schematic_nets_leave_out_the_supplies(tmp_path):
    path = write(tmp_path, "* Y = !A\n.subckt cell A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=0.65u l=0.13u\n.ends\n")
    assert schematic_nets(path, "cell") == {"a", "y"}
    with pytest.raises(FigureError, match="no subcircuit other"):
        schematic_nets(path, "other")


def deck_folder(tmp_path, monkeypatch, decks):
    for name, text in decks.items():
        write(tmp_path, text, name)
    monkeypatch.setattr(operating_point, "STATE_DECKS", tmp_path)


def test_state_decks_are_found_by_their_title(tmp_path, monkeypatch):
    deck_folder(tmp_path, monkeypatch, {"cell.low.cir": "* cell static state !A\n", "cell.high.cir": "* cell static state A\n",
                                        "other.low.cir": "* other static state !A\n"})
    assert sorted(state_decks("cell")) == ["!A", "A"]


@pytest.mark.parametrize("decks, says", [
    ({}, "no static-state deck"),
    ({"cell.low.cir": "* cell state !A\n"}, "first line"),
    ({"cell.low.cir": "* other static state !A\n"}, "first line"),
    ({"cell.low.cir": ""}, "first line"),
    ({"cell.low.cir": "* cell static state !A\n", "cell.again.cir": "* cell static state !A\n"}, "has a deck already"),
])
def test_a_missing_or_misnamed_state_deck_fails(tmp_path, monkeypatch, decks, says):
    deck_folder(tmp_path, monkeypatch, decks)
    with pytest.raises(FigureError, match=says):
        state_decks("cell")


def small_netlist():
    return Extracted(ports=["a", "y", "vdd", "vss"],
                     devices=[Device("X0", "sg13_lv_nmos", {"d": "y", "g": "a", "s": "vss", "b": "vss"})])


def state_log(when="!A", skip=None, garble=None):
    lines = [f"@state {when}", "v(a) = 0.000000e+00", "v(y) = 1.200000e+00", "i(vvdd) = -2.0e-11", "i(va) = 1.0e-12"]
    lines += [f"@n.xdut.x0.nsg13_lv_nmos[{value}] = 1.0e-16" for value in operating_point.DEVICE_VALUES]
    lines = [line for line in lines if not (skip and line.startswith(skip))]
    if garble:
        lines = [line.replace(*garble) for line in lines]
    return "\n".join(["Circuit: * session"] + lines + ["@done", "v(a) = 5"])


def test_a_session_log_reads_into_states():
    states = parse_session(state_log(), small_netlist(), ["!A"], ["a"])
    state = states["!A"]
    assert state.voltages == {"a": 0.0, "y": 1.2}
    assert state.currents == {"vvdd": -2e-11, "va": 1e-12}
    assert state.capacitances[("x0", "cgg")] == 1e-16
    assert state.terminal_currents[("x0", "g")] == 1e-16
    assert ("x0", "ige") not in state.capacitances
    assert state.power(1.2, ["a"]) == pytest.approx(2.4e-11)
    assert state.supply_power(1.2) == pytest.approx(2.4e-11)


@pytest.mark.parametrize("log, says", [
    (state_log(when="A"), "no operating point for !A"),
    (state_log(skip="v(y)"), r"printed no v\(y\)"),
    (state_log(skip="i(va)"), r"printed no i\(va\)"),
    (state_log(skip="@n.xdut.x0.nsg13_lv_nmos[cjd]"), r"printed no @n.xdut.x0.nsg13_lv_nmos\[cjd\]"),
    (state_log(skip="@n.xdut.x0.nsg13_lv_nmos[ige]"), r"printed no @n.xdut.x0.nsg13_lv_nmos\[ige\]"),
    (state_log(garble=("nmos[cgg]", "nmos[gm]")), r"unexpected vector @n.xdut.x0.nsg13_lv_nmos\[gm\]"),
    (state_log(garble=("= 1.200000e+00", "= 1.2O")), "not a number"),
    (state_log() + "\n@state !A\n", "given twice"),
])
def test_a_session_log_that_lacks_a_value_fails(log, says):
    with pytest.raises(FigureError, match=says):
        parse_session(log, small_netlist(), ["!A"], ["a"])


def test_power_counts_each_input_held_high():
    state = State("A", voltages={"a": 1.2}, currents={"vvdd": -1e-10, "va": -1e-11})
    assert state.power(1.2, ["a"]) == pytest.approx(1.2e-10 + 1.2e-11)
    assert state.supply_power(1.2) == pytest.approx(1.2e-10)
    state.voltages["a"] = 0.0
    assert state.power(1.2, ["a"]) == pytest.approx(1.2e-10)


@pytest.mark.parametrize("volts, level", [(0.13, 0), (1.07, 1)])
def test_a_pin_off_its_level_by_more_than_a_tenth_fails_either_way(volts, level):
    states = {"s": State("s", voltages={"y": volts})}
    assert check_levels(states, {"s": {"y": level}}, 1.2)
    states["s"].voltages["y"] = 0.11 if level == 0 else 1.09
    assert not check_levels(states, {"s": {"y": level}}, 1.2)


def test_a_table_row_of_another_length_fails(tmp_path):
    path = write(tmp_path, "cell,energy_fj\ninv_x1,1.6\nnand2_x1\n", "summary.csv")
    with pytest.raises(FigureError, match="summary.csv:3: 1 fields"):
        read_table(path, "make characterise")


@pytest.mark.parametrize("text, says", [
    ("", "is empty"),
    ("cell,corner,energy_fj\ninv_x1,typ_1p20V_25C,1.6\ninv_x1,typ_1p20V_25C,1.7\n", "2 rows for inv_x1"),
    ("cell,corner,energy_fj\nnand2_x1,typ_1p20V_25C,1.6\n", "0 rows for inv_x1"),
])
def test_a_summary_without_one_row_for_the_cell_fails(tmp_path, monkeypatch, text, says):
    folder = tmp_path / "characterise" / "typ_1p20V_25C"
    folder.mkdir(parents=True)
    write(folder, text, "summary.csv")
    monkeypatch.setenv("AMBER_BUILD", str(tmp_path))
    with pytest.raises(FigureError, match=says):
        summary_row("typ_1p20V_25C", "inv_x1")

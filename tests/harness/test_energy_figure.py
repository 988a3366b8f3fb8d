"""The characteriser's mean energy per transition at 96.6 ps and 23.4 fF against the charge of the switched
nodes, taken from the extracted wiring capacitors and the device capacitances at each static state's operating
point."""

import functools
import math

import pytest

from operating_point import (CORNERS, PRINTED, REPOSITORY, TWO_TERMINAL, Device, Extracted, FigureError, State,
                             build_folder, check_levels, event_rows, extracted_netlist, number, operating_points,
                             parse_session, read_extracted, required, run_session, schematic_nets, state_prints,
                             summary_row)

CORNER = "typ_1p20V_25C"
LOAD = 23.4e-15

# Each timing event by the characteriser's name, from the state it starts in to the state it ends in
EVENTS = {
    "inv_x1": {
        "A rise": ("!A", "A"),
        "A fall": ("A", "!A"),
    },
    "mutex2_fc": {
        "R0 rise (R1 low)": ("!R0&!R1", "R0&!R1"),
        "R0 fall (R1 low)": ("R0&!R1", "!R0&!R1"),
        "R0 fall (R1 waiting)": ("R0&R1&G0&!G1", "!R0&R1"),
        "R1 rise (R0 low)": ("!R0&!R1", "!R0&R1"),
        "R1 fall (R0 low)": ("!R0&R1", "!R0&!R1"),
        "R1 fall (R0 waiting)": ("R0&R1&!G0&G1", "R0&!R1"),
    },
}
INPUTS = {"inv_x1": ["a"], "mutex2_fc": ["r0", "r1"]}
OUTPUTS = {"inv_x1": ["y"], "mutex2_fc": ["g0", "g1"]}
LEVELS = {
    "inv_x1": {"!A": {"a": 0, "y": 1}, "A": {"a": 1, "y": 0}},
    "mutex2_fc": {
        "!R0&!R1": {"r0": 0, "r1": 0, "g0": 0, "g1": 0},
        "R0&!R1": {"r0": 1, "r1": 0, "g0": 1, "g1": 0},
        "!R0&R1": {"r0": 0, "r1": 1, "g0": 0, "g1": 1},
        "R0&R1&G0&!G1": {"r0": 1, "r1": 1, "g0": 1, "g1": 0},
        "R0&R1&!G0&G1": {"r0": 1, "r1": 1, "g0": 0, "g1": 1},
    },
}

# A node rises in an event when its end state's voltage is this share of VDD above its start state's
RISE = 0.1
# Floor: 0.9 of the self charge, for the curvature of the capacitances between the two operating points.
# Ceiling: 1.15 of the coupled charge, for short-circuit current on top of it.
FLOOR = 0.9
CEILING = 1.15


def average(first, second, device, value):
    key = (device.name.lower(), value)
    return (first.capacitances[key] + second.capacitances[key]) / 2


def node_capacitance(netlist, first, second, node):
    """Everything on one node: its wiring capacitors and each device terminal's own capacitance, the device
    figures averaged over the two operating points."""
    total = sum(farads for a, b, farads in netlist.wiring if node in (a, b) and a != b)
    for device in netlist.devices:
        for terminal in "dgs":
            if device.terminals[terminal] == node:
                total += average(first, second, device, f"c{terminal}{terminal}")
        for a, b, value in TWO_TERMINAL:
            if node in (device.terminals[a], device.terminals[b]):
                total += average(first, second, device, value)
    return total


def charge_changes(netlist, first, second):
    """The change of charge on each node's plates, the supplies' included, from every capacitor's change of
    voltage: wiring, the devices' intrinsic matrices, overlaps and junctions."""
    swing = {node: second.voltages[node] - first.voltages[node] for node in netlist.nodes()}
    swing.update(vdd=0.0, vss=0.0)
    charge = dict.fromkeys(swing, 0.0)

    def between(a, b, farads):
        charge[a] += farads * (swing[a] - swing[b])
        charge[b] += farads * (swing[b] - swing[a])

    for a, b, farads in netlist.wiring:
        between(a, b, farads)
    for device in netlist.devices:
        nodes = device.terminals
        # PSP's cXY for X other than Y is -dQX/dVY
        for x in "dgsb":
            charge[nodes[x]] += sum((1 if x == y else -1) * average(first, second, device, f"c{x}{y}") * swing[nodes[y]]
                                    for y in "dgsb")
        for a, b, value in TWO_TERMINAL:
            between(nodes[a], nodes[b], average(first, second, device, value))
    return swing, charge


def event_energy(netlist, first, second, switched, vdd):
    """Energy from VDD for one event as (self, coupled), each without the load.

    Self: each rising node's own capacitance times its swing, couplings counted once. Coupled: the charge on the
    rising nodes' plates and on every plate tied to VDD, so that a coupling to a node that moves the other way
    counts at the full difference of the two swings, as if the pull-up gave all of it.
    """
    swing, charge = charge_changes(netlist, first, second)
    rising = sorted(node for node in switched if swing[node] > RISE * vdd)
    own = sum(node_capacitance(netlist, first, second, node) * swing[node] for node in rising)
    coupled = sum(charge[node] for node in rising) + charge["vdd"]
    return vdd * own, vdd * coupled, rising


def switched_nodes(cell, netlist):
    """Nodes that the cell's devices drive: the schematic's nets but its inputs, found by name in the extracted
    netlist. A net the extraction renamed, or an extracted node the schematic lacks, fails."""
    nets = schematic_nets(REPOSITORY / "cells" / f"{cell}.spice", cell)
    extracted = netlist.nodes()
    if nets != extracted:
        raise FigureError(f"{cell}: schematic nets {sorted(nets - extracted)} are not in the extracted netlist, "
                          f"extracted nodes {sorted(extracted - nets)} are not in the schematic")
    return nets - set(INPUTS[cell])


def bracket(own, coupled):
    return FLOOR * own, CEILING * coupled


def misses(figure, low, high):
    """Why a figure is outside its bracket; a figure that is not a number, or a bracket that a doubled or
    halved figure could still fit, is a miss too."""
    if not (math.isfinite(figure) and math.isfinite(low) and math.isfinite(high)):
        return [f"{figure} against {low} to {high} is not a number"]
    if not 0 < low < high < 2 * low:
        return [f"the bracket {low:.4g} to {high:.4g} is not narrower than a factor of 2"]
    if figure < low:
        return [f"{figure:.4g} is below {low:.4g}"]
    if figure > high:
        return [f"{figure:.4g} is above {high:.4g}"]
    return []


@functools.cache
def hand_figures(cell):
    """Mean self and coupled energy over the cell's events, in joules, and each event's (self, coupled, rising)."""
    vdd = CORNERS[CORNER][1]
    netlist, states = operating_points(cell, CORNER, tuple(INPUTS[cell]))
    problems = check_levels(states, LEVELS[cell], vdd)
    if problems:
        raise FigureError(f"{cell} at {CORNER}: " + "; ".join(problems))
    switched = switched_nodes(cell, netlist)
    events = {}
    for name, (start, end) in EVENTS[cell].items():
        for when in (start, end):
            if when not in states:
                raise FigureError(f"{cell}: no operating point for state {when} of event {name}")
        events[name] = event_energy(netlist, states[start], states[end], switched, vdd)
    own = sum(figures[0] for figures in events.values()) / len(events)
    coupled = sum(figures[1] for figures in events.values()) / len(events)
    return own, coupled, events


def tool_figure(cell):
    """The mean energy of summary.csv in joules, after checking that it is the mean over events.csv's events and
    that those are the events this test knows."""
    path, row = summary_row(CORNER, cell)
    events_path, rows = event_rows(CORNER, cell)
    names = [row["event"] for row in rows]
    if sorted(names) != sorted(EVENTS[cell]):
        raise FigureError(f"{events_path}: events of {cell} are {names}, expected {list(EVENTS[cell])}")
    for key, expected in (("slew_ps", 96.6), ("load_ff", 23.4)):
        if number(path, row, key) != expected:
            raise FigureError(f"{path}: {cell} is summarised at {key} {row[key]}, not {expected}")
    mean = number(path, row, "energy_fj") * 1e-15
    events_mean = sum(number(events_path, event, "energy_fj") for event in rows) * 1e-15 / len(rows)
    if int(number(path, row, "events")) != len(rows) or abs(mean - events_mean) > 1e-4 * abs(mean):
        raise FigureError(f"{path}: {cell}'s mean energy {mean:.6g} J over {row['events']} events is not the mean "
                          f"of {events_path}, {events_mean:.6g} J over {len(rows)}")
    return mean


@pytest.mark.parametrize("cell", sorted(EVENTS))
def test_mean_energy_lies_between_the_self_and_the_coupled_charge(cell):
    own, coupled, events = hand_figures(cell)
    figure = tool_figure(cell)
    low, high = bracket(own, coupled)
    detail = "\n".join(f"  {name}: self {a * 1e15:.2f} fJ, coupled {b * 1e15:.2f} fJ, rising {' '.join(rising) or '-'}"
                        for name, (a, b, rising) in events.items())
    print(f"{cell} at {CORNER}: characterised {figure * 1e15:.3f} fJ, self {own * 1e15:.3f} fJ, coupled "
          f"{coupled * 1e15:.3f} fJ, bracket {low * 1e15:.3f} to {high * 1e15:.3f} fJ\n{detail}")
    assert not misses(figure, low, high), f"{cell}: {misses(figure, low, high)}\n{detail}"


def test_device_capacitances_add_up_to_the_small_signal_capacitance():
    """The operating point's device figures with the wiring capacitors give the capacitance that a small-signal
    analysis finds on inv_x1's A and Y, so no part is counted twice or left out."""
    deck = required(REPOSITORY / "tests" / "cases" / "inv_x1_small_signal.cir", "nothing (the case is committed)")
    netlist_path, netlist = extracted_netlist("inv_x1")
    omega = 2 * math.pi * 1e6
    control = ["* small-signal capacitance of inv_x1", ".control", f"source {deck}", "op",
               *state_prints(netlist, ["a"], "!A"),
               "alter va acmag=1", "ac lin 1 1e6 1e6", f"let input = -imag(i(va))/{omega}", "print input",
               "alter va acmag=0", "alter iy acmag=1", "ac lin 1 1e6 1e6", f"let output = imag(1/v(y))/{omega}",
               "print output", ".endc", ".end", ""]
    log = run_session(build_folder() / "figure_checks" / "inv_x1" / "small_signal", CORNER, netlist_path,
                      "\n".join(control))
    state = parse_session(log, netlist, ["!A"], ["a"])["!A"]
    small_signal = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in ("input", "output"):
            small_signal[match.group(1)] = float(match.group(2))
    if sorted(small_signal) != ["input", "output"]:
        pytest.fail(f"the small-signal analysis printed {sorted(small_signal)}, not input and output")
    assert node_capacitance(netlist, state, state, "a") == pytest.approx(small_signal["input"], rel=0.01)
    assert node_capacitance(netlist, state, state, "y") == pytest.approx(small_signal["output"], rel=0.01)


# The check itself, on the real figures made wrong

@pytest.mark.parametrize("cell", sorted(EVENTS))
@pytest.mark.parametrize("fault", ["doubled", "halved", "load left in", "load taken twice"])
def test_a_wrong_figure_fails(cell, fault):
    own, coupled, _ = hand_figures(cell)
    figure = tool_figure(cell)
    vdd = CORNERS[CORNER][1]
    rising_outputs = sum(change == "rise" for name in EVENTS[cell] for change in output_edges(cell, name))
    load_share = LOAD * vdd * vdd * rising_outputs / len(EVENTS[cell])
    wrong = {"doubled": 2 * figure, "halved": figure / 2, "load left in": figure + load_share,
             "load taken twice": figure - load_share}[fault]
    assert misses(wrong, *bracket(own, coupled))


def output_edges(cell, event):
    """The edges of the event's outputs, from the levels of its two states."""
    start, end = EVENTS[cell][event]
    return ["rise" if LEVELS[cell][end][pin] > LEVELS[cell][start][pin] else "fall"
            for pin in OUTPUTS[cell] if LEVELS[cell][end][pin] != LEVELS[cell][start][pin]]


# The check and the charge sums, on small cases written here

def test_a_figure_at_each_limit_passes_and_just_past_it_fails():
    assert not misses(9.0, 9.0, 15.0)
    assert not misses(15.0, 9.0, 15.0)
    assert misses(8.99, 9.0, 15.0)
    assert misses(15.01, 9.0, 15.0)


@pytest.mark.parametrize("figure, low, high", [(math.nan, 9.0, 15.0), (10.0, math.nan, 15.0), (10.0, 9.0, math.inf),
                                               (10.0, 9.0, 18.0), (10.0, 9.0, 8.0), (0.0, 0.0, 1.0)])
def test_a_garbled_figure_or_a_bracket_of_a_factor_two_fails(figure, low, high):
    assert misses(figure, low, high)


def two_node_cell(coupling):
    """P rises and Q falls, with 1 fF from P to VSS, 2 fF from Q to VDD and a coupling between them."""
    return Extracted(ports=["p", "q", "vdd", "vss"], devices=[],
                     wiring=[("p", "vss", 1e-15), ("q", "vdd", 2e-15), ("p", "q", coupling)])


def states_of(levels):
    return [State(when, voltages=dict(volts)) for when, volts in levels]


@pytest.mark.parametrize("order", [("p", "q"), ("q", "p")])
def test_self_and_coupled_charge_of_two_nodes_that_move_apart(order):
    rises, falls = order
    netlist = two_node_cell(0.5e-15)
    first, second = states_of([("start", {rises: 0.0, falls: 1.2}), ("end", {rises: 1.2, falls: 0.0})])
    own, coupled, rising = event_energy(netlist, first, second, {"p", "q"}, 1.2)
    assert rising == [rises]
    own_farads = {"p": 1.5e-15, "q": 2.5e-15}[rises]
    assert own == pytest.approx(own_farads * 1.2 * 1.2)
    # The rising node's ground or VDD capacitor, the coupling at twice the swing, and, when Q falls, its VDD
    # capacitor drawing 2 fF times 1.2 V from VDD; when Q rises that capacitor gives back what Q's pull-up drew
    expected = {"p": (1e-15 + 2 * 0.5e-15) * 1.2 + 2e-15 * 1.2, "q": (2e-15 + 2 * 0.5e-15) * 1.2 - 2e-15 * 1.2}[rises]
    assert coupled == pytest.approx(expected * 1.2)


def test_a_node_moving_less_than_the_rise_share_is_not_switched():
    netlist = two_node_cell(0.0)
    first, second = states_of([("start", {"p": 0.0, "q": 0.0}), ("end", {"p": 0.11, "q": 0.13})])
    _, _, rising = event_energy(netlist, first, second, {"p", "q"}, 1.2)
    assert rising == ["q"]


def test_device_capacitances_are_averaged_over_the_two_states():
    device = Device("X0", "sg13_lv_nmos", {"d": "p", "g": "g", "s": "vss", "b": "vss"})
    netlist = Extracted(ports=["p", "g", "vdd", "vss"], devices=[device], wiring=[])
    values = {("x0", f"c{a}{b}"): 0.0 for a in "dgsb" for b in "dgsb"}
    values.update({("x0", "cgsol"): 0.0, ("x0", "cgdol"): 0.0, ("x0", "cjs"): 0.0})
    first = State("start", voltages={"p": 0.0, "g": 0.0}, capacitances={**values, ("x0", "cdd"): 1e-15, ("x0", "cjd"): 0.0})
    second = State("end", voltages={"p": 1.2, "g": 0.0}, capacitances={**values, ("x0", "cdd"): 3e-15, ("x0", "cjd"): 1e-15})
    own, coupled, _ = event_energy(netlist, first, second, {"p"}, 1.2)
    assert own == pytest.approx(2.5e-15 * 1.44)
    assert coupled == pytest.approx(2.5e-15 * 1.44)


def test_a_net_missing_from_the_extraction_fails():
    netlist = Extracted(ports=["a", "y", "vdd", "vss"],
                        devices=[Device("X0", "sg13_lv_nmos", {"d": "y", "g": "a", "s": "vss", "b": "vss"})])
    with pytest.raises(FigureError, match="not in the extracted netlist"):
        switched_nodes("mutex2_fc", netlist)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FigureError, match="does not exist"):
        read_extracted(tmp_path / "none.spice", "inv_x1")

"""The tie cells' leakage device by device. A tie cell has no off device across the supply, so VDD's current is the
gate current of its output device, which the operating points of the extracted cells show at both corners. A
second session takes tt to the slow corner one setting at a time: the ss corner's oxide, the rest of the ss
corner, its supply and its temperature."""

import functools
import re

import pytest

from operating_point import (CORNERS, Device, Extracted, FigureError, build_folder, disagreement, extracted_netlist,
                             model_lines, operating_points, pdk_file, printed_blocks, run_ngspice)

OUTPUTS = {"tiehi": "l_hi", "tielo": "l_lo"}
CASES = [(cell, corner) for cell in sorted(OUTPUTS) for corner in CORNERS]
# Share of the supply current that the output device's gate current may differ by
SHARE_LIMIT = 0.02
# A step at a corner's own settings must give that corner's operating point within this share
MATCH_LIMIT = 0.001
TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
OXIDE = re.compile(r"sg13g2_lv_[np]mos_toxo(?:vo)?")


def output_device(netlist, output):
    """The one device whose drain or source is the output."""
    found = [device for device in netlist.devices if output in (device.terminals["d"], device.terminals["s"])]
    if len(found) != 1:
        raise FigureError(f"{len(found)} devices have a drain or source on {output}, expected one")
    return found[0]


def device_lines(netlist, state):
    lines = []
    for device in netlist.devices:
        currents = "  ".join(f"{terminal} {state.terminal_currents[(device.name.lower(), terminal)] * 1e12:+9.4f}"
                             for terminal in "dgsb")
        lines.append(f"  {device.name} {device.model}: {currents} pA")
    return lines


@pytest.mark.parametrize("cell, corner", CASES)
def test_the_supply_current_is_the_output_device_gate_current(cell, corner):
    netlist, states = operating_points(cell, corner, ())
    if "only" not in states:
        raise FigureError(f"{cell}: no operating point of the state 'only'")
    state = states["only"]
    supply = -state.currents["vvdd"]
    device = output_device(netlist, OUTPUTS[cell])
    gate = abs(state.terminal_currents[(device.name.lower(), "g")])
    print(f"{cell} at {corner}: VDD gives {supply * 1e12:.4f} pA, {device.name}'s gate {gate * 1e12:.4f} pA; "
          f"terminal currents as PSP signs them:")
    print("\n".join(device_lines(netlist, state)))
    print("  " + ", ".join(f"{node} {state.voltages[node]:.6f} V" for node in sorted(netlist.nodes())))
    problem = disagreement(gate, supply, SHARE_LIMIT)
    assert problem is None, f"{cell} at {corner}: {problem}"


# From tt to ss one setting at a time

def oxide_parameters(text, section):
    """The oxide thickness factors of the lv devices in one section of the kit's MOS corner file."""
    found = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\s+{re.escape(section)}\s*$", text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not found:
        raise FigureError(f"the corner file has no section {section}")
    values = {}
    for name, value in re.findall(r"^\s*\.param\s+(\S+)\s*=\s*(\S+)\s*$", found.group(1), re.MULTILINE):
        if not OXIDE.fullmatch(name):
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise FigureError(f"{section}: {name} is '{value}', not a number") from None
    wanted = {f"sg13g2_lv_{kind}_{name}" for kind in ("nmos", "pmos") for name in ("toxo", "toxovo")}
    if set(values) != wanted:
        raise FigureError(f"{section} gives {sorted(values)}, expected {sorted(wanted)}")
    return values


def steps():
    """Title, MOS section, VDD, temperature and whether the ss oxide is set, from tt to the slow corner."""
    _, typical_vdd, typical_temperature = CORNERS[TYPICAL]
    _, slow_vdd, slow_temperature = CORNERS[SLOW]
    return [
        (TYPICAL, "tt", typical_vdd, typical_temperature, False),
        ("tt with the ss oxide", "tt", typical_vdd, typical_temperature, True),
        ("ss at 1.20 V and 25 C", "ss", typical_vdd, typical_temperature, False),
        ("ss at 1.08 V and 25 C", "ss", slow_vdd, typical_temperature, False),
        (SLOW, "ss", slow_vdd, slow_temperature, False),
    ]


def step_deck(netlist, vector, oxide):
    lines = ["* the tie cell from tt to ss, written by tests/harness/test_tie_leakage.py", ".control"]
    for index, (_, _, _, _, thicker) in enumerate(steps()):
        lines.append(f"source step{index}.cir")
        if thicker:
            lines += [f"alterparam {name}={value}" for name, value in sorted(oxide.items())] + ["reset"]
        lines += ["op", f"echo \"@step {index}\"", "print i(vvdd)", f"print {vector}", "echo \"@done\"", "destroy all",
                  "remove"]
    return "\n".join(lines + [".endc", ".end", ""])


def parse_steps(log, count, vector):
    """Supply and gate current of each step, as ngspice signs them; a step or value not printed fails."""
    blocks = printed_blocks(log, "step")
    results = []
    for index in range(count):
        values = blocks.get(str(index), {})
        lacking = [name for name in ("i(vvdd)", vector) if name not in values]
        if lacking:
            raise FigureError(f"step {index}: ngspice printed no {', '.join(lacking)}")
        results.append((values["i(vvdd)"], values[vector]))
    return results


@functools.cache
def step_currents(cell):
    """Supply and output gate current of each step in amperes."""
    netlist_path, netlist = extracted_netlist(cell)
    vector = output_device(netlist, OUTPUTS[cell]).vector("ige")
    corner_file = pdk_file("models", "cornerMOSlv.lib")
    oxide = oxide_parameters(corner_file.read_text(), "mos_ss")
    ports = " ".join("0" if port == "vss" else port for port in netlist.ports)
    decks = {}
    for index, (title, process, vdd, temperature, _) in enumerate(steps()):
        decks[f"step{index}.cir"] = (model_lines(title, process, vdd, temperature, netlist_path) +
                                     f"xdut {ports} {cell}\nvvdd vdd 0 {{vdd}}\n.end\n")
    log = run_ngspice(build_folder() / "figure_checks" / cell / "steps", step_deck(netlist, vector, oxide), decks)
    return [(-supply, abs(gate)) for supply, gate in parse_steps(log, len(steps()), vector)]


@pytest.mark.parametrize("cell", sorted(OUTPUTS))
def test_each_step_from_tt_to_ss(cell):
    currents = step_currents(cell)
    found = []
    previous = None
    for (title, *_), (supply, gate) in zip(steps(), currents):
        ratio = f", {supply / previous:.2f} times the step before" if previous else ""
        print(f"{cell}, {title}: {supply * 1e12:.3f} pA from VDD, {gate * 1e12:.3f} pA through the output gate{ratio}")
        previous = supply
        if disagreement(gate, supply, SHARE_LIMIT):
            found.append(f"{title}: output gate {disagreement(gate, supply, SHARE_LIMIT)}")
    for corner, (supply, _) in ((TYPICAL, currents[0]), (SLOW, currents[-1])):
        _, states = operating_points(cell, corner, ())
        reference = -states["only"].currents["vvdd"]
        if disagreement(supply, reference, MATCH_LIMIT):
            found.append(f"{corner}: the step {disagreement(supply, reference, MATCH_LIMIT)} of the corner's own")
    assert not found, f"{cell}: " + "; ".join(found)


# The readers and limits, on cases written here

@pytest.mark.parametrize("limit, figure", [(SHARE_LIMIT, 102.0), (SHARE_LIMIT, 98.0), (MATCH_LIMIT, 100.1),
                                          (MATCH_LIMIT, 99.9)])
def test_a_current_at_the_limit_passes_either_way(limit, figure):
    assert disagreement(figure, 100.0, limit) is None


@pytest.mark.parametrize("limit, figure", [(SHARE_LIMIT, 102.1), (SHARE_LIMIT, 97.9), (MATCH_LIMIT, 100.11),
                                          (MATCH_LIMIT, 99.89)])
def test_a_current_just_past_the_limit_fails_either_way(limit, figure):
    assert disagreement(figure, 100.0, limit)


def test_the_output_device_is_the_one_on_the_output():
    diode = Device("X0", "sg13_lv_nmos", {"d": "net_low", "g": "net_low", "s": "vss", "b": "vss"})
    driver = Device("X1", "sg13_lv_pmos", {"d": "l_hi", "g": "net_low", "s": "vdd", "b": "vdd"})
    netlist = Extracted(ports=["l_hi", "vdd", "vss"], devices=[diode, driver])
    assert output_device(netlist, "l_hi") is driver
    with pytest.raises(FigureError, match="0 devices"):
        output_device(netlist, "l_lo")
    netlist.devices.append(Device("X2", "sg13_lv_pmos", {"d": "vdd", "g": "net_low", "s": "l_hi", "b": "vdd"}))
    with pytest.raises(FigureError, match="2 devices"):
        output_device(netlist, "l_hi")


CORNER_FILE = """.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0000
.ENDL mos_tt
.LIB mos_ss
  .param sg13g2_lv_nmos_ctl    = 0.4939
  .param sg13g2_lv_nmos_toxo   = 1.0400
  .param sg13g2_lv_nmos_toxovo = 1.0400
  .param sg13g2_lv_pmos_toxo   = 1.0400
  .param sg13g2_lv_pmos_toxovo = 1.0400
.ENDL mos_ss
"""


def test_the_oxide_factors_are_read_from_their_own_section():
    values = oxide_parameters(CORNER_FILE, "mos_ss")
    assert values == {"sg13g2_lv_nmos_toxo": 1.04, "sg13g2_lv_nmos_toxovo": 1.04, "sg13g2_lv_pmos_toxo": 1.04,
                      "sg13g2_lv_pmos_toxovo": 1.04}


@pytest.mark.parametrize("change, says", [
    ((".LIB mos_ss", ".LIB mos_sf"), "no section mos_ss"),
    (("pmos_toxovo = 1.0400", "pmos_toxovo = 1.04x"), "not a number"),
    (("  .param sg13g2_lv_pmos_toxovo = 1.0400\n", ""), "expected"),
])
def test_a_corner_file_without_the_oxide_factors_fails(change, says):
    with pytest.raises(FigureError, match=says):
        oxide_parameters(CORNER_FILE.replace(*change), "mos_ss")


def test_a_missing_section_name_does_not_match_a_longer_one():
    with pytest.raises(FigureError, match="no section mos_s\\b"):
        oxide_parameters(CORNER_FILE, "mos_s")


VECTOR = "@n.xdut.x1.nsg13_lv_pmos[ige]"


def step_log(count=5, skip=None, garble=None):
    lines = []
    for index in range(count):
        lines += [f"@step {index}", f"i(vvdd) = -{index + 1}.0e-12", f"{VECTOR} = {index + 1}.0e-12", "@done"]
    lines = [line for line in lines if not (skip and line == skip)]
    if garble:
        lines = [line.replace(*garble) for line in lines]
    return "\n".join(["Circuit: * steps"] + lines)


def test_a_step_log_reads_into_currents():
    assert parse_steps(step_log(), 5, VECTOR)[2] == (-3e-12, 3e-12)


@pytest.mark.parametrize("log, says", [
    (step_log(count=4), "step 4: ngspice printed no i\\(vvdd\\)"),
    (step_log(skip=f"{VECTOR} = 2.0e-12"), "step 1: ngspice printed no @n"),
    (step_log(garble=("-3.0e-12", "-3.0e-1x")), "not a number"),
])
def test_a_step_log_that_lacks_a_value_fails(log, says):
    with pytest.raises(FigureError, match=says):
        parse_steps(log, 5, VECTOR)

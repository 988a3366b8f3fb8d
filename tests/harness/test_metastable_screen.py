"""The S1 screen on mutex2_dft's schematic at both corners and on a planted variant that it must fail, then its
readers and verdict on cases written here."""

import functools
import shutil
import statistics
import subprocess

import pytest

from dft_sizing import dc_figures, kit_mismatch
from metastable_screen import (CELL, HELD, LIMIT, SAMPLES, SEED, SWEEP_COLUMNS, Sample, judge, parse_screen,
                               run_screen, screen_deck)
from operating_point import (CORNERS, REPOSITORY, FigureError, build_folder, crossings, exposed_subcircuit,
                             instance_line)

SCHEMATIC = REPOSITORY / "cells" / "mutex2_dft.spice"
PLAIN_INVERTERS = REPOSITORY / "tests" / "faults" / "mutex2_dft_plain_inverters.patch"
TYPICAL = "typ_1p20V_25C"


def run_folder(name, corner):
    return build_folder() / "figure_checks" / "mutex2_dft_schematic" / name / corner


@functools.cache
def screened(corner):
    return run_screen(SCHEMATIC, corner, run_folder("screen", corner))


def report(samples, vdd):
    verdict = judge(samples, vdd)
    name, volts = verdict.worst.worst()
    levels = [sample.held for sample in samples] + [sample.other for sample in samples]
    return verdict, (f"{len(samples)} samples, seed {SEED}: worst filter input {name} = {volts:.4f} V = "
                     f"{verdict.share:.3f} VDD in sample {verdict.worst.index}, {len(verdict.failing)} at or above "
                     f"{LIMIT:g} VDD; R0N and R1N at the metastable point {min(levels):.4f} to {max(levels):.4f} V, "
                     f"sigma {statistics.stdev(levels) * 1e3:.1f} mV")


@pytest.mark.parametrize("corner", CORNERS)
def test_the_schematic_passes_the_screen(corner):
    verdict, line = report(screened(corner), CORNERS[corner][1])
    print(f"mutex2_dft at {corner}: {line}")
    assert verdict.passed(), f"{corner}: samples {[sample.index for sample in verdict.failing]} fail"


def test_plain_inverters_in_u5_and_u6_fail_the_screen(tmp_path):
    patch = shutil.which("patch")
    if not patch:
        pytest.fail("patch is not on PATH")
    (tmp_path / "cells").mkdir()
    shutil.copy(SCHEMATIC, tmp_path / "cells")
    applied = subprocess.run([patch, "-p1", "-d", str(tmp_path), "-i", str(PLAIN_INVERTERS)], capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    variant = tmp_path / "cells" / "mutex2_dft.spice"
    verdict, line = report(run_screen(variant, TYPICAL, run_folder("plain", TYPICAL)), CORNERS[TYPICAL][1])
    switching = dc_figures(variant.read_text(), TYPICAL, run_folder("plain_dc", TYPICAL), kit_mismatch())
    print(f"plain inverters at {TYPICAL}: {line}")
    print(f"  U5 switches {(switching.metastable - switching.level) * 1e3:.1f} mV below the metastable level, sigma "
          f"{switching.sigma() * 1e3:.2f} mV; its output reaches the screen's limit at an input of "
          f"{switching.screen_input:.4f} V")
    assert not verdict.passed()


def test_a_fixed_seed_draws_the_same_samples_and_another_seed_others():
    runs = [run_screen(SCHEMATIC, TYPICAL, run_folder(f"seed_{index}", TYPICAL), samples=2, seed=seed)
            for index, seed in enumerate((SEED, SEED, SEED + 1))]
    assert runs[0] == runs[1]
    assert [sample.held for sample in runs[0]] != [sample.held for sample in runs[2]]


# The readers and verdict

VDD = 1.2


def sample(index, x0, x1):
    return Sample(index, 0.61, 0.61, {"X0": x0, "X1": x1})


@pytest.mark.parametrize("share", [LIMIT + 1e-4, LIMIT])
def test_a_filter_input_at_or_just_past_the_limit_fails(share):
    verdict = judge([sample(0, 0.1, 0.1), sample(1, 0.05, share * VDD)], VDD)
    assert not verdict.passed()
    assert [failing.index for failing in verdict.failing] == [1]


def test_a_filter_input_just_under_the_limit_passes():
    assert judge([sample(0, (LIMIT - 1e-4) * VDD, 0.0)], VDD).passed()


@pytest.mark.parametrize("x0, x1, name", [(0.4, 0.1, "X0"), (0.1, 0.4, "X1")])
def test_the_higher_filter_input_is_judged_in_either_order(x0, x1, name):
    verdict = judge([sample(0, x0, x1)], VDD)
    assert verdict.worst.worst() == (name, 0.4)
    assert not verdict.passed()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_sample_is_found_in_either_order(order):
    samples = [sample(0, 0.05, 0.12), sample(1, 0.21, 0.02)]
    verdict = judge([samples[index] for index in order], VDD)
    assert verdict.worst.index == 1
    assert verdict.share == pytest.approx(0.21 / VDD)


def test_no_sample_fails():
    with pytest.raises(FigureError, match="no sample"):
        judge([], VDD)


def current(volts, roots=(0.004, 0.61, 1.197)):
    """A loop current with three crossings, negative between the low stable state and the metastable point."""
    product = 1.0
    for root in roots:
        product *= volts - root
    return product * 1e-4


def write_run(folder, samples=3, held=0.61, skip=None, garble=None, roots=(0.004, 0.61, 1.197)):
    """A screen's log and sweep files as ngspice writes them."""
    lines = ["Circuit: * S1 screen"]
    for index in range(samples):
        lines += [f"@sample {index}", f"v(r0n) = {held}", "v(xdut.r1n) = 0.612", "v(xdut.x0) = 5.9e-02",
                  "v(xdut.x1) = 6.1e-02", "@done"]
        points = [-0.12 + 0.0024 * step for step in range(601)]
        rows = "\n".join(f" {volts:.8e}  {current(volts, roots):.8e} " for volts in points)
        (folder / f"sweep{index}.txt").write_text(f" {SWEEP_COLUMNS[0]}  {SWEEP_COLUMNS[1]}\n{rows}\n")
    lines = [line for line in lines if line != skip]
    log = "\n".join(lines)
    return log.replace(*garble) if garble else log


def test_a_screen_log_reads_into_samples(tmp_path):
    samples = parse_screen(write_run(tmp_path), tmp_path, 3, VDD)
    assert [sample.index for sample in samples] == [0, 1, 2]
    assert samples[2] == Sample(2, 0.61, 0.612, {"X0": 0.059, "X1": 0.061})


@pytest.mark.parametrize("change, says", [
    ({"samples": 2}, "gave 2 of 3 samples, none for sample 2"),
    ({"skip": "v(xdut.x1) = 6.1e-02"}, "sample 0: ngspice printed no v\\(xdut.x1\\)"),
    ({"garble": ("v(xdut.x0) = 5.9e-02", "v(xdut.x0) = 5.9e-0z")}, "not a number"),
    ({"roots": (0.004, 0.61, 1.5)}, "sample 0: .* crosses zero 2 times, expected three"),
    ({"held": 0.65}, "sample 0: the operating point holds R0N at 0.6500 V, not at the middle crossing 0.6100 V"),
])
def test_a_screen_run_short_of_a_sample_or_a_value_fails(tmp_path, change, says):
    with pytest.raises(FigureError, match=says):
        parse_screen(write_run(tmp_path, **change), tmp_path, 3, VDD)


@pytest.mark.parametrize("text, says", [
    (" v-sweep  i(vr0n)\n 0.1  1e-3\n 0.2  x\n", "sweep0.txt:3: 'x' is not a number"),
    (" v-sweep  i(vr1n)\n 0.1  1e-3\n 0.2  2e-3\n", "the header is not v-sweep i\\(vr0n\\)"),
    (" v-sweep  i(vr0n)\n 0.1  1e-3\n", "1 rows"),
])
def test_a_garbled_sweep_fails(tmp_path, text, says):
    log = write_run(tmp_path, samples=1)
    (tmp_path / "sweep0.txt").write_text(text)
    with pytest.raises(FigureError, match=says):
        parse_screen(log, tmp_path, 1, VDD)


def test_a_missing_sweep_fails(tmp_path):
    log = write_run(tmp_path, samples=1)
    (tmp_path / "sweep0.txt").unlink()
    with pytest.raises(FigureError, match="does not exist"):
        parse_screen(log, tmp_path, 1, VDD)


def test_a_deck_takes_every_sample_from_its_seed():
    deck = screen_deck(["R0", "R1", "M", "G0", "G1", "VDD", "VSS", "R0N"], VDD, 3, 11)
    assert deck.count("mc_source") == 3
    assert deck.index("setseed 11") < deck.index("mc_source")
    assert "xdut r0 r1 m g0 g1 vdd 0 r0n mutex2_dft" in deck


# Netlist and crossings

CELL_TEXT = """.subckt mutex2_dft R0 R1 M G0 G1 VDD VSS
XU1 R0N R0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XU5 X0 R0N VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
.ends
"""


def test_an_inner_net_becomes_a_port():
    text, ports = exposed_subcircuit(CELL_TEXT, CELL, [HELD])
    assert ports == ["R0", "R1", "M", "G0", "G1", "VDD", "VSS", "R0N"]
    assert text.splitlines()[0] == ".subckt mutex2_dft R0 R1 M G0 G1 VDD VSS R0N"
    assert instance_line(CELL, ports) == "xdut r0 r1 m g0 g1 vdd 0 r0n mutex2_dft"


@pytest.mark.parametrize("text, net, says", [
    (CELL_TEXT, "R0", "R0 is a port of mutex2_dft already"),
    (CELL_TEXT, "R1N", "no device of mutex2_dft reaches R1N"),
    (CELL_TEXT.replace("mutex2_dft", "mutex2_fc"), HELD, "0 subcircuits mutex2_dft"),
    (CELL_TEXT.replace(" w=0.30u", ""), HELD, "XU5 needs four nodes, a model, w and l"),
])
def test_a_net_that_cannot_be_exposed_fails(text, net, says):
    with pytest.raises(FigureError, match=says):
        exposed_subcircuit(text, CELL, [net])


def test_crossings_are_interpolated_in_both_directions():
    assert crossings([0, 1, 2, 3], [-1, 1, 3, -1]) == pytest.approx([0.5, 2.75])


def test_a_point_on_the_level_counts_once_and_a_touch_not_at_all():
    assert crossings([0, 1, 2, 3], [-1, 0, 0, 2]) == [1]
    assert crossings([0, 1, 2], [-1, 0, -1]) == []
    assert crossings([0, 1, 2], [1, 2, 3], level=2.5) == pytest.approx([1.5])

"""Exit status and output of `amber-arbiter access` on the committed LEF, the access cases and the kit's LEF."""

import os
import re
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases"


def tool():
    path = Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build")) / "bin" / "amber-arbiter"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make tool first")
    return path


def access(*words):
    return subprocess.run([tool(), "access", *map(str, words)], cwd=REPOSITORY, capture_output=True, text=True, timeout=60)


# The case folder holds each case's schematic beside its LEF
def access_case(*words):
    return access("--lef", CASES, "--cells", CASES, *words)


def committed_tielo(tmp_path, edit):
    """A folder holding the committed LEF of tielo after EDIT, a function of its text"""
    folder = tmp_path / "lef"
    folder.mkdir()
    (folder / "tielo.lef").write_text(edit((REPOSITORY / "lef" / "tielo.lef").read_text()))
    return folder


def pin_block(text, pin):
    found = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S)
    assert found, pin
    return found.group(0)


def test_committed_cells_pass_with_one_line_a_pin():
    done = access("--lef", "lef", "inv_x1", "nand2_x1", "buf_x2", "tap", "fill1")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split()[:2] for line in lines] == [
        ["inv_x1", "A"], ["inv_x1", "Y"], ["inv_x1", "VDD"], ["inv_x1", "VSS"],
        ["nand2_x1", "A"], ["nand2_x1", "B"], ["nand2_x1", "Y"], ["nand2_x1", "VDD"], ["nand2_x1", "VSS"],
        ["buf_x2", "A"], ["buf_x2", "X"], ["buf_x2", "VDD"], ["buf_x2", "VSS"],
        ["tap", "VDD"], ["tap", "VSS"], ["fill1", "VDD"], ["fill1", "VSS"],
    ]
    for line in lines:
        cell, pin, count, *points = line.split()
        assert int(count) == len(points), line


def test_two_points_pass():
    done = access_case("access_two_points")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "access_two_points A 2 0.240,1.260 0.240,1.680"


@pytest.mark.parametrize("order", [("access_one_point", "access_two_points"), ("access_two_points", "access_one_point")])
def test_one_point_fails_whichever_cell_comes_first(order):
    done = access_case(*order)
    assert done.returncode == 1
    assert "access_one_point A has 1 access point, fewer than 2" in done.stderr
    assert "access_two_points" not in done.stderr


def test_figures_print_a_count_below_two_and_exit_zero():
    done = access_case("--figures", "access_one_point", "access_two_points")
    assert done.returncode == 0, done.stderr
    assert [line for line in done.stdout.splitlines() if "=" in line] == ["points = 1", "points = 2"]


@pytest.mark.parametrize("figures", [[], ["--figures"]])
@pytest.mark.parametrize("cell, says", [
    ("access_garbled", "access_garbled.lef:20: bad number '0.3x5'"),
    ("access_truncated", "access_truncated.lef:23: the file ends inside PIN VDD"),
    ("access_absent", "access_absent.lef does not exist"),
])
def test_bad_lef_fails_with_a_message(figures, cell, says):
    done = access_case(*figures, cell)
    assert done.returncode != 0
    assert says in done.stderr
    assert "points =" not in done.stdout


def test_cells_from_a_netlist():
    done = access("--lef", "lef", "--figures", "--netlist", "cells/nand2_x1.spice")
    assert done.returncode == 0, done.stderr
    assert [line for line in done.stdout.splitlines() if "=" in line] == ["points = 2", "points = 2", "points = 4"]
    assert access("--lef", "lef", "--netlist", CASES / "access_absent.spice").returncode != 0
    assert access("--lef", "lef", "--netlist", "cells/inv_x1.spice", "inv_x1").returncode != 0
    assert access("--lef", "lef", "--netlist", "").returncode != 0


NO_OUTPUT_PIN = "has no PIN L_LO, which {} gives the cell"


@pytest.mark.parametrize("figures", [[], ["--figures"]])
def test_a_pin_missing_from_the_lef_is_named(tmp_path, figures):
    folder = committed_tielo(tmp_path, lambda text: text.replace(pin_block(text, "L_LO"), ""))
    done = access("--lef", folder, *figures, "tielo")
    assert done.returncode == 1
    assert f"tielo: {folder / 'tielo.lef'} " + NO_OUTPUT_PIN.format("cells/tielo.spice") in done.stderr
    assert done.stdout == ""


def test_a_pin_missing_from_the_lef_is_named_with_a_netlist(tmp_path):
    folder = committed_tielo(tmp_path, lambda text: text.replace(pin_block(text, "L_LO"), ""))
    done = access("--lef", folder, "--figures", "--netlist", "cells/tielo.spice")
    assert done.returncode == 1
    assert NO_OUTPUT_PIN.format("cells/tielo.spice") in done.stderr
    assert "points =" not in done.stdout


@pytest.mark.parametrize("netlist", [[], ["--figures", "--netlist", "cells/tielo.spice"]])
def test_a_pin_the_schematic_lacks_is_named(tmp_path, netlist):
    def add_pin(text):
        block = pin_block(text, "L_LO")
        return text.replace(block, block + block.replace("L_LO", "L_HI"))
    folder = committed_tielo(tmp_path, add_pin)
    done = access("--lef", folder, *netlist, *([] if netlist else ["tielo"]))
    assert done.returncode == 1
    assert "tielo.lef has PIN L_HI, which cells/tielo.spice does not give the cell" in done.stderr


def test_a_signal_pin_of_another_use_is_named(tmp_path):
    def ground(text):
        block = pin_block(text, "L_LO")
        return text.replace(block, block.replace("USE SIGNAL", "USE GROUND"))
    done = access("--lef", committed_tielo(tmp_path, ground), "tielo")
    assert done.returncode == 1
    assert "the USE of PIN L_LO in" in done.stderr


def test_a_cell_without_its_schematic_fails(tmp_path):
    done = access("--lef", CASES, "--cells", tmp_path, "access_two_points")
    assert done.returncode == 1
    assert f"{tmp_path / 'access_two_points.spice'}: cannot be read" in done.stderr
    assert access("--lef", "lef", "--cells", "cells", "--netlist", "cells/inv_x1.spice").returncode == 1


def test_a_cell_in_the_kits_lef_form_is_counted():
    done = access_case("access_kit_form")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "access_kit_form A 2 0.240,1.260 0.240,1.680"


def test_the_kits_own_lef_is_read_and_its_rows_refused(tmp_path):
    kit_lef = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    assert kit_lef.is_file(), kit_lef
    (tmp_path / "sg13g2_inv_1.lef").symlink_to(kit_lef)
    done = access("--lef", tmp_path, "--netlist", CASES / "access_kit_inv.spice")
    assert done.returncode == 1
    assert ("amber-arbiter access: MACRO sg13g2_inv_1 is 3.780 um tall on SITE CoreSite, where a row of the "
            "template is 3.360 um tall on SITE amber_a8t") in done.stderr
    assert done.stdout == ""

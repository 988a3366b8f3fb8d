"""Exit status and output of `amber-arbiter access` on the committed LEF and on the access cases."""

import os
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
    done = access("--lef", CASES, "access_two_points")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "access_two_points A 2 0.240,1.260 0.240,1.680"


@pytest.mark.parametrize("order", [("access_one_point", "access_two_points"), ("access_two_points", "access_one_point")])
def test_one_point_fails_whichever_cell_comes_first(order):
    done = access("--lef", CASES, *order)
    assert done.returncode == 1
    assert "access_one_point A has 1 access point, fewer than 2" in done.stderr
    assert "access_two_points" not in done.stderr


def test_figures_print_a_count_below_two_and_exit_zero():
    done = access("--lef", CASES, "--figures", "access_one_point", "access_two_points")
    assert done.returncode == 0, done.stderr
    assert [line for line in done.stdout.splitlines() if "=" in line] == ["points = 1", "points = 2"]


@pytest.mark.parametrize("figures", [[], ["--figures"]])
@pytest.mark.parametrize("cell, says", [
    ("access_garbled", "access_garbled.lef:20: bad number '0.3x5'"),
    ("access_truncated", "access_truncated.lef:23: the file ends inside PIN VDD"),
    ("access_absent", "access_absent.lef does not exist"),
])
def test_bad_lef_fails_with_a_message(figures, cell, says):
    done = access("--lef", CASES, *figures, cell)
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

"""Input errors of `amber-arbiter draw` and `template`: each exits 1 with a message, and draw writes nothing."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]


def tool():
    path = Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build")) / "bin" / "amber-arbiter"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make tool first")
    return path


def draw(out, *words, cells=REPOSITORY / "cells"):
    return subprocess.run([tool(), "draw", "--cells", str(cells), "--out", str(out), *words], cwd=REPOSITORY,
                          capture_output=True, text=True, timeout=120)


def test_good_cells_are_drawn(tmp_path):
    done = draw(tmp_path / "out", "inv_x1", "tap")
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "out" / "gds").iterdir()) == [
        "inv_x1.gds", "inv_x1.json", "tap.gds", "tap.json"]


def test_a_bad_name_leaves_no_files(tmp_path):
    done = draw(tmp_path / "out", "inv_x1", "no_such_cell")
    assert done.returncode == 1
    assert "no recipe for cell no_such_cell" in done.stderr
    assert not (tmp_path / "out").exists()


def test_a_schematic_with_other_ports_names_its_file_and_ports(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (REPOSITORY / "cells" / "inv_x1.spice").read_text().replace(".subckt inv_x1 A Y VDD VSS",
                                                                      ".subckt inv_x1 Y A VDD VSS")
    (cells / "inv_x1.spice").write_text(text)
    shutil.copy(REPOSITORY / "cells" / "tap.spice", cells / "tap.spice")
    done = draw(tmp_path / "out", "tap", "inv_x1", cells=cells)
    assert done.returncode == 1
    assert str(cells / "inv_x1.spice") in done.stderr
    assert "has the ports Y A VDD VSS" in done.stderr
    assert "needs A Y VDD VSS" in done.stderr
    assert not (tmp_path / "out").exists()


def test_a_pdk_root_without_the_kit_says_so(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    done = subprocess.run([tool(), "template"], capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode == 1
    assert f"PDK_ROOT {tmp_path} has no kit folder ihp-sg13g2" in done.stderr


@pytest.mark.parametrize("word", ["extra", "--out"])
def test_template_refuses_any_word(word):
    done = subprocess.run([tool(), "template", word], capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert f"amber-arbiter template: unknown word '{word}'" in done.stderr
    assert done.stdout == ""

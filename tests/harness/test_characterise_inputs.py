"""Input errors of `amber-arbiter characterise`: each stops the command before ngspice starts and leaves no run
folder and no Liberty file. An ngspice on PATH that only records that it was started shows which."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
FAKE_NGSPICE = """#!/bin/sh
touch "{marker}"
echo "the fake ngspice of test_characterise_inputs was started" >&2
exit 3
"""


def tool():
    path = Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build")) / "bin" / "amber-arbiter"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make tool first")
    return path


class Run:
    def __init__(self, folder):
        self.folder = folder
        self.marker = folder / "ngspice_started"
        self.run = folder / "run"
        self.lib = folder / "out.lib"
        self.netlists = folder / "netlists"
        # The schematics are netlists with the ports of the cells' specs, and the run never gets to simulate them
        shutil.copytree(REPOSITORY / "cells", self.netlists)
        bin_folder = folder / "bin"
        bin_folder.mkdir()
        ngspice = bin_folder / "ngspice"
        ngspice.write_text(FAKE_NGSPICE.format(marker=self.marker))
        ngspice.chmod(0o755)
        self.environment = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}")

    def characterise(self, *words, lef=REPOSITORY / "lef"):
        return subprocess.run([tool(), "characterise", "--corner", "typ_1p20V_25C", "--netlists", str(self.netlists),
                               "--run", str(self.run), "--lef", str(lef), "--lib", str(self.lib), *map(str, words)],
                              cwd=REPOSITORY, capture_output=True, text=True, timeout=60, env=self.environment)

    def refused(self, done, says):
        assert done.returncode == 1, done.stdout + done.stderr
        assert done.stderr.startswith("amber-arbiter characterise: "), done.stderr
        assert says in done.stderr
        assert not self.marker.exists(), "ngspice was started"
        assert not self.run.exists()
        assert not self.lib.exists()

    def edit(self, cell, change):
        path = self.netlists / f"{cell}.spice"
        path.write_bytes(change(path.read_bytes()))
        return path


@pytest.fixture
def run(tmp_path):
    return Run(tmp_path)


def test_good_inputs_reach_ngspice(run):
    done = run.characterise("inv_x1", "mutex2_fc")
    assert done.returncode == 1
    assert run.marker.exists()
    assert "ngspice failed" in done.stderr
    assert not (run.run / "summary.csv").exists()


def test_an_unknown_cell(run):
    run.refused(run.characterise("inv_x1", "nokit_inv"), "no characterisation entry for cell nokit_inv")


def test_a_cell_named_twice(run):
    run.refused(run.characterise("inv_x1", "tielo", "inv_x1"), "cell inv_x1 is named twice")


@pytest.mark.parametrize("cell", ["tap", "fill1"])
def test_a_physical_cell_has_no_logic(run, cell):
    run.refused(run.characterise("inv_x1", cell), f"{cell} is a physical cell and has no logic to characterise")


@pytest.mark.parametrize("cell", ["mutex2_fc", "mutex2_dft"])
@pytest.mark.parametrize("folder", ["empty", "absent"])
def test_a_lef_folder_without_the_cells(run, folder, cell):
    lef = run.folder / folder
    if folder == "empty":
        lef.mkdir()
    run.refused(run.characterise(cell, lef=lef), f"LEF file {lef / f'{cell}.lef'} does not exist")


def test_a_testable_mutex_without_its_mode_pin(run):
    # mutex2_fc's netlist and LEF stand in for mutex2_dft's, so only the missing M can stop the run
    lef = run.folder / "lef"
    lef.mkdir()
    (lef / "mutex2_dft.lef").write_text((REPOSITORY / "lef" / "mutex2_fc.lef").read_text().replace("mutex2_fc", "mutex2_dft"))
    path = run.netlists / "mutex2_dft.spice"
    path.write_text((REPOSITORY / "cells" / "mutex2_fc.spice").read_text().replace("mutex2_fc", "mutex2_dft"))
    line = path.read_text().splitlines().index(".subckt mutex2_dft R0 R1 G0 G1 VDD VSS") + 1
    run.refused(run.characterise("mutex2_dft", lef=lef),
                f"{path}:{line}: .subckt mutex2_dft lacks the port M, which the cell's spec expects")


def test_a_garbled_lef(run):
    lef = run.folder / "lef"
    shutil.copytree(REPOSITORY / "lef", lef)
    text = (lef / "inv_x1.lef").read_text().replace("SIZE 1.440 BY 3.360", "SIZE 1.44O BY 3.360")
    (lef / "inv_x1.lef").write_text(text)
    run.refused(run.characterise("inv_x1", lef=lef), f"{lef / 'inv_x1.lef'}:11: bad number '1.44O'")


def test_a_missing_netlist(run):
    (run.netlists / "nand2_x1.spice").unlink()
    run.refused(run.characterise("inv_x1", "nand2_x1"), f"netlist {run.netlists / 'nand2_x1.spice'} does not exist")


def test_a_line_overwritten_by_binary_bytes(run):
    def overwrite(text):
        lines = text.split(b"\n")
        lines[3] = bytes([0x58, 0x4d, 0x50, 0x00, 0x9c, 0xff, 0x12])
        return b"\n".join(lines)
    path = run.edit("inv_x1", overwrite)
    run.refused(run.characterise("inv_x1"), f"{path}:4: byte 0x00 at column 4 is not text")


def test_a_netlist_of_another_cell(run):
    shutil.copy(run.netlists / "nand2_x1.spice", run.netlists / "inv_x1.spice")
    run.refused(run.characterise("inv_x1"), f"netlist {run.netlists / 'inv_x1.spice'} has no subcircuit inv_x1")


@pytest.mark.parametrize("ports, says", [
    (b"A VDD VSS", ".subckt inv_x1 lacks the port Y, which the cell's spec expects"),
    (b"A Y Z VDD VSS", ".subckt inv_x1 has the port Z, which the cell's spec does not expect"),
    (b"A Y VDD", ".subckt inv_x1 lacks the port VSS"),
])
def test_a_subcircuit_with_other_ports(run, ports, says):
    path = run.edit("inv_x1", lambda text: text.replace(b".subckt inv_x1 A Y VDD VSS", b".subckt inv_x1 " + ports))
    run.refused(run.characterise("inv_x1"), f"{path}:2: {says}")


def test_a_subcircuit_without_its_end(run):
    path = run.edit("inv_x1", lambda text: text.replace(b".ends", b""))
    run.refused(run.characterise("inv_x1"), f"{path}:2: .subckt inv_x1 has no .ends")


def test_a_built_cell_without_a_part(run):
    # kit_mutex2 has no LEF, so the run is made without --lib
    done = subprocess.run([tool(), "characterise", "--corner", "typ_1p20V_25C", "--netlists", str(run.netlists),
                           "--run", str(run.run), "kit_mutex2"],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=60, env=run.environment)
    run.refused(done, f"netlist {run.netlists / 'sg13g2_nand2_1.spice'} does not exist")

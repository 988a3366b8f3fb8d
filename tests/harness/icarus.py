"""Running the tool's verilog command and Icarus Verilog from the harness."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
CASE_LIBERTY = REPOSITORY / "tests" / "cases" / "liberty_typ.lib"


def tool():
    path = Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build")) / "bin" / "amber-arbiter"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make tool first")
    return path


def write_view(out, liberty=CASE_LIBERTY, cells=REPOSITORY / "cells", *words):
    return subprocess.run([tool(), "verilog", "--cells", str(cells), "--liberty", str(liberty), "--out", str(out),
                           *words], cwd=REPOSITORY, capture_output=True, text=True, timeout=60)


def case_view(folder):
    """The library file written from the case Liberty"""
    out = folder / "amber_a8t.v"
    done = write_view(out)
    if done.returncode != 0:
        pytest.fail(f"amber-arbiter verilog failed on the case Liberty:\n{done.stderr}")
    return out


def simulate(bench_text, models, folder, name, defines=(), specify=True):
    """Compiles the bench with the models in Icarus Verilog and returns what it prints, less the note of $finish"""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("iverilog and vvp must be on PATH")
    bench = folder / f"{name}.v"
    bench.write_text(bench_text)
    binary = folder / f"{name}.vvp"
    flags = ["-gspecify"] if specify else []
    flags += [f"-D{define}" for define in defines]
    built = subprocess.run([iverilog, *flags, "-o", str(binary), str(bench), *map(str, models)],
                           capture_output=True, text=True, timeout=60)
    if built.returncode != 0 or built.stderr.strip():
        pytest.fail(f"iverilog did not compile {name} cleanly:\n{built.stderr}")
    run = subprocess.run([vvp, "-n", str(binary)], capture_output=True, text=True, timeout=60)
    if run.returncode != 0:
        pytest.fail(f"vvp failed on {name}:\n{run.stderr}")
    return "\n".join(line for line in run.stdout.splitlines() if "$finish called" not in line)

"""scripts/bench_times.py on run folders written here, with the times of their files set."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "bench_times.py"
SPEC = importlib.util.spec_from_file_location("bench_times", SCRIPT)
bench_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_times)

START = 1_700_000_000


def run(spec, bench, point, start, end, log="run.log"):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    for name, when in (("cells.spice", start), (log, end)):
        (folder / name).write_text("")
        os.utime(folder / name, (START + when, START + when))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_runs_add_up_and_span_from_the_first_start_to_the_last_end(tmp_path, order):
    # The run that starts first is not the one that ends last, in either order of the folders' names
    first, second = order
    run(tmp_path, "metastable_dft", first, 0, 10)
    run(tmp_path, "metastable_dft", second, 5, 30)
    run(tmp_path, "access", "typ", 2, 3, log="command.log")
    times = bench_times.bench_times(tmp_path)
    assert times["metastable_dft"] == pytest.approx((2, 35, 30))
    assert times["access"] == pytest.approx((1, 1, 1))


def test_the_script_prints_a_line_for_each_bench(tmp_path):
    run(tmp_path, "vs_kit_dft", "typ", 0, 12)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "bench vs_kit_dft: 1 runs, 12 s of runs, 12 s from the first start to the last end\n"


def test_a_missing_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "spec")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "does not exist" in done.stderr


def test_a_folder_without_benches_or_runs_fails(tmp_path):
    with pytest.raises(bench_times.TimingError, match="holds no bench"):
        bench_times.bench_times(tmp_path)
    (tmp_path / "metastable_dft").mkdir()
    with pytest.raises(bench_times.TimingError, match="holds no run"):
        bench_times.bench_times(tmp_path)


def test_a_run_without_its_first_file_or_its_log_fails(tmp_path):
    run(tmp_path, "midrail", "typ", 0, 4)
    (tmp_path / "midrail" / "typ" / "run.log").unlink()
    with pytest.raises(bench_times.TimingError, match="never wrote its log"):
        bench_times.bench_times(tmp_path)
    (tmp_path / "midrail" / "typ" / "cells.spice").unlink()
    with pytest.raises(bench_times.TimingError, match="start is unknown"):
        bench_times.bench_times(tmp_path)

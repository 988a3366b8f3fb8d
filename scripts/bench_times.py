"""Prints how long each bench of a signoff run took, from the run folders that signoff leaves in
build/signoff/NAME/spec/BENCH/POINT. signoff writes a run's cells.spice before the run starts, and its log last."""

import argparse
import sys
from pathlib import Path

FIRST = "cells.spice"


class TimingError(Exception):
    pass


def run_span(folder):
    """(start, end) of one run in seconds since the epoch."""
    first = folder / FIRST
    if not first.is_file():
        raise TimingError(f"{folder} holds no {FIRST}, so the run's start is unknown")
    files = [path for path in folder.iterdir() if path.is_file()]
    if len(files) < 2:
        raise TimingError(f"{folder} holds nothing but {FIRST}, so the run never wrote its log")
    return first.stat().st_mtime, max(path.stat().st_mtime for path in files)


def bench_times(spec):
    """{bench: (runs, seconds of the runs added up, seconds from the first start to the last end)}."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimingError(f"{spec} does not exist, so signoff has run no bench there")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        spans = [run_span(folder) for folder in sorted(path for path in bench.iterdir() if path.is_dir())]
        if not spans:
            raise TimingError(f"{bench} holds no run")
        found[bench.name] = (len(spans), sum(end - start for start, end in spans),
                             max(end for _, end in spans) - min(start for start, _ in spans))
    if not found:
        raise TimingError(f"{spec} holds no bench")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="the spec folder of a signoff run, such as build/signoff/amber/spec")
    arguments = parser.parse_args()
    try:
        times = bench_times(arguments.spec)
    except TimingError as error:
        sys.exit(f"bench_times: {error}")
    for bench, (runs, added, span) in times.items():
        print(f"bench {bench}: {runs} runs, {added:.0f} s of runs, {span:.0f} s from the first start to the last end")


if __name__ == "__main__":
    main()

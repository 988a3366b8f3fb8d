"""The routed block keeps its taps within the distance that the template derives, and the flow's
route guard stops on a routing report that is missing or lists a violation."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build"))
TOOL = BUILD / "bin" / "amber-arbiter"
BLOCK_DEF = BUILD / "block" / "6_final.def"
TAP_CASES = REPOSITORY / "tests" / "cases" / "tap_rows"
ROUTE_CASES = REPOSITORY / "tests" / "cases" / "route_reports"
TAPCELL_SCRIPT = REPOSITORY / "flow" / "platform" / "tapcell.tcl"
ROUTE_GUARD = REPOSITORY / "flow" / "platform" / "route_clean.tcl"
TEMPLATE_DOCUMENT = REPOSITORY / "doc" / "template.rst"
TAP_MASTER = "tap"


class DefError(Exception):
    """A DEF file that cannot be read."""


@dataclass
class Row:
    name: str
    x: int
    y: int
    sites: int
    step: int
    taps: list = field(default_factory=list)  # origins along the row

    @property
    def end(self):
        return self.x + self.sites * self.step


@dataclass
class TapReport:
    largest_spacing_um: float
    widest_row: str
    rows_without_end_taps: list


ROW_LINE = re.compile(r"^ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;")
COMPONENT_LINE = re.compile(r"^-\s+(\S+)\s+(\S+)\b(.*)$")
PLACEMENT = re.compile(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\S+")


def read_rows(path):
    """Rows of a DEF file with the origins of the tap instances on each."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DefError(f"{path}: {error.strerror}") from None
    units = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.MULTILINE)
    if not units:
        raise DefError(f"{path}: no UNITS DISTANCE MICRONS line")
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("ROW "):
            match = ROW_LINE.match(line)
            if not match:
                raise DefError(f"{path}: unread row line {line!r}")
            name, x, y, sites, step = match.groups()
            rows.append(Row(name, int(x), int(y), int(sites), int(step)))
    if not rows:
        raise DefError(f"{path}: no ROW line")
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise DefError(f"{path}: no COMPONENTS section")
    # A component runs from its dash to its semicolon, over one line or several
    for statement in section.group(1).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        match = COMPONENT_LINE.match(statement)
        if not match:
            raise DefError(f"{path}: unread component {statement!r}")
        name, master, rest = match.groups()
        if master != TAP_MASTER:
            continue
        place = PLACEMENT.search(rest)
        if not place:
            raise DefError(f"{path}: tap {name} has no placement")
        x, y = int(place.group(1)), int(place.group(2))
        row = next((row for row in rows if row.y == y and row.x <= x < row.end), None)
        if row is None:
            raise DefError(f"{path}: tap {name} at ({x}, {y}) lies on no row")
        row.taps.append(x)
    return rows, int(units.group(1))


def tap_report(path, tap_width):
    """The largest spacing of tap origins along any row, and the rows without a tap at both ends.
    A row without any tap counts as one without end taps."""
    rows, units = read_rows(path)
    largest, widest = -1, None
    missing_ends = []
    for row in rows:
        taps = sorted(row.taps)
        if not taps or taps[0] != row.x or taps[-1] + tap_width * units != row.end:
            missing_ends.append(row.name)
        for left, right in zip(taps, taps[1:]):
            if right - left > largest:
                largest, widest = right - left, row.name
    return TapReport(largest / units if widest else 0.0, widest, missing_ends)


def template_figure(name):
    if not TOOL.exists():
        pytest.fail(f"{TOOL} is not built")
    out = subprocess.run([str(TOOL), "template"], capture_output=True, text=True, check=True).stdout
    match = re.search(rf"^{name}\s+([0-9.]+) um", out, re.MULTILINE)
    if not match:
        pytest.fail(f"amber-arbiter template prints no {name}")
    return float(match.group(1))


# The measurement


def test_taps_at_the_limit_pass():
    report = tap_report(TAP_CASES / "at_limit.def", 0.96)
    assert report.largest_spacing_um == pytest.approx(38.08)
    assert report.rows_without_end_taps == []


@pytest.mark.parametrize("case, row", [("past_limit_first", "ROW_0"), ("past_limit_last", "ROW_1")])
def test_the_widest_spacing_is_found_in_any_row(case, row):
    report = tap_report(TAP_CASES / f"{case}.def", 0.96)
    assert report.largest_spacing_um == pytest.approx(38.10)
    assert report.widest_row == row


# The taps of the block under the planted fault tests/faults/tap_distance_doubled.patch
def test_the_doubled_tap_distance_is_found():
    report = tap_report(TAP_CASES / "doubled_distance.def", 0.96)
    assert report.largest_spacing_um == pytest.approx(72.48)
    assert report.widest_row == "ROW_1"
    assert report.rows_without_end_taps == []


@pytest.mark.parametrize("case, row", [("no_end_tap", "ROW_0"), ("empty_row", "ROW_1")])
def test_a_row_without_end_taps_is_named(case, row):
    assert tap_report(TAP_CASES / f"{case}.def", 0.96).rows_without_end_taps == [row]


@pytest.mark.parametrize("case", ["garbled", "no_rows", "absent"])
def test_an_unreadable_def_fails(case):
    with pytest.raises(DefError):
        tap_report(TAP_CASES / f"{case}.def", 0.96)


# The block


def test_tap_distance_is_the_templates_everywhere():
    derived = template_figure("tap_distance")
    script = re.search(r"^set tap_distance ([0-9.]+)$", TAPCELL_SCRIPT.read_text(), re.MULTILINE)
    assert script, f"{TAPCELL_SCRIPT} sets no tap_distance"
    assert float(script.group(1)) == pytest.approx(derived, abs=1e-9)
    document = re.search(r"taps at most ([0-9.]+) um apart", TEMPLATE_DOCUMENT.read_text())
    assert document, "the template document gives no tap distance"
    assert float(document.group(1)) == pytest.approx(derived, abs=1e-9)


def test_block_taps_keep_the_tap_distance():
    if not BLOCK_DEF.exists():
        pytest.fail(f"{BLOCK_DEF} is missing: run make block")
    report = tap_report(BLOCK_DEF, template_figure("tap_width"))
    limit = template_figure("tap_distance")
    assert report.rows_without_end_taps == []
    assert report.largest_spacing_um > 0, "no row of the block holds two taps"
    assert report.largest_spacing_um <= limit, (
        f"taps of {report.widest_row} stand {report.largest_spacing_um:.2f} um apart, "
        f"beyond the tap distance of {limit:.2f} um")


# The route guard


def run_guard(reports):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not installed")
    environment = dict(os.environ, REPORTS_DIR=str(reports))
    return subprocess.run([tclsh, str(ROUTE_GUARD)], capture_output=True, text=True, env=environment)


def test_route_guard_passes_an_empty_report():
    result = run_guard(ROUTE_CASES / "clean")
    assert result.returncode == 0, result.stderr
    assert "no violation" in result.stdout


@pytest.mark.parametrize("case, words", [("violations", "left violations"), ("missing", "wrote no report")])
def test_route_guard_stops_the_flow(case, words):
    result = run_guard(ROUTE_CASES / case)
    assert result.returncode != 0
    assert words in result.stderr

"""The access points of mutex2_fc's signal pins, from `amber-arbiter access` and from OpenROAD's detailed router.

Our tool counts the crossings of a Metal2 track with Metal1 tracks 2 to 6 where a Via1 cut with its Metal1
landing, upright or flat, lies inside the pin's Metal1 and a Metal2 stub of minimum area clears the cell's
Metal2 and Via1. flow/access/pin_access.tcl runs OpenROAD's pin access on one instance of the cell with a
net on one pin. Asked for one point, OpenROAD keeps only its cheapest kind: crossings of a Metal2 track with
any Metal1 track inside the pin where a Via1 of the kit and a short Metal2 wire pass its rule engine and stay
inside the cell. Its printed count is the router's #stdCellValidViaAp.

With via-in-pin on Metal1 the via's Metal1 must also stay inside the pin, as our landing does, and the two
find the same points, except within 0.48 um of the cell's left or right side, where OpenROAD measures the
overhang only across the track. The flow leaves via-in-pin off, so there the router may also take a point
whose Via1 overhangs a part of the pin narrower than our landing.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
CASES = REPOSITORY / "tests" / "cases"
SCRIPT = REPOSITORY / "flow" / "access" / "pin_access.tcl"
PINS = ["R0", "R1", "G0", "G1"]

# Nanometres
METAL2_OFFSET, METAL2_PITCH = 240, 480
METAL1_PITCH = 420
LANDING_SHORT_SIDE = 210
SIDE_BAND = 480


def build():
    return Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build"))


def platform():
    folder = build() / "block" / "platform"
    if not (folder / "amber_a8t.lef").is_file() or not (folder / "amber_a8t_tech.lef").is_file():
        pytest.fail(f"{folder} lacks the platform LEF; run make platform first")
    return folder


def read_points(line, cell, pin):
    """The points of one `cell pin count x,y ...` line in nm; anything else is a ValueError."""
    words = line.split()
    if words[:2] != [cell, pin] or len(words) < 3 or not words[2].isdigit():
        raise ValueError(f"not a line of {cell} {pin} with a count: {line!r}")
    count, points = int(words[2]), []
    for word in words[3:]:
        if not re.fullmatch(r"\d+\.\d{3},\d+\.\d{3}", word):
            raise ValueError(f"bad point {word!r} in {line!r}")
        x, y = word.split(",")
        points.append((round(float(x) * 1000), round(float(y) * 1000)))
    if count != len(points):
        raise ValueError(f"count {count} with {len(points)} points in {line!r}")
    return points


def read_openroad(output, cell, pin):
    """The points that pin_access.tcl printed, held against the router's own counters."""
    lines = [line for line in output.splitlines() if line.split()[:2] == [cell, pin]]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines for {cell} {pin} in the OpenROAD output")
    points = read_points(lines[0], cell, pin)
    counters = {}
    for name in ("stdCellValidViaAp", "stdCellPinCnt"):
        values = re.findall(rf"^#{name}\s*=\s*(\d+)\s*$", output, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"#{name} is printed {len(values)} times in the OpenROAD output")
        counters[name] = int(values[0])
    if counters["stdCellPinCnt"] != 1:
        raise ValueError(f"pin access judged {counters['stdCellPinCnt']} pins, not 1")
    if counters["stdCellValidViaAp"] != len(points):
        raise ValueError(f"#stdCellValidViaAp is {counters['stdCellValidViaAp']}, but {len(points)} points are listed")
    return points


def run_script(cell, pin, via_in_pin, folder):
    program = shutil.which("openroad")
    if program is None:
        pytest.fail("openroad is not on PATH")
    environment = {**os.environ, "AMBER_PLATFORM": str(folder), "ACCESS_CELL": cell, "ACCESS_PIN": pin,
                   "ACCESS_VIA_IN_PIN": "1" if via_in_pin else "0"}
    return subprocess.run([program, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=60)


def openroad_points(cell, pin, via_in_pin, folder=None):
    done = run_script(cell, pin, via_in_pin, folder or platform())
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    return read_openroad(done.stdout, cell, pin)


def tool_points(cell, pin, lef_folder=None):
    tool = build() / "bin" / "amber-arbiter"
    if not tool.is_file():
        pytest.fail(f"{tool} is not built; run make tool first")
    # A case folder holds the case's schematic beside its LEF
    done = subprocess.run([tool, "access", "--lef", lef_folder or build() / "lef", "--cells",
                           lef_folder or REPOSITORY / "cells", cell], cwd=REPOSITORY,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode in (0, 1) and (done.returncode == 1) == ("fewer than 2" in done.stderr), done.stderr
    lines = [line for line in done.stdout.splitlines() if line.split()[:2] == [cell, pin]]
    assert len(lines) == 1, done.stdout
    return read_points(lines[0], cell, pin)


def case_platform(cell, folder):
    """A platform folder holding the kit's technology LEF and the case's cell."""
    shutil.copy(platform() / "amber_a8t_tech.lef", folder / "amber_a8t_tech.lef")
    shutil.copy(CASES / f"{cell}.lef", folder / "amber_a8t.lef")
    return folder


def pin_rectangles(lef, cell, pin):
    """The pin's Metal1 rectangles in nm."""
    macro = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", lef.read_text(), re.MULTILINE | re.DOTALL)
    assert macro, f"no macro {cell} in {lef}"
    body = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", macro.group(1), re.MULTILINE | re.DOTALL)
    assert body, f"no pin {pin} in {cell}"
    rectangles, layer = [], None
    for line in body.group(1).splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Metal1":
            rectangles.append(tuple(round(float(word) * 1000) for word in words[1:5]))
    assert rectangles, f"{cell} {pin} has no Metal1"
    return rectangles


def metal1_span(rectangles, point):
    """The unbroken run of the pin's Metal1 up and down through the point, as (low, high)."""
    x, y = point
    low = high = y
    grown = True
    while grown:
        grown = False
        for left, bottom, right, top in rectangles:
            if left <= x <= right and bottom <= high and top >= low and (bottom < low or top > high):
                low, high, grown = min(low, bottom), max(high, top), True
    return low, high


def on_grid(point):
    x, y = point
    return (x - METAL2_OFFSET) % METAL2_PITCH == 0 and y % METAL1_PITCH == 0


@pytest.mark.parametrize("pin", PINS)
def test_via_inside_the_pin_finds_the_tools_points(pin):
    assert openroad_points("mutex2_fc", pin, via_in_pin=True) == tool_points("mutex2_fc", pin)


@pytest.mark.parametrize("pin", PINS)
def test_flow_setting_adds_only_points_where_the_via_overhangs(pin):
    tool, router = tool_points("mutex2_fc", pin), openroad_points("mutex2_fc", pin, via_in_pin=False)
    assert set(tool) <= set(router)
    rectangles = pin_rectangles(platform() / "amber_a8t.lef", "mutex2_fc", pin)
    for point in set(router) - set(tool):
        assert on_grid(point), point
        # Either landing is at least this tall, so neither fits inside the pin here
        low, high = metal1_span(rectangles, point)
        assert high - low < LANDING_SHORT_SIDE, point


def test_near_the_side_via_in_pin_passes_an_overhang_along_the_track(tmp_path):
    tool = tool_points("access_one_point", "A", CASES)
    router = openroad_points("access_one_point", "A", True, case_platform("access_one_point", tmp_path))
    assert set(tool) < set(router)
    rectangles = pin_rectangles(CASES / "access_one_point.lef", "access_one_point", "A")
    for point in set(router) - set(tool):
        x, y = point
        assert on_grid(point) and x < SIDE_BAND, point
        # The upright landing reaches 145 nm up and down the track
        low, high = metal1_span(rectangles, point)
        assert y - low < 145 or high - y < 145, point


def test_away_from_the_sides_via_in_pin_finds_the_tools_point(tmp_path):
    tool = tool_points("access_one_point_inner", "A", CASES)
    router = openroad_points("access_one_point_inner", "A", True, case_platform("access_one_point_inner", tmp_path))
    assert router == tool == [(1200, 1260)]


COUNTERS = "#stdCellValidViaAp     = 2\n#stdCellPinCnt         = 1\n"


@pytest.mark.parametrize("output, says", [
    pytest.param(COUNTERS, "0 lines for mutex2_fc R0", id="no line"),
    pytest.param("mutex2_fc R0 2 3.120,0.840 3.120,1.260\n" * 2 + COUNTERS, "2 lines for mutex2_fc R0", id="two lines"),
    pytest.param("mutex2_fc R0\n" + COUNTERS, "not a line of mutex2_fc R0 with a count", id="no count"),
    pytest.param("mutex2_fc R0 two 3.120,0.840\n" + COUNTERS, "not a line of mutex2_fc R0 with a count", id="bad count"),
    pytest.param("mutex2_fc R0 2 3.12x,0.840 3.120,1.260\n" + COUNTERS, "bad point '3.12x,0.840'", id="bad point"),
    pytest.param("mutex2_fc R0 3 3.120,0.840 3.120,1.260\n" + COUNTERS, "count 3 with 2 points", id="short list"),
    pytest.param("mutex2_fc R0 2 3.120,0.840 3.120,1.260\n#stdCellPinCnt = 1\n",
                 "#stdCellValidViaAp is printed 0 times", id="no via count"),
    pytest.param("mutex2_fc R0 2 3.120,0.840 3.120,1.260\n#stdCellValidViaAp = 2\n",
                 "#stdCellPinCnt is printed 0 times", id="no pin count"),
    pytest.param("mutex2_fc R0 2 3.120,0.840 3.120,1.260\n#stdCellValidViaAp = 2\n#stdCellPinCnt = 2\n",
                 "judged 2 pins", id="two pins"),
    pytest.param("mutex2_fc R0 3 3.120,0.840 3.120,1.260 2.640,1.260\n" + COUNTERS,
                 "#stdCellValidViaAp is 2, but 3", id="counts differ"),
])
def test_unreadable_openroad_output_fails(output, says):
    with pytest.raises(ValueError, match=re.escape(says)):
        read_openroad(output, "mutex2_fc", "R0")


def test_readable_openroad_output_passes():
    output = "mutex2_fc R0 2 3.120,0.840 3.120,1.260\n" + COUNTERS
    assert read_openroad(output, "mutex2_fc", "R0") == [(3120, 840), (3120, 1260)]


@pytest.mark.parametrize("pin, says", [("XX", "no signal pin XX"), ("VDD", "no signal pin VDD")])
def test_script_fails_on_a_pin_it_cannot_judge(pin, says):
    done = run_script("mutex2_fc", pin, False, platform())
    assert done.returncode != 0
    assert says in done.stdout + done.stderr
    assert not any(line.startswith("mutex2_fc") for line in done.stdout.splitlines())


def test_script_fails_without_the_platform(tmp_path):
    done = run_script("mutex2_fc", "R0", False, tmp_path)
    assert done.returncode != 0
    assert not any(line.startswith("mutex2_fc") for line in done.stdout.splitlines())


def test_missing_openroad_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception, match="openroad is not on PATH"):
        openroad_points("mutex2_fc", "R0", via_in_pin=True)

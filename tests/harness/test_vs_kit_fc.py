"""The vs_kit_fc bench against its two MUTEXes simulated apart, and the bench voided by a measure that fails
or cannot be read.

Each MUTEX is simulated here in a run of its own, with the bench's drivers, loads and request sequence, and
its delays and energies are taken from the waveforms in Python rather than by ngspice's measures."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
CONFIG = REPOSITORY / "signoff" / "amber.toml"
DECK = REPOSITORY / "benches" / "vs_kit_fc.sp"
CORNER = "typ_1p20V_25C"
VDD = 1.2
STEP = 2e-9
SLEW = 100e-12
MAX_STEP = "10p"

# Step at which a request moves, the request, and its new level
EVENTS = [(1, 0, 1), (2, 1, 1), (3, 0, 0), (4, 1, 0), (5, 1, 1), (6, 0, 1), (7, 1, 0), (8, 0, 0)]

# On this landing the runs apart agreed with the bench within 0.05 %. A factor of 2 in any figure, or a delay taken
# from the wrong edge, lies far outside this.
TOLERANCE = 0.01

MUTEXES = {
    "fc": ["xmutex r0 r1 g0 g1 supply 0 mutex2_fc"],
    "kit": [
        "xu1 r0n r0 r1n supply 0 sg13g2_nand2_1",
        "xu2 r1n r1 r0n supply 0 sg13g2_nand2_1",
        "xg0 g0 r0n r0n r0n r0n supply 0 sg13g2_nor4_1",
        "xg1 g1 r1n r1n r1n r1n supply 0 sg13g2_nor4_1",
    ],
}
CELLS = ["mutex2_fc", "sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor4_1"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def build():
    return Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build"))


def signoff_sim(config):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    return subprocess.run(["signoff", "sim", str(config), "vs_kit_fc", "--corner", CORNER], cwd=REPOSITORY,
                          capture_output=True, text=True, timeout=300)


def run_folder(done):
    match = re.search(r"runs in (\S+)/spec\s*$", done.stdout, re.M)
    if not match:
        pytest.fail(f"signoff sim names no run folder:\n{done.stdout}\n{done.stderr}")
    return REPOSITORY / match.group(1)


def figures(log):
    """Every 'name = number' line of an ngspice log; a name printed twice or without a number is an error."""
    found = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise ValueError(f"{log}: {name} is '{value}', not a number")
        if name in found:
            raise ValueError(f"{log}: {name} is printed twice")
        found[name] = float(value)
    return found


def expected_grants():
    """Grants after each event: the first request wins, and a released grant passes to a waiting request."""
    requests, grants, after = [0, 0], [0, 0], []
    for _, request, level in EVENTS:
        requests[request] = level
        other = 1 - request
        if level and not grants[other]:
            grants[request] = 1
        if not level:
            grants[request] = 0
            grants[other] = requests[other]
        after.append(tuple(grants))
    return after


def ramp(request):
    points, level = [(0.0, 0)], 0
    for step, which, new in EVENTS:
        if which == request:
            points += [(step * STEP, level * VDD), (step * STEP + SLEW, new * VDD)]
            level = new
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def alone_deck(kind, data):
    loads = [f"xload{grant}{n} y{grant}{n} g{grant} load 0 sg13g2_inv_1" for grant in (0, 1) for n in range(4)]
    return "\n".join([
        f"{kind} MUTEX alone with the drivers, loads and requests of vs_kit_fc",
        f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".temp 25",
        *(f".include {build() / 'extracted' / cell}.spice" for cell in CELLS),
        f"vdrive drive 0 {VDD}", f"vload load 0 {VDD}", f"vmutex supply 0 {VDD}",
        f"va0 a0 0 pwl({ramp(0)})", f"va1 a1 0 pwl({ramp(1)})",
        "xbuf0 r0 a0 drive 0 sg13g2_buf_2", "xbuf1 r1 a1 drive 0 sg13g2_buf_2",
        *MUTEXES[kind], *loads,
        ".control", f"tran {MAX_STEP} {9 * STEP:.6g}", f"wrdata {data} v(r0) v(r1) v(g0) v(g1) i(vmutex)", ".endc",
        ".end", ""])


def waveforms(path):
    """Time and the five vectors from wrdata, which writes each vector beside its own time column."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 10 for row in rows):
        raise ValueError(f"{path} does not hold five vectors")
    time = [row[0] for row in rows]
    return time, [[row[2 * n + 1] for row in rows] for n in range(5)]


def crossings(time, values, start, end):
    """Times at which the values pass VDD/2 between start and end, each with +1 for a rise and -1 for a fall."""
    found = []
    for n in range(len(time) - 1):
        a, b = values[n] - VDD / 2, values[n + 1] - VDD / 2
        if (a < 0) != (b < 0) and start <= time[n + 1] and time[n] <= end:
            moment = time[n] + (time[n + 1] - time[n]) * a / (a - b)
            if start <= moment <= end:
                found.append((moment, 1 if b > a else -1))
    return found


def integral(time, values, start, end):
    """Trapezoidal integral between start and end, with the ends interpolated."""

    def at(moment):
        # 9 * STEP lands a rounding step past the run's last point
        if 0 < moment - time[-1] < 1e-18:
            moment = time[-1]
        for n in range(len(time) - 1):
            if time[n] <= moment <= time[n + 1]:
                return values[n] + (values[n + 1] - values[n]) * (moment - time[n]) / (time[n + 1] - time[n])
        raise ValueError(f"{moment} lies outside the run")

    points = [(start, at(start))] + [(t, v) for t, v in zip(time, values) if start < t < end] + [(end, at(end))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def apart(kind, tmp_path):
    """Mean delay (ps) and mean energy of an arc (fJ) of one MUTEX simulated alone.

    The standing current is not taken off the energy here: at tt it is below 0.5 nA, under 1e-4 of the least arc."""
    folder = tmp_path / kind
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\n")
    (folder / "alone.sp").write_text(alone_deck(kind, "waves.txt"))
    done = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and not re.search(r"(?m)^Error", done.stdout + done.stderr), done.stdout + done.stderr
    time, (r0, r1, g0, g1, current) = waveforms(folder / "waves.txt")
    delays, energies, grants = [], [], (0, 0)
    for (step, request, level), after in zip(EVENTS, expected_grants()):
        start, end = step * STEP, (step + 1) * STEP
        edge = crossings(time, (r0, r1)[request], start, end)
        assert [sense for _, sense in edge] == [1 if level else -1], f"{kind}: request {request} at step {step}"
        for grant, values in enumerate((g0, g1)):
            moves = crossings(time, values, start, end)
            if after[grant] == grants[grant]:
                assert not moves, f"{kind}: G{grant} moves at step {step}"
            else:
                assert [sense for _, sense in moves] == [1 if after[grant] else -1], f"{kind}: G{grant} at step {step}"
                delays.append(moves[0][0] - edge[0][0])
        if after != grants:
            energies.append(-VDD * integral(time, current, start, end))
        grants = after
    assert len(delays) == 8 and len(energies) == 6
    return sum(delays) / len(delays) * 1e12, sum(energies) / len(energies) * 1e15


@pytest.fixture(scope="module")
def bench():
    done = signoff_sim(CONFIG)
    assert done.returncode == 0, done.stdout + done.stderr
    return figures(run_folder(done) / "spec" / "vs_kit_fc" / CORNER / "run.log")


@pytest.fixture(scope="module")
def alone(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("vs_kit_fc_alone")
    return {kind: apart(kind, tmp_path) for kind in MUTEXES}


def test_expected_grants_hand_over_and_return_to_rest():
    assert expected_grants() == [(1, 0), (1, 0), (0, 1), (0, 0), (0, 1), (0, 1), (1, 0), (0, 0)]


def agrees(bench_value, apart_value):
    return abs(bench_value - apart_value) <= TOLERANCE * abs(apart_value)


@pytest.mark.parametrize("figure, unit, column", [("tpd", "ps", 0), ("ept", "fj", 1)])
def test_bench_agrees_with_each_mutex_simulated_apart(bench, alone, figure, unit, column):
    ours, kit = alone["fc"][column], alone["kit"][column]
    assert agrees(bench[f"fc_{figure}_{unit}"], ours), (bench[f"fc_{figure}_{unit}"], ours)
    assert agrees(bench[f"kit_{figure}_{unit}"], kit), (bench[f"kit_{figure}_{unit}"], kit)
    assert agrees(bench[f"{figure}_ratio"], ours / kit), (bench[f"{figure}_ratio"], ours / kit)


# The check of the check

@pytest.mark.parametrize("bench_value", [0.9905, 1.0095])
def test_a_difference_within_the_tolerance_agrees(bench_value):
    assert agrees(bench_value, 1.0)


@pytest.mark.parametrize("bench_value", [0.9895, 1.0105, 0.5, 2.0])
def test_a_difference_just_past_the_tolerance_or_a_factor_of_two_does_not(bench_value):
    assert not agrees(bench_value, 1.0)


@pytest.mark.parametrize("kind", sorted(MUTEXES))
def test_a_delay_taken_from_the_next_step_does_not_agree(alone, kind):
    # One of the eight delays measured to the following event's edge instead of its own
    mean = alone[kind][0]
    assert not agrees(mean + STEP * 1e12 / 8, mean)


def test_the_integral_takes_its_ends_between_points():
    time = [0.0, 1.0, 2.0, 3.0]
    assert integral(time, time, 0.5, 2.5) == pytest.approx(3.0)
    with pytest.raises(ValueError, match="outside the run"):
        integral(time, time, 0.5, 3.5)


def test_a_request_that_moves_twice_in_a_step_is_not_read_as_one_edge():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert crossings(time, [0.0, VDD, 0.0, VDD, VDD], 0.0, 4.0) == [(0.5, 1), (1.5, -1), (2.5, 1)]
    assert crossings(time, [VDD, VDD, 0.0, 0.0, 0.0], 0.0, 1.0) == []


@pytest.mark.parametrize("text, says", [
    ("d1_g0_fc = failed\n", "not a number"),
    ("d1_g0_fc = 2.1e-10\nd1_g0_fc = 2.2e-10\n", "printed twice"),
])
def test_a_garbled_log_fails(tmp_path, text, says):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError, match=says):
        figures(log)


def test_a_short_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0 0 0 0 0 0 0 0 0\n1e-9 1 1e-9 1\n")
    with pytest.raises(ValueError, match="five vectors"):
        waveforms(path)


# signoff must void the bench when a measure fails or cannot be read, and print no row as met
@pytest.mark.parametrize("case, old, new, says", [
    ("swapped_edge", "t3_g1_fc when v(g1_fc)=half rise=1", "t3_g1_fc when v(g1_fc)=half fall=1", "t3_g1_fc"),
    ("garbled", "t1_g0_kit when v(g0_kit)=half", "t1_g0_kit when v(g0_kti)=half", "g0_kti"),
])
def test_a_failed_or_garbled_measure_voids_the_bench(tmp_path, case, old, new, says):
    text = DECK.read_text()
    assert text.count(old) == 1
    deck = tmp_path / "vs_kit_fc.sp"
    deck.write_text(text.replace(old, new))
    configuration = CONFIG.read_text()
    assert configuration.count('deck = "benches/vs_kit_fc.sp"') == 1
    config = tmp_path / f"vs_kit_fc_{case}.toml"
    config.write_text(configuration.replace('deck = "benches/vs_kit_fc.sp"', f'deck = "{deck}"'))
    done = signoff_sim(config)
    shutil.rmtree(REPOSITORY / "build" / "signoff" / f"{config.stem}.sim.vs_kit_fc", ignore_errors=True)
    assert done.returncode != 0, done.stdout
    assert says in done.stdout + done.stderr
    assert "met:" not in done.stdout

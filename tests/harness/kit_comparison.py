"""The vs_kit benches against each MUTEX simulated apart.

Each MUTEX runs here on its own, with the benches' drivers, loads and request sequence. Its delays and energies
are taken from the waveforms in Python rather than by ngspice's measures, and its leakage from an operating
point of each static state in a run of its own."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
CONFIG = REPOSITORY / "signoff" / "amber.toml"
BENCHES = REPOSITORY / "benches"
SHARED = "vs_kit.inc"
CORNER = "typ_1p20V_25C"
VDD = 1.2
STEP = 2e-9
SLEW = 100e-12
MAX_STEP = "10p"

# Step at which a request moves, the request, and its new level
EVENTS = [(1, 0, 1), (2, 1, 1), (3, 0, 0), (4, 1, 0), (5, 1, 1), (6, 0, 1), (7, 1, 0), (8, 0, 0)]

# Static states of the leakage mean: name, R0, R1, G0 and G1
STATES = [("00", 0, 0, 0, 0), ("10", 1, 0, 1, 0), ("01", 0, 1, 0, 1), ("11g0", 1, 1, 1, 0), ("11g1", 1, 1, 0, 1)]

# On the first landing of vs_kit_fc the runs apart agreed with the bench within 0.05 %. A factor of 2 in any
# figure, or a delay taken from the wrong edge, lies far outside this.
TOLERANCE = 0.01

KIT_CELLS = ["sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor4_1"]

# Each MUTEX's lines between R0, R1, G0, G1 and its supply, and the prefix of its latch nodes R0N and R1N.
# mutex2_dft's M is held high from the request buffers' supply, as in its bench.
MUTEXES = {
    "fc": (["xmutex r0 r1 g0 g1 supply 0 mutex2_fc"], "xmutex."),
    "dft": (["xmutex r0 r1 drive g0 g1 supply 0 mutex2_dft"], "xmutex."),
    "kit": ([
        "xu1 r0n r0 r1n supply 0 sg13g2_nand2_1",
        "xu2 r1n r1 r0n supply 0 sg13g2_nand2_1",
        "xg0 g0 r0n r0n r0n r0n supply 0 sg13g2_nor4_1",
        "xg1 g1 r1n r1n r1n r1n supply 0 sg13g2_nor4_1",
    ], ""),
}
CELLS = {"fc": ["mutex2_fc"], "dft": ["mutex2_dft"], "kit": []}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def build():
    return Path(os.environ.get("AMBER_BUILD", REPOSITORY / "build"))


def signoff_sim(config, bench):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    return subprocess.run(["signoff", "sim", str(config), bench, "--corner", CORNER], cwd=REPOSITORY,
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


def bench_figures(bench):
    """What the bench printed when signoff ran it at the corner.

    signoff's exit status is not asserted: it is 1 as well when a row is missed, and the rows are judged by
    signoff run. A run that a failed measure voids prints 'failed' in place of a number, which figures refuses."""
    done = signoff_sim(CONFIG, bench)
    log = run_folder(done) / "spec" / bench / CORNER / "run.log"
    if not log.is_file():
        pytest.fail(f"signoff sim left no {log}:\n{done.stdout}\n{done.stderr}")
    return figures(log)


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


def deck_head(title, kind):
    """Title, models, cells, and the supplies of the drivers, loads and MUTEX."""
    return [
        title,
        f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".temp 25",
        *(f".include {build() / 'extracted' / cell}.spice" for cell in KIT_CELLS + CELLS[kind]),
        f"vdrive drive 0 {VDD}", f"vload load 0 {VDD}", f"vmutex supply 0 {VDD}",
        *MUTEXES[kind][0],
        *(f"xload{grant}{n} y{grant}{n} g{grant} load 0 sg13g2_inv_1" for grant in (0, 1) for n in range(4)),
    ]


def alone_deck(kind, data):
    return "\n".join([
        *deck_head(f"{kind} MUTEX alone with the drivers, loads and requests of the vs_kit benches", kind),
        f"va0 a0 0 pwl({ramp(0)})", f"va1 a1 0 pwl({ramp(1)})",
        "xbuf0 r0 a0 drive 0 sg13g2_buf_2", "xbuf1 r1 a1 drive 0 sg13g2_buf_2",
        ".control", f"tran {MAX_STEP} {9 * STEP:.6g}", f"wrdata {data} v(r0) v(r1) v(g0) v(g1) i(vmutex)", ".endc",
        ".end", ""])


def state_deck(kind, state):
    """An operating point of the MUTEX in one static state, its requests on the rails and its latch started
    at the state's grant where both are high."""
    name, r0, r1, g0, _ = state
    latch = MUTEXES[kind][1]
    lines = deck_head(f"{kind} MUTEX alone in static state {name}, with the loads of the vs_kit benches", kind)
    lines += [f"vr0 r0 0 {r0 * VDD}", f"vr1 r1 0 {r1 * VDD}"]
    if r0 and r1:
        low, high = ("r0n", "r1n") if g0 else ("r1n", "r0n")
        lines.append(f".nodeset v({latch}{low})=0 v({latch}{high})={VDD}")
    return "\n".join(lines + [
        ".control", "op", "let supply_current = i(vmutex)", "let grant0 = v(g0)", "let grant1 = v(g1)",
        "print supply_current grant0 grant1", ".endc", ".end", ""])


def run_ngspice(folder, deck):
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\n")
    (folder / "alone.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?m)^Error", log), log
    (folder / "alone.log").write_text(log)
    return folder / "alone.log"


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


def arcs(kind, folder):
    """Mean delay (ps) and mean energy of an arc (fJ) of one MUTEX simulated alone.

    The standing current is not taken off the energy here: at tt it is below 0.5 nA, under 1e-4 of the least arc."""
    run_ngspice(folder, alone_deck(kind, "waves.txt"))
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


def state_leakage(kind, state, printed):
    """VDD times the supply current (pW) of the MUTEX held in one static state, from what its run printed; the
    grants must be as the state has them."""
    name, grants = state[0], state[3:]
    missing = {"supply_current", "grant0", "grant1"} - set(printed)
    if missing:
        raise ValueError(f"{kind} {name}: ngspice printed no {', '.join(sorted(missing))}")
    for grant, high in enumerate(grants):
        volts = printed[f"grant{grant}"]
        if abs(volts - high * VDD) > 0.1 * VDD:
            raise ValueError(f"{kind} {name}: G{grant} at {volts:.3f} V, not {'high' if high else 'low'}")
    return -VDD * printed["supply_current"] * 1e12


def apart(kind, folder):
    """Mean delay (ps), mean energy of an arc (fJ), and the leakage (pW) of each static state by name, of one
    MUTEX simulated alone in runs below the folder."""
    delay, energy = arcs(kind, folder / "arcs")
    leakage = {}
    for state in STATES:
        printed = figures(run_ngspice(folder / f"state_{state[0]}", state_deck(kind, state)))
        leakage[state[0]] = state_leakage(kind, state, printed)
    return {"tpd": delay, "ept": energy, "leak": leakage}


def mean(values):
    return sum(values) / len(values)


def figure_apart(alone, figure):
    """One figure of a MUTEX simulated alone, in the unit the benches print it in."""
    return mean(list(alone["leak"].values())) if figure == "leak" else alone[figure]


def agrees(bench_value, apart_value):
    return abs(bench_value - apart_value) <= TOLERANCE * abs(apart_value)


def patched_run(tmp_path, bench, patched, old, new):
    """signoff sim on copies of the bench's deck and of vs_kit.inc, with one text replaced in the file named."""
    deck = f"{bench}.sp"
    texts = {name: (BENCHES / name).read_text() for name in (deck, SHARED)}
    assert texts[patched].count(old) == 1
    texts[patched] = texts[patched].replace(old, new)
    include = f".include benches/{SHARED}"
    assert texts[deck].count(include) == 1
    texts[deck] = texts[deck].replace(include, f".include {tmp_path / SHARED}")
    for name, text in texts.items():
        (tmp_path / name).write_text(text)
    configuration = CONFIG.read_text()
    entry = f'deck = "benches/{deck}"'
    assert configuration.count(entry) == 1
    config = tmp_path / f"{bench}_patched.toml"
    config.write_text(configuration.replace(entry, f'deck = "{tmp_path / deck}"'))
    done = signoff_sim(config, bench)
    shutil.rmtree(REPOSITORY / "build" / "signoff" / f"{config.stem}.sim.{bench}", ignore_errors=True)
    return done

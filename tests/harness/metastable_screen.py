"""DC screen of mutex2_dft for the design review's case S1: with M, R0 and R1 high, the latch held at its metastable
point must leave both filter inputs below a quarter of VDD in every mismatch sample.

A nodeset alone lets the operating point fall into a stable state under mismatch (review case T9), so a source
holds R0N instead. Its sweep finds, in each sample, the three points at which U1's own output equals the held value.
The middle one is the metastable point, and an operating point there gives the filter inputs."""

from dataclasses import dataclass
from pathlib import Path

from operating_point import (CORNERS, FigureError, corner_lines, crossings, exposed_subcircuit, instance_line,
                             printed_blocks, read_columns, run_ngspice)

CELL = "mutex2_dft"
HELD = "R0N"
OTHER = "R1N"
FILTER_INPUTS = ("X0", "X1")
# Each filter input must stay below this share of VDD
LIMIT = 0.25
SAMPLES = 30
SEED = 7
# The sweep runs past each rail by this share of VDD, so that both stable states cross inside it
OVERSWEEP = 0.1
STEPS = 600
SWEEP_COLUMNS = ("v-sweep", f"i(v{HELD.lower()})")


@dataclass
class Sample:
    index: int
    held: float  # R0N at the metastable point, volts
    other: float  # R1N there
    inputs: dict  # filter input to volts

    def worst(self):
        """The higher filter input and its level in volts."""
        return max(self.inputs.items(), key=lambda item: item[1])


@dataclass
class Verdict:
    worst: Sample
    share: float  # the worst sample's higher filter input over VDD
    failing: list  # samples with a filter input at or above the limit

    def passed(self):
        return not self.failing


def sweep_range(vdd):
    step = (1 + 2 * OVERSWEEP) * vdd / STEPS
    return -OVERSWEEP * vdd, (1 + OVERSWEEP) * vdd, step


def screen_deck(ports, vdd, samples, seed):
    """One session: each sample draws its mismatch, sweeps the held source, writes the sweep, and takes the
    operating point at the middle crossing that ngspice's measure finds."""
    held = f"v{HELD.lower()}"
    start, stop, step = sweep_range(vdd)
    lines = ["* S1 screen of mutex2_dft, written by tests/harness/metastable_screen.py", ".include corner.inc",
             instance_line(CELL, ports), "vvdd vdd 0 {vdd}", "vr0 r0 0 {vdd}", "vr1 r1 0 {vdd}", "vm m 0 {vdd}",
             f"{held} {HELD.lower()} 0 0", ".control", f"setseed {seed}", "set wr_singlescale", "set wr_vecnames"]
    for index in range(samples):
        lines += ["mc_source", f"dc {held} {start:.6g} {stop:.6g} {step:.6g}", f"wrdata sweep{index}.txt i({held})",
                  f"meas dc metastable when i({held})=0 cross=2", f"alter {held} dc = $&metastable", "op",
                  f"echo \"@sample {index}\"", f"print v({HELD.lower()})", f"print v(xdut.{OTHER.lower()})"]
        lines += [f"print v(xdut.{net.lower()})" for net in FILTER_INPUTS]
        lines += ["echo \"@done\"", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def metastable_point(path):
    """The held level at the middle of exactly three zero crossings of the held source's current in a sweep."""
    sweep = read_columns(path, SWEEP_COLUMNS)
    points = crossings(*(sweep[name] for name in SWEEP_COLUMNS))
    if len(points) != 3:
        raise FigureError(f"the current of the source on {HELD} crosses zero {len(points)} times, expected three "
                          "(two stable states and the metastable point)")
    return points[1]


def parse_screen(log, folder, samples, vdd):
    """Each sample's metastable point and filter inputs; a sample missing or short of a value, a sweep without
    exactly three crossings, or an operating point away from the middle one fails."""
    blocks = printed_blocks(log, "sample")
    missing = [index for index in range(samples) if str(index) not in blocks]
    if missing:
        raise FigureError(f"ngspice gave {samples - len(missing)} of {samples} samples, none for sample {missing[0]}")
    _, _, step = sweep_range(vdd)
    found = []
    for index in range(samples):
        values = blocks[str(index)]
        names = [f"v({HELD.lower()})", f"v(xdut.{OTHER.lower()})"] + [f"v(xdut.{net.lower()})" for net in FILTER_INPUTS]
        lacking = [name for name in names if name not in values]
        if lacking:
            raise FigureError(f"sample {index}: ngspice printed no {', '.join(lacking)}")
        try:
            middle = metastable_point(Path(folder) / f"sweep{index}.txt")
        except FigureError as error:
            raise FigureError(f"sample {index}: {error}") from None
        held = values[names[0]]
        if abs(held - middle) > step:
            raise FigureError(f"sample {index}: the operating point holds {HELD} at {held:.4f} V, not at the middle "
                              f"crossing {middle:.4f} V")
        inputs = {net: values[f"v(xdut.{net.lower()})"] for net in FILTER_INPUTS}
        found.append(Sample(index, held, values[names[1]], inputs))
    return found


def judge(samples, vdd, limit=LIMIT):
    """The sample with the highest filter input, and every sample with a filter input at or above the limit."""
    if not samples:
        raise FigureError("no sample to judge")
    worst = max(samples, key=lambda sample: sample.worst()[1])
    failing = [sample for sample in samples if sample.worst()[1] >= limit * vdd]
    return Verdict(worst, worst.worst()[1] / vdd, failing)


def run_screen(schematic, corner, folder, samples=SAMPLES, seed=SEED):
    """Runs the screen on a schematic at the corner in the folder and returns each sample; the sizing loop calls it
    on its variants."""
    if corner not in CORNERS:
        raise FigureError(f"no corner {corner}")
    _, vdd, _ = CORNERS[corner]
    text, ports = exposed_subcircuit(Path(schematic).read_text(), CELL, [HELD])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("sweep*.txt"):
        stale.unlink()
    netlist = folder / "held.spice"
    netlist.write_text(text)
    log = run_ngspice(folder, screen_deck(ports, vdd, samples, seed),
                      {"corner.inc": corner_lines(corner, netlist.resolve(), mismatch=True)})
    return parse_screen(log, folder, samples, vdd)

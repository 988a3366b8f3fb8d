"""The metastable_dft bench's search for the balance offset, read back from its ngspice log and bisected again
here from the winners that the log records, so that a fault in the deck's search shows as a disagreement.

The deck echoes each end of its bracket, the short window and each search step as lines that begin with
'search', and prints its figures as 'name = number'."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field

from operating_point import REPOSITORY, FigureError, build_folder

BENCH = "metastable_dft"
DECK = REPOSITORY / "benches" / f"{BENCH}.sp"
CONFIG = REPOSITORY / "signoff" / "amber.toml"
CORNER = "typ_1p20V_25C"
FIGURES = ("balance_offset_ps", "search_steps", "resolution_ps", "loser_grant")
WINNERS = ("G0", "G1")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EDGE = re.compile(rf"search edge ({NUMBER}) ps winner (\S+)")
WINDOW = re.compile(rf"search window ({NUMBER}) s")
STEP = re.compile(rf"search step (\d+) offset ({NUMBER}) ps winner (\S+)")
PRINTED = re.compile(r"(\w+) = (\S+)")
# The deck echoes offsets with six significant digits
ECHOED = 1e-5


@dataclass
class Search:
    edges: list = field(default_factory=list)  # (offset in ps, winner)
    window: float = 0.0  # seconds
    steps: list = field(default_factory=list)  # (offset in ps, winner or "none")
    figures: dict = field(default_factory=dict)

    def flips(self):
        """Each change of winner from one step to the next, as (before, after)."""
        winners = [winner for _, winner in self.steps if winner in WINNERS]
        return {(a, b) for a, b in zip(winners, winners[1:]) if a != b}


def deck_setting(text, name):
    """The number that the deck's control section sets in its one line 'let NAME = NUMBER'."""
    found = re.findall(rf"(?m)^let {name} = ({NUMBER})$", text)
    if len(found) != 1:
        raise FigureError(f"the deck sets {name} {len(found)} times, expected once")
    return float(found[0])


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise FigureError(f"{where}: '{text}' is not a number")
    return float(text)


def read_search(text):
    """The search and figures of one run's log. An error line, a search line that does not read, a winner of
    another name, a step out of turn, or a figure missing or given twice fails."""
    search = Search()
    windows = []
    for number_of_line, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        where = f"log line {number_of_line}"
        if line.startswith("Error"):
            raise FigureError(f"{where}: ngspice says '{line}'")
        if line.startswith("search "):
            edge, window, step = EDGE.fullmatch(line), WINDOW.fullmatch(line), STEP.fullmatch(line)
            if edge:
                if edge.group(2) not in WINNERS:
                    raise FigureError(f"{where}: no grant named {edge.group(2)}")
                search.edges.append((number(edge.group(1), where), edge.group(2)))
            elif window:
                windows.append(number(window.group(1), where))
            elif step:
                if int(step.group(1)) != len(search.steps) + 1:
                    raise FigureError(f"{where}: step {step.group(1)} follows step {len(search.steps)}")
                if step.group(3) not in WINNERS + ("none",):
                    raise FigureError(f"{where}: no grant named {step.group(3)}")
                search.steps.append((number(step.group(2), where), step.group(3)))
            else:
                raise FigureError(f"{where}: '{line}' does not read as a search line")
            continue
        printed = PRINTED.fullmatch(line)
        if printed and printed.group(1) in FIGURES:
            if printed.group(1) in search.figures:
                raise FigureError(f"{where}: {printed.group(1)} is printed twice")
            search.figures[printed.group(1)] = number(printed.group(2), where)
    if len(search.edges) != 2:
        raise FigureError(f"the log holds {len(search.edges)} ends of the bracket, expected two")
    if len(windows) != 1:
        raise FigureError(f"the log gives the short window {len(windows)} times, expected once")
    search.window = windows[0]
    missing = [name for name in FIGURES if name not in search.figures]
    if missing:
        raise FigureError(f"the log prints no {', '.join(missing)}")
    return search


def replay(search, bracket, resolution):
    """Bisects again from the winners that the log records and returns the balance offset in ps. Each end of the
    bracket must give the earlier request's grant, each step must lie in the middle of what is left, and the search
    must stop at a step with no winner or once the bracket is no wider than the resolution, not before or after."""
    if search.edges != [(-bracket, "G1"), (bracket, "G0")]:
        raise FigureError(f"the ends of the bracket gave {search.edges}, expected G1 at {-bracket:g} ps and G0 at "
                          f"{bracket:g} ps")
    low, high = -bracket, bracket
    balance = None
    for index, (offset, winner) in enumerate(search.steps, start=1):
        if balance is not None or high - low <= resolution:
            raise FigureError(f"step {index} comes after the search has ended")
        middle = (low + high) / 2
        if not math.isclose(offset, middle, rel_tol=ECHOED, abs_tol=resolution * ECHOED):
            raise FigureError(f"step {index} ran at {offset:g} ps, not in the middle of {low:g} to {high:g} ps")
        if winner == "G0":
            high = middle
        elif winner == "G1":
            low = middle
        else:
            balance = middle
    if balance is None:
        if high - low > resolution:
            raise FigureError(f"the search stopped with {low:g} to {high:g} ps left, wider than {resolution:g} ps")
        balance = (low + high) / 2
    printed = search.figures["balance_offset_ps"]
    if not math.isclose(printed, balance, rel_tol=1e-9, abs_tol=resolution * 1e-6):
        raise FigureError(f"the deck ran its final run at {printed:g} ps, and the search gives {balance:g} ps")
    if search.figures["search_steps"] != len(search.steps):
        raise FigureError(f"the deck counts {search.figures['search_steps']:g} steps, and the log holds "
                          f"{len(search.steps)}")
    return balance


# Runs of the bench through signoff


@dataclass
class Run:
    returncode: int
    output: str  # what signoff sim printed
    log: str  # the ngspice log of the run, "" where there is none


def patched_deck(folder, changes):
    """A copy of the deck with each (old, new) text replaced, in which each old text must occur once, and a copy of
    the configuration that runs it."""
    text = DECK.read_text()
    for old, new in changes:
        if text.count(old) != 1:
            raise FigureError(f"the deck holds '{old}' {text.count(old)} times, expected once")
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK.name
    deck.write_text(text)
    entry = f'deck = "benches/{DECK.name}"'
    configuration = CONFIG.read_text()
    if configuration.count(entry) != 1:
        raise FigureError(f"{CONFIG} holds '{entry}' {configuration.count(entry)} times, expected once")
    config = folder / CONFIG.name
    config.write_text(configuration.replace(entry, f'deck = "{deck}"'))
    return config


def nominal_run(config, name):
    """signoff sim of the bench at the typical corner without mismatch, in a run folder of its own."""
    signoff = shutil.which("signoff")
    if not signoff:
        raise FigureError("signoff is not on PATH")
    out = build_folder() / "figure_checks" / BENCH / name
    done = subprocess.run([signoff, "sim", str(config), BENCH, "--corner", CORNER, "--samples", "0", "--out", str(out)],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=600)
    log = out / "spec" / BENCH / CORNER / "run.log"
    return Run(done.returncode, done.stdout + done.stderr, log.read_text() if log.is_file() else "")

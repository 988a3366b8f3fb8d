"""The balance search of the metastable_dft bench: runs of the bench through signoff without mismatch, with a
capacitor that moves the balance to either side or out of the bracket, and its log reader and bisection on logs
written here."""

import concurrent.futures

import pytest

from metastable_bench import (CONFIG, DECK, FigureError, Search, deck_setting, nominal_run, patched_deck,
                              read_search, replay)

DUT = "xdut r0 r1 drive g0 g1 supply 0 mutex2_dft"
# 1 fF moved the balance by about 3 ps when this test was written, and 20 fF takes it past the bracket
MOVED_PS = 1.0
CASES = {
    "r0n_1f": [(DUT, f"{DUT}\ncextra xdut.r0n 0 1f")],
    "r1n_1f": [(DUT, f"{DUT}\ncextra xdut.r1n 0 1f")],
    "r0n_20f": [(DUT, f"{DUT}\ncextra xdut.r0n 0 20f")],
    "r1n_20f": [(DUT, f"{DUT}\ncextra xdut.r1n 0 20f")],
    "short_final": [("let long_window = 10e-9", "let long_window = 0.6e-9")],
}
BRACKET = deck_setting(DECK.read_text(), "bracket")
RESOLUTION = deck_setting(DECK.read_text(), "resolution")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The bench as committed and each patched case, two at a time."""
    configs = {"plain": CONFIG}
    configs |= {name: patched_deck(tmp_path_factory.mktemp(name), changes) for name, changes in CASES.items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(nominal_run, config, name) for name, config in configs.items()}
        return {name: future.result() for name, future in futures.items()}


def balance_of(run):
    assert run.returncode == 0, run.output
    search = read_search(run.log)
    return search, replay(search, BRACKET, RESOLUTION)


@pytest.mark.parametrize("name", ["plain", "r0n_1f", "r1n_1f"])
def test_each_search_flips_the_winner_both_ways_and_bisects_as_logged(runs, name):
    search, balance = balance_of(runs[name])
    print(f"{name}: balance offset {balance:.6f} ps after {len(search.steps)} steps, resolution "
          f"{search.figures['resolution_ps']:.1f} ps, loser_grant {search.figures['loser_grant']:.4f} VDD")
    assert search.flips() == {("G0", "G1"), ("G1", "G0")}


def test_a_capacitor_on_either_latch_node_moves_the_balance_toward_that_side(runs):
    _, plain = balance_of(runs["plain"])
    _, slow_r0n = balance_of(runs["r0n_1f"])
    _, slow_r1n = balance_of(runs["r1n_1f"])
    # R0N loaded, R0 must come earlier to tie, so R1's delay behind it grows
    assert slow_r0n > plain + MOVED_PS
    assert slow_r1n < plain - MOVED_PS


@pytest.mark.parametrize("name, edge", [("r0n_20f", BRACKET), ("r1n_20f", -BRACKET)])
def test_a_balance_beyond_the_bracket_fails_the_run(runs, name, edge):
    run = runs[name]
    assert run.returncode != 0
    assert f"at the search's edge of {edge:g} ps" in run.output
    with pytest.raises(FigureError, match="ngspice says 'Error"):
        read_search(run.log)


def test_a_final_window_that_ends_before_the_decision_fails_the_run(runs):
    run = runs["short_final"]
    assert run.returncode != 0
    assert "after the long window, not one of them high" in run.output


# The reader and the bisection, on logs written here


def searched_log(balance, none_within=0.0, bracket=BRACKET, resolution=RESOLUTION):
    """The log of a search on a latch that balances at the offset given: R0 wins above it, R1 below, and no grant
    is high within none_within of it."""
    lines = [f"search edge {-bracket:g} ps winner G1", f"search edge {bracket:g} ps winner G0",
             "search window 1.49721E-09 s"]
    low, high, steps, found = -bracket, bracket, 0, None
    while found is None and high - low > resolution:
        middle = (low + high) / 2
        steps += 1
        if abs(middle - balance) < none_within:
            winner, found = "none", middle
        elif middle > balance:
            winner, high = "G0", middle
        else:
            winner, low = "G1", middle
        lines.append(f"search step {steps} offset {middle:.6g} ps winner {winner}")
    found = (low + high) / 2 if found is None else found
    lines += [f"balance_offset_ps = {found:.10e}", f"search_steps = {steps:.10e}", "resolution_ps = 9.0614120000e+02",
              "loser_grant = 2.1367643032e-02"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("balance", [7.3, -11.1, 0.0123, -0.0123])
def test_a_balance_on_either_side_is_found_with_flips_both_ways(balance):
    search = read_search(searched_log(balance))
    assert replay(search, BRACKET, RESOLUTION) == pytest.approx(balance, abs=RESOLUTION)
    assert search.flips() == {("G0", "G1"), ("G1", "G0")}


def test_a_step_without_a_winner_ends_the_search_at_its_offset():
    search = read_search(searched_log(2.5, none_within=0.01))
    assert search.steps[-1][1] == "none"
    assert replay(search, BRACKET, RESOLUTION) == pytest.approx(2.5, abs=0.01)


def test_a_run_reads_into_its_search():
    search = read_search(searched_log(0.5))
    assert search.edges == [(-BRACKET, "G1"), (BRACKET, "G0")]
    assert search.window == pytest.approx(1.49721e-9)
    assert search.steps[0] == (0.0, "G1")
    assert search.figures["loser_grant"] == pytest.approx(0.021367643032)


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, says", [
    ("search step 2 offset 10 ps winner G0", "search step 2 offset 1O ps winner G0", "does not read"),
    ("search step 2 offset 10 ps winner G0", "search step 2 offset 10 ps winner G2", "no grant named G2"),
    ("search step 2 offset 10 ps winner G0\n", "", "step 3 follows step 1"),
    ("search edge 20 ps winner G0", "search edge 20 ps winner GO", "no grant named GO"),
    ("search edge 20 ps winner G0\n", "", "1 ends of the bracket"),
    ("search window 1.49721E-09 s\n", "", "short window 0 times"),
    ("loser_grant = 2.1367643032e-02\n", "", "prints no loser_grant"),
    ("loser_grant = 2.1367643032e-02", "loser_grant = nan", "'nan' is not a number"),
    ("resolution_ps = 9.0614120000e+02\n", "resolution_ps = 9.0614120000e+02\nresolution_ps = 9.1e+02\n",
     "resolution_ps is printed twice"),
    ("search window 1.49721E-09 s", "Error: at the search's edge of 20 ps the grants end at 1.2 V and 0.0 V",
     "ngspice says"),
])
def test_a_garbled_or_short_log_fails(old, new, says):
    with pytest.raises(FigureError, match=says):
        read_search(replaced(searched_log(0.5), old, new))


def test_an_empty_log_fails():
    with pytest.raises(FigureError, match="0 ends of the bracket"):
        read_search("")


@pytest.mark.parametrize("old, new, says", [
    # An end of the bracket won by the later request
    ("search edge 20 ps winner G0", "search edge 20 ps winner G1", "the ends of the bracket gave"),
    # A winner taken the wrong way round moves the next step to the other half
    ("search step 2 offset 10 ps winner G0", "search step 2 offset 10 ps winner G1", "step 3 ran at 5 ps"),
    ("search step 1 offset 0 ps winner G1", "search step 1 offset 0.5 ps winner G1", "step 1 ran at 0.5 ps"),
    ("balance_offset_ps = ", "balance_offset_ps = 1", "final run at"),
    ("search_steps = 1.9000000000e+01", "search_steps = 1.8000000000e+01", "counts 18 steps"),
])
def test_a_search_that_strays_from_the_bisection_fails(old, new, says):
    with pytest.raises(FigureError, match=says):
        replay(read_search(replaced(searched_log(0.5), old, new)), BRACKET, RESOLUTION)


def test_a_search_that_stops_early_or_runs_on_fails():
    lines = searched_log(0.5).splitlines()
    steps = [index for index, line in enumerate(lines) if line.startswith("search step")]
    early = lines[:steps[-1]] + lines[steps[-1] + 1:]
    with pytest.raises(FigureError, match="wider than"):
        replay(read_search("\n".join(early)), BRACKET, RESOLUTION)
    on = lines[:steps[-1] + 1] + [f"search step {len(steps) + 1} offset 0.5 ps winner G0"] + lines[steps[-1] + 1:]
    with pytest.raises(FigureError, match=f"step {len(steps) + 1} comes after the search has ended"):
        replay(read_search("\n".join(on)), BRACKET, RESOLUTION)


def test_a_step_after_a_step_without_a_winner_fails():
    text = searched_log(2.5, none_within=0.01)
    count = len(read_search(text).steps)
    text = text.replace("balance_offset_ps", f"search step {count + 1} offset 2.5 ps winner G0\nbalance_offset_ps")
    with pytest.raises(FigureError, match="comes after the search has ended"):
        replay(read_search(text), BRACKET, RESOLUTION)


def test_a_deck_setting_set_twice_or_never_fails():
    with pytest.raises(FigureError, match="2 times"):
        deck_setting("let bracket = 20\nlet bracket = 10\n", "bracket")
    with pytest.raises(FigureError, match="0 times"):
        deck_setting("let low = -20\n", "bracket")


def test_flips_ignore_a_step_without_a_winner():
    search = Search(steps=[(0, "G1"), (10, "none")])
    assert search.flips() == set()

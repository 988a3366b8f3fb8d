"""The vs_kit_fc and vs_kit_dft benches against each MUTEX simulated apart, and each bench voided by a measure
that fails or cannot be read."""

import pytest

from kit_comparison import (SHARED, STATES, STEP, VDD, agrees, apart, bench_figures, crossings, expected_grants,
                            figure_apart, figures, integral, mean, patched_run, state_leakage, waveforms)

# Each bench and our MUTEX in it
OURS = {"vs_kit_fc": "fc", "vs_kit_dft": "dft"}
KINDS = ["fc", "dft", "kit"]


@pytest.fixture(scope="module")
def bench():
    """What each bench printed, run once however many tests ask."""
    found = {}

    def of(name):
        if name not in found:
            found[name] = bench_figures(name)
        return found[name]

    return of


@pytest.fixture(scope="module")
def alone(tmp_path_factory):
    """Each MUTEX simulated apart, run once however many tests ask."""
    found = {}

    def of(kind):
        if kind not in found:
            found[kind] = apart(kind, tmp_path_factory.mktemp(f"{kind}_alone"))
        return found[kind]

    return of


@pytest.mark.parametrize("name", sorted(OURS))
@pytest.mark.parametrize("figure, unit", [("tpd", "ps"), ("ept", "fj"), ("leak", "pw")])
def test_bench_agrees_with_each_mutex_simulated_apart(bench, alone, name, figure, unit):
    printed, kind = bench(name), OURS[name]
    ours, kit = figure_apart(alone(kind), figure), figure_apart(alone("kit"), figure)
    assert agrees(printed[f"{kind}_{figure}_{unit}"], ours), (printed[f"{kind}_{figure}_{unit}"], ours)
    assert agrees(printed[f"kit_{figure}_{unit}"], kit), (printed[f"kit_{figure}_{unit}"], kit)
    assert agrees(printed[f"{figure}_ratio"], ours / kit), (printed[f"{figure}_ratio"], ours / kit)


# The check of the check

@pytest.mark.parametrize("kind", KINDS)
def test_a_delay_taken_from_the_next_step_does_not_agree(alone, kind):
    # One of the eight delays measured to the following event's edge instead of its own
    delay = alone(kind)["tpd"]
    assert not agrees(delay + STEP * 1e12 / 8, delay)


@pytest.mark.parametrize("kind", KINDS)
def test_a_static_state_left_out_of_the_leakage_does_not_agree(alone, kind):
    states = alone(kind)["leak"]
    for name in states:
        assert not agrees(mean([value for other, value in states.items() if other != name]), mean(list(states.values())))


def test_expected_grants_hand_over_and_return_to_rest():
    assert expected_grants() == [(1, 0), (1, 0), (0, 1), (0, 0), (0, 1), (0, 1), (1, 0), (0, 0)]


@pytest.mark.parametrize("bench_value", [0.9905, 1.0095])
def test_a_difference_within_the_tolerance_agrees(bench_value):
    assert agrees(bench_value, 1.0)


@pytest.mark.parametrize("bench_value", [0.9895, 1.0105, 0.5, 2.0])
def test_a_difference_just_past_the_tolerance_or_a_factor_of_two_does_not(bench_value):
    assert not agrees(bench_value, 1.0)


def test_the_integral_takes_its_ends_between_points():
    time = [0.0, 1.0, 2.0, 3.0]
    assert integral(time, time, 0.5, 2.5) == pytest.approx(3.0)
    with pytest.raises(ValueError, match="outside the run"):
        integral(time, time, 0.5, 3.5)


def test_a_request_that_moves_twice_in_a_step_is_not_read_as_one_edge():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert crossings(time, [0.0, VDD, 0.0, VDD, VDD], 0.0, 4.0) == [(0.5, 1), (1.5, -1), (2.5, 1)]
    assert crossings(time, [VDD, VDD, 0.0, 0.0, 0.0], 0.0, 1.0) == []


def test_a_static_state_gives_vdd_times_the_current_drawn():
    printed = {"supply_current": -4e-10, "grant0": VDD, "grant1": 0.11}
    assert state_leakage("kit", STATES[3], printed) == pytest.approx(480.0)


@pytest.mark.parametrize("state, printed, says", [
    (STATES[3], {"supply_current": -4e-10, "grant0": 0.0, "grant1": VDD}, "G0 at 0.000 V, not high"),
    (STATES[4], {"supply_current": -4e-10, "grant0": VDD, "grant1": 0.0}, "G0 at 1.200 V, not low"),
    (STATES[0], {"supply_current": -4e-10, "grant0": 0.0, "grant1": 0.13}, "G1 at 0.130 V, not low"),
    (STATES[1], {"supply_current": -4e-10, "grant1": 0.0}, "printed no grant0"),
])
def test_a_static_state_with_the_wrong_grant_or_a_missing_figure_fails(state, printed, says):
    with pytest.raises(ValueError, match=says):
        state_leakage("kit", state, printed)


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
@pytest.mark.parametrize("name, patched, old, new, says", [
    ("vs_kit_fc", "vs_kit_fc.sp", "t3_g1_fc when v(g1_fc)=half rise=1", "t3_g1_fc when v(g1_fc)=half fall=1",
     "t3_g1_fc"),
    ("vs_kit_fc", SHARED, "t1_g0_kit when v(g0_kit)=half", "t1_g0_kit when v(g0_kti)=half", "g0_kti"),
    ("vs_kit_dft", "vs_kit_dft.sp", "t5_g1_dft when v(g1_dft)=half rise=1", "t5_g1_dft when v(g1_dft)=half fall=1",
     "t5_g1_dft"),
    ("vs_kit_dft", "vs_kit_dft.sp", "i11g1_dft avg i(vs11g1_dft)", "i11g1_dft avg i(vs11g1_dtf)", "vs11g1_dtf"),
])
def test_a_failed_or_garbled_measure_voids_the_bench(tmp_path, name, patched, old, new, says):
    done = patched_run(tmp_path, name, patched, old, new)
    assert done.returncode != 0, done.stdout
    assert says in done.stdout + done.stderr
    assert "met:" not in done.stdout

"""The functional Verilog of the MUTEX cells, run in Icarus Verilog: one grant at a time, and a selectable
winner for requests that rise in the same time step (case S2 of the design review). mutex2_dft also keeps its
winner through a test-mode interval (case T2). Both the hand-written model and the library file that
`amber-arbiter verilog` writes from it, with its path delays, are run."""

import pytest

from icarus import REPOSITORY, case_view, simulate

CELLS = ["mutex2_fc", "mutex2_dft"]

# Each request is driven from its own process, so that the model cannot rely on the order of events. The
# requests rise together at the time given.
BENCH = """
`timescale 1ns/1ps
module bench;
  reg R0 = 0, R1 = 0, M = 1;
  wire G0, G1;
  {cell} dut (.R0(R0), .R1(R1),{mode} .G0(G0), .G1(G1));
  task show(input [8*12-1:0] step);
    $display("%0s G0=%b G1=%b", step, G0, G1);
  endtask
  initial begin
{steps}
    $finish;
  end
  initial #{together} R0 = 1;
  initial #{together} R1 = 1;
endmodule
"""

# The testable MUTEX's mode pin, which mutex2_fc lacks
MODE = {"mutex2_fc": "", "mutex2_dft": " .M(M),"}

ONE_GRANT_STEPS = """
    #10 R0 = 1;
    #10 show("r0");
    R1 = 1;
    #10 show("r0r1");
    R0 = 0;
    #10 show("handover");
    R1 = 0;
    #10 show("rest");
    #10 show("together");
    R0 = 0;
    #10 show("handover2");
    R1 = 0;
    #10 show("rest2");"""

# M falls and rises with both requests high under each winner, with one request high, and after requests that
# rose together in test mode
TEST_MODE_STEPS = """
    #10 R0 = 1;
    #10 R1 = 1;
    #10 show("held0");
    M = 0;
    #10 show("test0");
    M = 1;
    #10 show("back0");
    R0 = 0;
    #10 R0 = 1;
    #10 show("held1");
    M = 0;
    #10 show("test1");
    M = 1;
    #10 show("back1");
    R0 = 0;
    #10 show("alone1");
    M = 0;
    #10 show("alonetest1");
    M = 1;
    #10 show("aloneback1");
    R1 = 0;
    M = 0;
    #10 show("rest");
    #10 show("together");
    M = 1;
    #10 show("chosen");"""


def run_steps(steps_text, together, cell, winner, source, folder, count):
    bench = BENCH.format(cell=cell, mode=MODE[cell], steps=steps_text.strip("\n"), together=together)
    models = [REPOSITORY / "cells" / f"{cell}.v"] if source == "hand-written" else [case_view(folder)]
    output = simulate(bench, models, folder, f"{cell}_{winner}", defines=[f"AMBER_MUTEX_WINNER={winner}"],
                      specify=source == "library")
    steps = {}
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1].startswith("G0=") and parts[2].startswith("G1="):
            steps[parts[0]] = (int(parts[1][3:]), int(parts[2][3:]))
    if len(steps) != count:
        pytest.fail(f"expected {count} steps from the bench, read {len(steps)}:\n{output}")
    return steps


def grants(cell, winner, source, folder):
    return run_steps(ONE_GRANT_STEPS, 55, cell, winner, source, folder, 7)


@pytest.mark.parametrize("source", ["hand-written", "library"])
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("winner", [0, 1])
def test_one_grant_and_selectable_winner(cell, winner, source, tmp_path):
    steps = grants(cell, winner, source, tmp_path)
    assert steps["r0"] == (1, 0)
    assert steps["r0r1"] == (1, 0), "a later request must not take the grant"
    assert steps["handover"] == (0, 1)
    assert steps["rest"] == (0, 0)
    assert steps["together"] == ((1, 0) if winner == 0 else (0, 1)), "requests that rise together give one grant"
    assert steps["handover2"] == (0, 1)
    assert steps["rest2"] == (0, 0)


@pytest.mark.parametrize("source", ["hand-written", "library"])
@pytest.mark.parametrize("winner", [0, 1])
def test_the_winner_survives_test_mode(winner, source, tmp_path):
    steps = run_steps(TEST_MODE_STEPS, 135, "mutex2_dft", winner, source, tmp_path, 12)
    assert steps["held0"] == (1, 0)
    assert steps["test0"] == (0, 0), "M low must hold both grants low"
    assert steps["back0"] == (1, 0), "M high must give the grant back to the request that held it"
    assert steps["held1"] == (0, 1)
    assert steps["test1"] == (0, 0)
    assert steps["back1"] == (0, 1)
    assert steps["alone1"] == (0, 1)
    assert steps["alonetest1"] == (0, 0)
    assert steps["aloneback1"] == (0, 1)
    assert steps["rest"] == (0, 0)
    assert steps["together"] == (0, 0), "requests that rise together in test mode give no grant"
    assert steps["chosen"] == ((1, 0) if winner == 0 else (0, 1)), "M high must grant the selected winner alone"

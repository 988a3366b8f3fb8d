"""The functional Verilog of the MUTEX cells, run in Icarus Verilog: one grant at a time, and a selectable
winner for requests that rise in the same time step (case S2 of the design review). Both the hand-written
model and the library file that `amber-arbiter verilog` writes from it, with its path delays, are run."""

import pytest

from icarus import REPOSITORY, case_view, simulate

CELLS = ["mutex2_fc"]

# Each request is driven from its own process, so that the model cannot rely on the order of events
BENCH = """
`timescale 1ns/1ps
module bench;
  reg R0 = 0, R1 = 0;
  wire G0, G1;
  {cell} dut (.R0(R0), .R1(R1), .G0(G0), .G1(G1));
  task show(input [8*12-1:0] step);
    $display("%0s G0=%b G1=%b", step, G0, G1);
  endtask
  initial begin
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
    #10 show("rest2");
    $finish;
  end
  initial #55 R0 = 1;
  initial #55 R1 = 1;
endmodule
"""


def grants(cell, winner, source, folder):
    models = [REPOSITORY / "cells" / f"{cell}.v"] if source == "hand-written" else [case_view(folder)]
    output = simulate(BENCH.format(cell=cell), models, folder, f"{cell}_{winner}",
                      defines=[f"AMBER_MUTEX_WINNER={winner}"], specify=source == "library")
    steps = {}
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1].startswith("G0=") and parts[2].startswith("G1="):
            steps[parts[0]] = (int(parts[1][3:]), int(parts[2][3:]))
    if len(steps) != 7:
        pytest.fail(f"expected seven steps from the bench, read {len(steps)}:\n{output}")
    return steps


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

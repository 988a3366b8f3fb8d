// Testable two-way MUTEX. The latch W0, W1 decides as mutex2_fc's grants do, and M gates both grants, so
// M low (test mode) holds them low while the latch keeps its winner. Requests that rise in the same time step
// from rest are granted to one side only, chosen by `AMBER_MUTEX_WINNER (0 or 1, default 0).
`ifndef AMBER_MUTEX_WINNER
`define AMBER_MUTEX_WINNER 0
`endif
module mutex2_dft (R0, R1, M, G0, G1);
  input R0, R1, M;
  output G0, G1;
  reg W0 = 1'b0, W1 = 1'b0;
  assign G0 = W0 & M;
  assign G1 = W1 & M;
  always @(R0 or R1) begin
    // Waits for every request change of this time step, so the winner does not follow event order
    #0;
    if (!R0) W0 = 1'b0;
    if (!R1) W1 = 1'b0;
    if (R0 && R1 && !W0 && !W1) begin
      if (`AMBER_MUTEX_WINNER == 0) W0 = 1'b1;
      else W1 = 1'b1;
    end else begin
      if (R0 && !W1) W0 = 1'b1;
      if (R1 && !W0) W1 = 1'b1;
    end
  end
endmodule

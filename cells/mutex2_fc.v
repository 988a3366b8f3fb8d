// Two-way MUTEX. Requests that rise in the same time step from rest are granted to one side only,
// chosen by `AMBER_MUTEX_WINNER (0 or 1, default 0).
`ifndef AMBER_MUTEX_WINNER
`define AMBER_MUTEX_WINNER 0
`endif
module mutex2_fc (R0, R1, G0, G1);
  input R0, R1;
  output G0, G1;
  reg G0 = 1'b0, G1 = 1'b0;
  always @(R0 or R1) begin
    // Waits for every request change of this time step, so the winner does not follow event order
    #0;
    if (!R0) G0 = 1'b0;
    if (!R1) G1 = 1'b0;
    if (R0 && R1 && !G0 && !G1) begin
      if (`AMBER_MUTEX_WINNER == 0) G0 = 1'b1;
      else G1 = 1'b1;
    end else begin
      if (R0 && !G1) G0 = 1'b1;
      if (R1 && !G0) G1 = 1'b1;
    end
  end
endmodule

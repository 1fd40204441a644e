// fc_latch_stack_1: stacked ECL D-latch, transparent while CK is high, E-level pins
// D_N and CK_N are the complements of D and CK; VB is the tail bias and carries no logic
`timescale 1ns / 1ps

module fc_latch_stack_1 (VB, D, D_N, CK, CK_N, Q, Q_N);
  input VB;
  input D;
  input D_N;
  input CK;
  input CK_N;
  output Q;
  output Q_N;

  reg stored;

  always @(CK or D)
    if (CK)
      stored = D;

  assign Q = stored;
  assign Q_N = ~stored;
endmodule

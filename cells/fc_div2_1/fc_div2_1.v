// fc_div2_1: divide-by-2, Q toggles on the rising edge of CK
// CK_N is the complement of CK; VB is the tail bias and carries no logic
// the cell has no reset, and the model powers up with Q low as signoff's start sets the circuit
`timescale 1ns / 1ps

module fc_div2_1 (VB, CK, CK_N, Q, Q_N);
  input VB;
  input CK;
  input CK_N;
  output Q;
  output Q_N;

  reg stored = 1'b0;

  always @(posedge CK)
    stored <= ~stored;

  assign Q = stored;
  assign Q_N = ~stored;
endmodule

module every_cell (VB0, VB1, D, D_N, CK, CK_N, Q, Q_N, A, A_N, B, B_N, S, S_N, Y, Y_N);
  output VB0;
  output VB1;
  input D;
  input D_N;
  input CK;
  input CK_N;
  output Q;
  output Q_N;
  input A;
  input A_N;
  input B;
  input B_N;
  input S;
  input S_N;
  output Y;
  output Y_N;

  fc_bias_1 bias0 (.VB(VB0));
  fc_latch_mirror_1 latch0 (.VB(VB0), .D(D), .D_N(D_N), .CK(CK), .CK_N(CK_N), .Q(Q), .Q_N(Q_N));
  fc_mux2_1 mux0 (.VB(VB0), .A(A), .A_N(A_N), .B(B), .B_N(B_N), .S(S), .S_N(S_N), .Y(Y), .Y_N(Y_N));
  fc_bias_1 bias1 (.VB(VB1));
endmodule

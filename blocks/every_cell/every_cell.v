module every_cell (VB0, VB1, D, D_N, CK, CK_N, Q, Q_N);
  output VB0;
  output VB1;
  input D;
  input D_N;
  input CK;
  input CK_N;
  output Q;
  output Q_N;

  fc_bias_1 bias0 (.VB(VB0));
  fc_latch_mirror_1 latch0 (.VB(VB0), .D(D), .D_N(D_N), .CK(CK), .CK_N(CK_N), .Q(Q), .Q_N(Q_N));
  fc_bias_1 bias1 (.VB(VB1));
endmodule

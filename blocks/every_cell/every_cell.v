module every_cell (VB0, VB1, D, D_N, CK, CK_N, Q, Q_N, SD, SD_N, SCK, SCK_N, SQ, SQ_N);
  output VB0;
  output VB1;
  input D;
  input D_N;
  input CK;
  input CK_N;
  output Q;
  output Q_N;
  input SD;
  input SD_N;
  input SCK;
  input SCK_N;
  output SQ;
  output SQ_N;

  fc_bias_1 bias0 (.VB(VB0));
  fc_latch_mirror_1 latch0 (.VB(VB0), .D(D), .D_N(D_N), .CK(CK), .CK_N(CK_N), .Q(Q), .Q_N(Q_N));
  fc_latch_stack_1 latch1 (.VB(VB0), .D(SD), .D_N(SD_N), .CK(SCK), .CK_N(SCK_N), .Q(SQ), .Q_N(SQ_N));
  fc_bias_1 bias1 (.VB(VB1));
endmodule

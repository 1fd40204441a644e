module every_cell (VB0, VB1);
  output VB0;
  output VB1;

  fc_bias_1 bias0 (.VB(VB0));
  fc_bias_1 bias1 (.VB(VB1));
endmodule

// fc_mux2_1: 2:1 clock mux, Y is B while S is high and A while S is low
// A_N, B_N and S_N are the complements of A, B and S; VB is the tail bias and carries no logic
`timescale 1ns / 1ps

module fc_mux2_1 (VB, A, A_N, B, B_N, S, S_N, Y, Y_N);
  input VB;
  input A;
  input A_N;
  input B;
  input B_N;
  input S;
  input S_N;
  output Y;
  output Y_N;

  assign Y = S ? B : A;
  assign Y_N = ~Y;
endmodule

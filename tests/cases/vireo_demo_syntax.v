// netlist with a missing semicolon
module vireo_demo (A, A_N, VBN, VBP, X, X_N);
  input A;
  input A_N;
  input VBN;
  input VBP;
  output X;
  output X_N

  vireo_mcml_buf_1 lane_buf_1 (.A(A), .A_N(A_N), .X(X), .X_N(X_N), .VBN(VBN), .VBP(VBP));
endmodule

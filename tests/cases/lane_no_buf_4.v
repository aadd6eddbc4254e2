// Edited from the vireo_demo.v that block/vireo_demo.py writes: lane_buf_4 taken out
module vireo_demo (A, A_N, IREF, X, X_N);
  input A;
  input A_N;
  input IREF;
  output X;
  output X_N;
  wire VBN;
  wire VBP;
  wire lane_1;
  wire lane_1_N;
  wire lane_2;
  wire lane_2_N;
  wire lane_3;
  wire lane_3_N;

  // replica bias
  vireo_mcml_rbias bias (.IREF(IREF), .VBN(VBN), .VBP(VBP));

  // MCML lane
  vireo_mcml_buf_1 lane_buf_1 (.A(A), .A_N(A_N), .X(lane_1), .X_N(lane_1_N), .VBN(VBN), .VBP(VBP));
  vireo_mcml_buf_1 lane_buf_2 (.A(lane_1), .A_N(lane_1_N), .X(lane_2), .X_N(lane_2_N), .VBN(VBN), .VBP(VBP));
  vireo_mcml_buf_1 lane_buf_3 (.A(lane_2), .A_N(lane_2_N), .X(lane_3), .X_N(lane_3_N), .VBN(VBN), .VBP(VBP));
  vireo_mcml_term_1 lane_term (.A(X), .A_N(X_N), .VBN(VBN), .VBP(VBP));
endmodule

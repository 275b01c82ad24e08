module adder (A, B, CIN, SUM, COUT);
  input [3:0] A;
  input [3:0] B;
  input CIN;
  output [3:0] SUM;
  output COUT;

  wire [4:0] carry;
  wire [7:1] n0;
  wire [7:1] n1;
  wire [7:1] n2;
  wire [7:1] n3;

  assign carry[0] = CIN;
  assign COUT = carry[4];

  // BIT 0
  test_nand2_1 b0_u1 (.A(A[0]), .B(B[0]), .Y(n0[1]));
  test_nand2_1 b0_u2 (.A(A[0]), .B(n0[1]), .Y(n0[2]));
  test_nand2_1 b0_u3 (.A(B[0]), .B(n0[1]), .Y(n0[3]));
  test_nand2_1 b0_u4 (.A(n0[2]), .B(n0[3]), .Y(n0[4]));
  test_nand2_1 b0_u5 (.A(n0[4]), .B(carry[0]), .Y(n0[5]));
  test_nand2_1 b0_u6 (.A(n0[4]), .B(n0[5]), .Y(n0[6]));
  test_nand2_1 b0_u7 (.A(carry[0]), .B(n0[5]), .Y(n0[7]));
  test_nand2_1 b0_u8 (.A(n0[6]), .B(n0[7]), .Y(SUM[0]));
  test_nand2_1 b0_u9 (.A(n0[1]), .B(n0[5]), .Y(carry[1]));

  // BIT 1
  test_nand2_1 b1_u1 (.A(A[1]), .B(B[1]), .Y(n1[1]));
  test_nand2_1 b1_u2 (.A(A[1]), .B(n1[1]), .Y(n1[2]));
  test_nand2_1 b1_u3 (.A(B[1]), .B(n1[1]), .Y(n1[3]));
  test_nand2_1 b1_u4 (.A(n1[2]), .B(n1[3]), .Y(n1[4]));
  test_nand2_1 b1_u5 (.A(n1[4]), .B(carry[1]), .Y(n1[5]));
  test_nand2_1 b1_u6 (.A(n1[4]), .B(n1[5]), .Y(n1[6]));
  test_nand2_1 b1_u7 (.A(carry[1]), .B(n1[5]), .Y(n1[7]));
  test_nand2_1 b1_u8 (.A(n1[6]), .B(n1[7]), .Y(SUM[1]));
  test_nand2_1 b1_u9 (.A(n1[1]), .B(n1[5]), .Y(carry[2]));

  // BIT 2
  test_nand2_1 b2_u1 (.A(A[2]), .B(B[2]), .Y(n2[1]));
  test_nand2_1 b2_u2 (.A(A[2]), .B(n2[1]), .Y(n2[2]));
  test_nand2_1 b2_u3 (.A(B[2]), .B(n2[1]), .Y(n2[3]));
  test_nand2_1 b2_u4 (.A(n2[2]), .B(n2[3]), .Y(n2[4]));
  test_nand2_1 b2_u5 (.A(n2[4]), .B(carry[2]), .Y(n2[5]));
  test_nand2_1 b2_u6 (.A(n2[4]), .B(n2[5]), .Y(n2[6]));
  test_nand2_1 b2_u7 (.A(carry[2]), .B(n2[5]), .Y(n2[7]));
  test_nand2_1 b2_u8 (.A(n2[6]), .B(n2[7]), .Y(SUM[2]));
  test_nor2_1 b2_u9 (.A(n2[1]), .B(n2[5]), .Y(carry[3]));

  // BIT 3
  test_nand2_1 b3_u1 (.A(A[3]), .B(B[3]), .Y(n3[1]));
  test_nand2_1 b3_u2 (.A(A[3]), .B(n3[1]), .Y(n3[2]));
  test_nand2_1 b3_u3 (.A(B[3]), .B(n3[1]), .Y(n3[3]));
  test_nand2_1 b3_u4 (.A(n3[2]), .B(n3[3]), .Y(n3[4]));
  test_nand2_1 b3_u5 (.A(n3[4]), .B(carry[3]), .Y(n3[5]));
  test_nand2_1 b3_u6 (.A(n3[4]), .B(n3[5]), .Y(n3[6]));
  test_nand2_1 b3_u7 (.A(carry[3]), .B(n3[5]), .Y(n3[7]));
  test_nand2_1 b3_u8 (.A(n3[6]), .B(n3[7]), .Y(SUM[3]));
  test_nand2_1 b3_u9 (.A(n3[1]), .B(n3[5]), .Y(carry[4]));
endmodule

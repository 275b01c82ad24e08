// Four-bit adder with carry in and carry out.
module adder (
  input  wire [3:0] A,
  input  wire [3:0] B,
  input  wire       CIN,
  output wire [3:0] SUM,
  output wire       COUT
);

  assign {COUT, SUM} = A + B + CIN;

endmodule

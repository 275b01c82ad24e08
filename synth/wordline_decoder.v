// Wordline decoder that raises one of 32 wordlines while EN is high.
module wordline_decoder (
  input  wire [4:0]  A,
  input  wire        EN,
  output wire [31:0] WL
);

  assign WL = EN ? (32'd1 << A) : 32'd0;

endmodule

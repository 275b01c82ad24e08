// Standard latch-type sense amplifier: both outputs are high while SAE is low. SAE rising samples the
// read, and the output of the lower bitline falls (a read 0 lowers BL and OUT). BL and BLB are never low together.
`timescale 1ns/1ps
module justa_sc__salatch_1 (OUT, OUTB, BL, BLB, SAE);
  output OUT, OUTB;
  input BL, BLB, SAE;

  reg IQ;
  always @(posedge SAE) IQ <= BL;

  assign OUT = IQ | ~SAE;
  assign OUTB = ~IQ | ~SAE;

  // The age0_298K_1v80 tables at 0.122474 ns and 0.00897616 pF: the fall after SAE rises, and the rise
  // after it falls again. make check compares both with the built library.
  specify
    (SAE => OUT) = (0.247, 0.149);
    (SAE => OUTB) = (0.247, 0.149);
  endspecify
endmodule

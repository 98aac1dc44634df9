// Four-input NAND slice.
module zd_nand4_1 (A, B, C, D, Y);
  input A, B, C, D;
  output Y;

  assign Y = ~(A & B & C & D);
endmodule

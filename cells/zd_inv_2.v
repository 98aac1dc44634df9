// Inverter slice, drive of two.
module zd_inv_2 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule

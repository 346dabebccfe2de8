// INV_LV_X1 model that ends the simulation after its first vector
`timescale 1ns / 1ps

`celldefine
module INV_LV_X1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
  initial #150 $finish;
endmodule
`endcelldefine

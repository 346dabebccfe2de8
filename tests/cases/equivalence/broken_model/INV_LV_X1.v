// INV_LV_X1 model with a missing semicolon
`timescale 1ns / 1ps

`celldefine
module INV_LV_X1 (A, Y);
  input A;
  output Y

  assign Y = ~A;
endmodule
`endcelldefine

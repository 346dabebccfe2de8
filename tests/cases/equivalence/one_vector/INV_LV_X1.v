// INV_LV_X1 model that is low for every input, so it differs from the schematic at A=0 only
`timescale 1ns / 1ps

`celldefine
module INV_LV_X1 (A, Y);
  input A;
  output Y;

  assign Y = 1'b0;
endmodule
`endcelldefine

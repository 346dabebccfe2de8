// ISO_AND_X1 model that ignores A, so it differs from the schematic at A=0 ISO=0 only
`timescale 1ns / 1ps

`celldefine
module ISO_AND_X1 (A, ISO, X);
  input A;
  input ISO;
  output X;

  assign X = ~ISO;
endmodule
`endcelldefine

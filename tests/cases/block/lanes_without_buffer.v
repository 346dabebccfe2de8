// HUSTLE block lanes without BUF_HV_X1

module hustle_block (a, iso, x);
  input [7:0] a;
  input iso;
  output [7:0] x;

  wire [7:0] low;
  wire [7:0] high;

  INV_LV_X1 invert_0 (.A(a[0]), .Y(low[0]));
  LS_DCVSL_X1 shift_0 (.A(low[0]), .X(high[0]));
  ISO_AND_X1 isolate_0 (.A(high[0]), .ISO(iso), .X(x[0]));

  INV_LV_X1 invert_1 (.A(a[1]), .Y(low[1]));
  LS_DCVSL_X1 shift_1 (.A(low[1]), .X(high[1]));
  ISO_AND_X1 isolate_1 (.A(high[1]), .ISO(iso), .X(x[1]));

  INV_LV_X1 invert_2 (.A(a[2]), .Y(low[2]));
  LS_DCVSL_X1 shift_2 (.A(low[2]), .X(high[2]));
  ISO_AND_X1 isolate_2 (.A(high[2]), .ISO(iso), .X(x[2]));

  INV_LV_X1 invert_3 (.A(a[3]), .Y(low[3]));
  LS_CM_X1 shift_3 (.A(low[3]), .X(high[3]));
  ISO_AND_X1 isolate_3 (.A(high[3]), .ISO(iso), .X(x[3]));

  INV_LV_X1 invert_4 (.A(a[4]), .Y(low[4]));
  LS_CM_X1 shift_4 (.A(low[4]), .X(high[4]));
  ISO_AND_X1 isolate_4 (.A(high[4]), .ISO(iso), .X(x[4]));

  INV_LV_X1 invert_5 (.A(a[5]), .Y(low[5]));
  LS_CM_X1 shift_5 (.A(low[5]), .X(high[5]));
  ISO_AND_X1 isolate_5 (.A(high[5]), .ISO(iso), .X(x[5]));

  INV_LV_X1 invert_6 (.A(a[6]), .Y(low[6]));
  LS_BOOST_X1 shift_6 (.A(low[6]), .X(high[6]));
  ISO_AND_X1 isolate_6 (.A(high[6]), .ISO(iso), .X(x[6]));

  INV_LV_X1 invert_7 (.A(a[7]), .Y(low[7]));
  LS_BOOST_X1 shift_7 (.A(low[7]), .X(high[7]));
  ISO_AND_X1 isolate_7 (.A(high[7]), .ISO(iso), .X(x[7]));

endmodule

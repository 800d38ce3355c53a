// opal_dp4 as behaviour, for the kit's standard cells through ORFS
module opal_dp4_kit (a, b, c, s0, s1, y);
  input  [3:0] a;
  input  [3:0] b;
  input  [3:0] c;
  input        s0;
  input        s1;
  output [3:0] y;

  assign y = s1 ? c : (s0 ? b : a);
endmodule

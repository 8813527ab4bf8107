// A small combinational design for the Yosys mapping check with the merged
// joulescale Liberty: a 2-bit comparator and a majority gate.
module small (input [1:0] a, input [1:0] b, input c, output eq, output gt, output maj);
  assign eq = (a == b);
  assign gt = (a > b);
  assign maj = (a[0] & b[0]) | (a[0] & c) | (b[0] & c);
endmodule

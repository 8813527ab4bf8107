// Two js_mux2 (tests/cases/verilog/when_mux.lib) in series, for the SDF
// writer's exact-value tests.  Written for this project.
module mux_pair (a, b, s, y);
  input a;
  input b;
  input s;
  output y;
  wire m;
  js_mux2 u1 (.A0(a), .A1(b), .S(s), .X(m));
  js_mux2 u2 (.A0(m), .A1(b), .S(s), .X(y));
endmodule

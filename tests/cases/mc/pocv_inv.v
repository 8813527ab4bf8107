module top (a, y);
  input a;
  output y;
  inv_t u1 (.A(a), .Y(y));
endmodule

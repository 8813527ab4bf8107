// A flop-free path for the latch checks: input din -> isolation latch
// (SLEEP_B is the latch enable, clocked by create_clock) -> output dout.
module latch_path (din, sleep_b, dout);
  input din;
  input sleep_b;
  output dout;
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u_latch (.D(din), .SLEEP_B(sleep_b), .Q(dout));
endmodule

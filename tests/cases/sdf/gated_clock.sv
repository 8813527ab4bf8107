// Gated-clock test design for the SDF flow (issue 14).  Written for this
// project; synthesised by tcl/yosys_gated_clock.tcl onto our Liberty.
//
//  - the clock enable is latched by the isolation latch while clk is low
//    (its SLEEP_B, the latch enable, is clk through the KAPWR inverter);
//  - the gated clock is NAND(clk, en_l) through the KAPWR inverter, then the
//    clock tree (one clkbufkapwr_8) to four data latches;
//  - the data latches are inferred (always_latch) and mapped by dfflibmap,
//    the data logic by abc; the clock-gating and isolation cells are
//    instantiated and kept;
//  - three outputs leave through isolation cells (clamp on sleep / sleep_b).
module gated_clock (
    input  logic       clk,
    input  logic       en,
    input  logic       sleep,
    input  logic       sleep_b,
    input  logic [3:0] d,
    output logic [3:0] q_out
);
  logic clk_n, en_l, gclk_n, gclk, gclk_buf;
  logic [3:0] dn, q;

  (* keep *) sky130_fd_sc_hd__lpflow_clkinvkapwr_2   u_clk_inv  (.A(clk),    .Y(clk_n));
  (* keep *) sky130_fd_sc_hd__lpflow_inputisolatch_1 u_en_latch (.D(en),     .SLEEP_B(clk_n), .Q(en_l));
  (* keep *) sky130_fd_sc_hd__nand2_1                u_gate     (.A(clk),    .B(en_l), .Y(gclk_n));
  (* keep *) sky130_fd_sc_hd__lpflow_clkinvkapwr_2   u_gate_inv (.A(gclk_n), .Y(gclk));
  (* keep *) sky130_fd_sc_hd__lpflow_clkbufkapwr_8   u_clk_tree (.A(gclk),   .X(gclk_buf));

  // next data: each bit with its neighbour (logic for abc)
  assign dn = {d[3] ^ d[2], ~(d[2] & d[1]), d[1] | d[0], ~d[0]};

  always_latch
    if (gclk_buf) q <= dn;

  (* keep *) sky130_fd_sc_hd__lpflow_inputiso0p_1 u_iso0 (.A(q[0]), .SLEEP(sleep),     .X(q_out[0]));
  (* keep *) sky130_fd_sc_hd__lpflow_isobufsrc_4  u_iso1 (.A(q[1]), .SLEEP(sleep),     .X(q_out[1]));
  (* keep *) sky130_fd_sc_hd__lpflow_inputiso1n_1 u_iso2 (.A(q[2]), .SLEEP_B(sleep_b), .X(q_out[2]));
  assign q_out[3] = q[3];
endmodule

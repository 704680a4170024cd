module small (clk, rst_n, d, q, y);
  input clk;
  input rst_n;
  input [1:0] d;
  output [1:0] q;
  output y;
  wire n1;
  wire \state[0] ;
  wire y_int;

  sky130_fd_sc_hd__dfrtp_1 \state_reg[0]  (.CLK(clk), .D(d[0]), .RESET_B(rst_n), .Q(\state[0] ));
  sky130_fd_sc_hd__nand2_1 u1 (.A(\state[0] ), .B(d[1]), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y_int));
  sky130_fd_sc_hd__buf_1 u3 (.A(\state[0] ), .X(q[0]));
  sky130_fd_sc_hd__conb_1 tie (.HI(), .LO(q[1]));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__fill_1 FILLER_0 ();
  sky130_fd_sc_hd__decap_3 FILLER_1 ();
  assign y = y_int;
endmodule

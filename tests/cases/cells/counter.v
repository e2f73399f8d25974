/* small netlist in the form that yosys writes */

module pair(clk, rst_n, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  wire \state.next ;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(q[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(clk),
    .D(1'h1),
    .Q(\state.next ),
    .RESET_B(rst_n)
  );
  assign q[1] = \state.next ;
endmodule

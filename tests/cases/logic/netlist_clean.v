module pair(clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output q;
  wire n1;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(d),
    .Y(n1)
  );
  sky130_fd_sc_hd__dfrtp_1 \q$_DFF_PN0_  (
    .CLK(clk),
    .D(n1),
    .Q(q),
    .RESET_B(rst_n)
  );
endmodule
